#include <gtest/gtest.h>

#include <fstream>

#include "bti/bti.h"
#include "core/error.h"

using namespace haste;

namespace {

BtiCoefficients published(double a)
{
    BtiCoefficients c;
    c.mechanism = "test";
    c.a = a;
    c.vth0 = 0.40;
    c.tox = 2.0;
    c.e0 = 0.335;
    c.ea = 0.49;
    c.t0 = 1e-8;
    c.xi1 = 0.9;
    c.xi2 = 0.5;
    c.te = 2.0;
    c.tclk = 1e-9;
    c.lifetime = 10;
    return c;
}

const double ten_years = 3.15576e8;

fs::path coefficients_file() { return fs::path(HASTE_SOURCE_DIR) / "config/bti_coefficients.toml"; }

fs::path corrupted(const std::string &name, const std::string &from, const std::string &to)
{
    std::ifstream in(coefficients_file());
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    fs::path file = fs::temp_directory_path() / ("haste_bti_" + name + ".toml");
    std::ofstream(file) << text;
    return file;
}

}

// NBTI at 1.20 V, 125 C (398.15 K), alpha 0.9, 10 years (3.15576e8 s), A = 3.1825e-6 V2/nm
//   Ea/kT = 0.49 / (8.617333e-5 x 398.15)           = 14.2816
//   C = exp(-14.2816) / 1e-8                          = 62.746 nm2/s, sqrt 7.92123
//   exp(2 x 0.8 / (2 x 0.335)) = exp(2.38806)         = 10.8923
//   Kv = 3.1825e-6 x 0.8 x 10.8923 x 7.92123          = 2.19671e-4
//   sqrt(C t) = sqrt(62.746 x 3.15576e8)              = 140716.4
//   sqrt(0.5 x 62.746 x 0.1 x 1e-9)                   = 5.601e-5
//   1 - beta = (3.6 + 5.601e-5) / (4 + 140716.4)      = 2.55830e-5
//   1 - beta^3 = 7.67472e-5, cube root                = 0.0424966
//   (Kv^2 x 0.9 x 1e-9)^(1/6) = (4.34297e-17)^(1/6)   = 1.87484e-3
//   shift = 1.87484e-3 / 0.0424966                    = 44.117 mV
TEST(Bti, HandCalculatedPmosShift)
{
    double shift = envelope_shift(published(3.1825e-6), 1.2, 125, 0.9, ten_years);
    EXPECT_NEAR(shift, 44.117e-3, 0.01 * 44.117e-3);
}

// PBTI at 1.20 V, 25 C (298.15 K), alpha 0.3, 10 years, A = 4.9727e-8 V2/nm
//   Ea/kT = 19.0717, C = 0.52154 nm2/s, sqrt 0.722176
//   Kv = 4.9727e-8 x 0.8 x 10.8923 x 0.722176         = 3.12929e-7
//   sqrt(C t) = 12829.06
//   sqrt(0.5 x 0.52154 x 0.7 x 1e-9)                  = 1.3511e-5
//   1 - beta = (3.6 + 1.3511e-5) / (4 + 12829.06)     = 2.80527e-4
//   1 - beta^3 = 8.41344e-4, cube root                = 0.0944042
//   (Kv^2 x 0.3 x 1e-9)^(1/6) = (2.93774e-23)^(1/6)   = 1.75658e-4
//   shift = 1.75658e-4 / 0.0944042                    = 1.8607 mV
TEST(Bti, HandCalculatedNmosShift)
{
    double shift = envelope_shift(published(4.9727e-8), 1.2, 25, 0.3, ten_years);
    EXPECT_NEAR(shift, 1.8607e-3, 0.01 * 1.8607e-3);
}

// NBTI at 125 C with Kv = 2.19671e-4 as above:
//   stress from zero for 1 s: (2.19671e-4)^(1/3)                          = 60.338 mV
//   stress from 20 mV at 1 s to 2 s: (2.19671e-4 + 0.02^3)^(1/3)          = 61.062 mV
//   recovery from 50 mV at 1 s to 2 s: sqrt(0.5 C) = 5.60116, sqrt(2 C) = 11.20231
//     50 mV x (1 - (3.6 + 5.60116) / (4 + 11.20231)) = 50 mV x 0.394753   = 19.738 mV
TEST(Bti, HandCalculatedStressAndRecovery)
{
    BtiCoefficients nbti = published(3.1825e-6);
    EXPECT_NEAR(stress_shift(nbti, 1.2, 125, 0, 0, 1), 60.338e-3, 0.01 * 60.338e-3);
    EXPECT_NEAR(stress_shift(nbti, 1.2, 125, 0.02, 1, 2), 61.062e-3, 0.01 * 61.062e-3);
    EXPECT_NEAR(recovery_shift(nbti, 125, 0.05, 1, 2), 19.738e-3, 0.01 * 19.738e-3);
}

TEST(Bti, ProjectCoefficientsGiveTheirStatedScale)
{
    BtiModel model = read_bti_model(coefficients_file());
    double lifetime = seconds_in_years(model.nbti.lifetime);
    EXPECT_NEAR(envelope_shift(model.nbti, 1.2, 125, 0.5, lifetime), 40e-3, 0.01 * 40e-3);
    EXPECT_NEAR(envelope_shift(model.pbti, 1.2, 125, 0.5, lifetime), 10e-3, 0.01 * 10e-3);
    EXPECT_NE(model.note.find("not fitted to silicon"), std::string::npos);
}

TEST(Bti, NoStressGivesNoShift)
{
    EXPECT_EQ(envelope_shift(published(3.1825e-6), 1.2, 125, 0.0, ten_years), 0.0);
    EXPECT_EQ(envelope_shift(published(4.9727e-8), 1.2, 25, 0.0, ten_years), 0.0);
}

TEST(Bti, MoreStressGivesMoreShift)
{
    BtiCoefficients nbti = published(3.1825e-6);
    double low = envelope_shift(nbti, 1.2, 125, 0.3, ten_years);
    double high = envelope_shift(nbti, 1.2, 125, 0.7, ten_years);
    EXPECT_GT(high, low);
    EXPECT_LT(envelope_shift(nbti, 1.2, 125, 0.01, ten_years), envelope_shift(nbti, 1.2, 125, 0.02, ten_years));
    EXPECT_GT(envelope_shift(nbti, 1.2, 125, 1.0, ten_years), envelope_shift(nbti, 1.2, 125, 0.99, ten_years));
}

TEST(Bti, AlphaOutsideZeroToOneFails)
{
    BtiCoefficients nbti = published(3.1825e-6);
    EXPECT_THROW(envelope_shift(nbti, 1.2, 125, -0.01, ten_years), InputError);
    EXPECT_THROW(envelope_shift(nbti, 1.2, 125, 1.01, ten_years), InputError);
}

TEST(Bti, TemperatureOutsideRangeIsExtrapolated)
{
    EXPECT_FALSE(extrapolated(-40));
    EXPECT_FALSE(extrapolated(125));
    EXPECT_FALSE(extrapolated(25));
    EXPECT_TRUE(extrapolated(-41));
    EXPECT_TRUE(extrapolated(126));
}

TEST(Bti, MissingCoefficientFileFails)
{
    EXPECT_THROW(read_bti_model(fs::path(HASTE_SOURCE_DIR) / "tests/cases/stress/no_such_file.toml"), InputError);
}

TEST(Bti, GarbledCoefficientFileFails)
{
    EXPECT_THROW(read_bti_model(corrupted("unit", "unit = \"V/nm\"", "unit = \"V/m\"")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("value", "value = 0.49", "value = \"0.49\"")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("source", "source = \"assumed\" }", "source = \"\" }")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("missing", "xi2 = {", "xi3 = {")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("syntax", "[pbti]", "[pbti")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("negative", "value = 2.0,", "value = -2.0,")), InputError);
    EXPECT_THROW(read_bti_model(corrupted("note", "note =", "remark =")), InputError);
}
