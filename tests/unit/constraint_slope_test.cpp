#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <unistd.h>

#include "aging/netlist.h"
#include "constraints/bisect.h"
#include "constraints/constrain.h"
#include "constraints/sensitivity.h"
#include "core/cell_spec.h"
#include "core/error.h"
#include "kit/kit.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

const std::string smooth_device = "XP4";
const std::string cliff_device = "XN4";

// the latch at typ_1p20V_125C in a scratch build folder of the test's own, with two ngspice workers
struct LatchBench {
    Config config;
    Kit kit;
    CellSpec spec;
    const Corner *corner = nullptr;

    explicit LatchBench(const std::string &name)
    {
        config = load_config(source / "config/haste.toml");
        config.build = fs::temp_directory_path() / ("haste_" + name + "_" + std::to_string(::getpid()));
        config.jobs = 2;
        kit = read_kit(load_config(source / "config/haste.toml"));
        spec = read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1");
        corner = &config.corner("typ_1p20V_125C");
    }
    ~LatchBench() { fs::remove_all(config.build); }

    const CellNetlist &cell() const { return kit.cell(spec.name); }

    // one table point of a constraint in its first stimulus state
    ConstraintJob job(const std::string &timing_type, const std::string &edge, double constrained_slew,
                      double related_slew) const
    {
        for (auto &constraint : spec.constraints) {
            if (constraint.timing_type != timing_type)
                continue;
            for (size_t e = 0; e < constraint.edges.size(); ++e)
                if (constraint.edges[e].edge == edge) {
                    ConstraintJob job;
                    job.constraint = &constraint;
                    job.edge = e;
                    job.constrained_slew = constrained_slew;
                    job.related_slew = related_slew;
                    return job;
                }
        }
        throw InputError("the latch has no " + edge + " " + timing_type);
    }

    // the base value to 0.1 ps on the netlist the slopes are measured on, from 50 ps either side of a rough value
    double bisected(Runner &runner, const ConstraintJob &job, double rough)
    {
        auto [low, high] = start_offsets(check_of(job.constraint->timing_type));
        auto results = bisect_placed(runner, *corner, spec, "", kit.header,
                                     {{job, shifted_subckt(cell(), {}), {low, high, rough, "base value"}}},
                                     BisectionRule{}, "base value");
        return results.at(0).bracket.pass;
    }
};

}

// D rising, both slews 18.6 ps: the margin is smooth, so the two forms must agree within four times the differenced
// form's resolution of 0.25 ps/V
TEST(SpiceConstraintSlope, ImplicitAgreesWithDifferencedAtASmoothPoint)
{
    LatchBench bench("smooth_slope");
    Runner runner(bench.config);
    ConstraintJob job = bench.job("setup_falling", "rise", 0.0186, 0.0186);
    SlopePoint point{job, bench.bisected(runner, job, 100e-12), {smooth_device}};

    auto implicit = implicit_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "implicit");
    auto differenced
        = differenced_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "differenced");
    ASSERT_EQ(implicit.size(), 1u);
    ASSERT_TRUE(implicit[0].refusal.empty()) << implicit[0].refusal;
    double slope = implicit[0].slopes.at(smooth_device), direct = differenced.at(0).at(smooth_device);
    std::cout << smooth_device << ": implicit " << slope * 1e3 << " ps/V, differenced " << direct * 1e3 << " ps/V\n";
    EXPECT_GT(std::fabs(direct), 0.02);
    EXPECT_NEAR(slope, direct, 4 * 0.25e-3);
}

// D falling, both slews 2.5074 ns: 20 mV on the device stops the capture at the bisected offset
TEST(SpiceConstraintSlope, CliffPointRefusesTheImplicitForm)
{
    LatchBench bench("cliff_slope");
    Runner runner(bench.config);
    ConstraintJob job = bench.job("setup_falling", "fall", 2.5074, 2.5074);
    SlopePoint point{job, bench.bisected(runner, job, -30e-12), {cliff_device}};

    auto implicit = implicit_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "implicit");
    ASSERT_EQ(implicit.size(), 1u);
    EXPECT_NE(implicit[0].refusal.find("no longer switches"), std::string::npos) << implicit[0].refusal;
    EXPECT_TRUE(implicit[0].slopes.empty());

    auto differenced
        = differenced_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "differenced");
    double direct = differenced.at(0).at(cliff_device);
    std::cout << cliff_device << ": differenced " << direct * 1e3 << " ps/V\n";
    EXPECT_TRUE(std::isfinite(direct));
    EXPECT_GT(std::fabs(direct), 0.02);
}

TEST(ConstraintSlope, UnknownDeviceFails)
{
    LatchBench bench("unknown_device");
    Runner runner(bench.config);
    SlopePoint point{bench.job("setup_falling", "rise", 0.0186, 0.0186), 0.1e-9, {"XNOKIT"}};
    try {
        differenced_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "differenced");
        ADD_FAILURE() << "no error";
    } catch (const InputError &error) {
        EXPECT_NE(std::string(error.what()).find("XNOKIT"), std::string::npos);
    }
    EXPECT_THROW(implicit_slopes(runner, *bench.corner, bench.spec, bench.cell(), bench.kit.header, {point}, "implicit"),
                 InputError);
}

// a device width that names no parameter makes every run fail, and the bisection must stop with the deck's name
TEST(SpiceConstraintSlope, FailedRunFails)
{
    LatchBench bench("failed_run");
    Runner runner(bench.config);
    CellNetlist broken = bench.cell();
    for (auto &device : broken.devices)
        device.parameters += " w={nokit_width}";
    SlopePoint point{bench.job("setup_falling", "rise", 0.0186, 0.0186), 0.1e-9, {broken.devices.at(0).name}};
    try {
        differenced_slopes(runner, *bench.corner, bench.spec, broken, bench.kit.header, {point}, "differenced");
        ADD_FAILURE() << "no error";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("deck and output kept in"), std::string::npos) << message;
    }
}

