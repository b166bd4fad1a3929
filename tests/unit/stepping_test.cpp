#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

#include "bti/stepping.h"
#include "core/error.h"

using namespace haste;

namespace {

BtiCoefficients nbti()
{
    BtiCoefficients c;
    c.mechanism = "nbti";
    c.a = 3.1825e-6;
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

Corner aged()
{
    Corner corner;
    corner.name = "aged_test";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = 125;
    corner.aged = true;
    corner.base = "fresh_test";
    corner.years = 10;
    return corner;
}

fs::path coefficients_file() { return fs::path(HASTE_SOURCE_DIR) / "config/bti_coefficients.toml"; }

}

// NBTI at 1.20 V, 125 C, alpha 0.5, Tclk 1 ns: C = 62.7459 nm2/s, Kv = 2.19671e-4 (see bti_test)
//   each stress adds Kv sqrt(0.5e-9) = 2.19671e-4 x 2.23607e-5 = 4.91199e-9 to the shift cubed
//   recovery numerator 3.6 + sqrt(0.5 x 62.7459 x 0.5e-9) = 3.6 + 1.25246e-4 = 3.600125
//   cycle 1: peak (4.91199e-9)^(1/3)                          = 1.69988 mV
//            remaining 1 - 3.600125 / (4 + sqrt(62.7459e-9))  = 1 - 3.600125 / 4.000250 = 0.100025
//            shift 1.69988 x 0.100025                          = 0.170030 mV, cubed 4.91569e-12
//   cycle 2: peak (4.91569e-12 + 4.91199e-9)^(1/3)             = 1.70045 mV
//            remaining 1 - 3.600125 / (4 + sqrt(125.492e-9)) = 1 - 3.600125 / 4.000354 = 0.100048
//            shift 1.70045 x 0.100048                          = 0.170127 mV, cubed 4.92402e-12
//   cycle 3: peak (4.92402e-12 + 4.91199e-9)^(1/3)             = 1.70045 mV
//            remaining 1 - 3.600125 / (4 + sqrt(188.238e-9)) = 1 - 3.600125 / 4.000434 = 0.100066
//            shift 1.70045 x 0.100066                          = 0.170157 mV
TEST(Stepping, HandSteppedThreeCycles)
{
    auto points = step_cycles(nbti(), 1.2, 125, 0.5, {1, 3});
    ASSERT_EQ(points.size(), 2u);
    EXPECT_NEAR(points[0].shift, 0.170030e-3, 0.01 * 0.170030e-3);
    EXPECT_NEAR(points[1].peak, 1.70045e-3, 0.01 * 1.70045e-3);
    EXPECT_NEAR(points[1].shift, 0.170157e-3, 0.01 * 0.170157e-3);
}

// with recovery all but switched off the shift cubed is the cycle count times Kv sqrt(alpha Tclk)
TEST(Stepping, RunsExactlyTheCountedCycles)
{
    BtiCoefficients coefficients = nbti();
    coefficients.xi1 = 1e-15;
    coefficients.xi2 = 1e-15;
    double step = kv(coefficients, 1.2, 125) * std::sqrt(0.5 * coefficients.tclk);

    auto points = step_cycles(coefficients, 1.2, 125, 0.5, {999, 1000, 1001});
    ASSERT_EQ(points.size(), 3u);
    for (size_t k = 0; k < points.size(); ++k) {
        long cycles = 999 + static_cast<long>(k);
        EXPECT_EQ(points[k].cycles, cycles);
        EXPECT_DOUBLE_EQ(points[k].elapsed, cycles * 1e-9);
        EXPECT_NEAR(std::pow(points[k].shift, 3) / step, cycles, 1e-4);
    }
}

TEST(Stepping, AlphaAndCountsOutsideTheirRangeFail)
{
    EXPECT_NO_THROW(step_cycles(nbti(), 1.2, 125, 1.0, {1}));
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, 1.001, {1}), InputError);
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, -0.001, {1}), InputError);
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, 0.5, {0}), InputError);
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, 0.5, {}), InputError);
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, 0.5, {5, 5}), InputError);
    EXPECT_THROW(step_cycles(nbti(), 1.2, 125, 0.5, {5, 4}), InputError);
}

TEST(Stepping, MissingCoefficientFileFails)
{
    EXPECT_THROW(stepping_report(fs::path(HASTE_SOURCE_DIR) / "config/no_such_coefficients.toml", aged(), "haste bti", "test"),
                 InputError);
}

TEST(Stepping, GarbledCoefficientFileFails)
{
    std::ifstream in(coefficients_file());
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    size_t at = text.find("[pbti]");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, 6, "[pbti");
    fs::path file = fs::temp_directory_path() / "haste_stepping_garbled.toml";
    std::ofstream(file) << text;
    EXPECT_THROW(stepping_report(file, aged(), "haste bti", "test"), InputError);
}

TEST(Stepping, ReportNamesItsOriginAndCaveat)
{
    std::string report = stepping_report(coefficients_file(), aged(), "haste bti --out x.md", "abc1234");
    EXPECT_NE(report.find("`haste bti --out x.md`"), std::string::npos);
    EXPECT_NE(report.find("abc1234"), std::string::npos);
    EXPECT_NE(report.find("not fitted to silicon"), std::string::npos);
}
