#include <gtest/gtest.h>

#include <cmath>

#include "core/error.h"
#include "core/json_file.h"
#include "core/text.h"
#include "report/sections.h"
#include "report/speed.h"

using namespace haste;
using namespace haste::solver;

namespace {

SpeedPoint point(double spice_delay, double solver_delay, double spice_transition, double solver_transition)
{
    SpeedPoint made;
    made.edge = "sg13g2_dlhrq_1 D-Q combinational rise";
    made.device = "XP3";
    made.shift = -0.020;
    made.slew = 0.0186;
    made.load = 0.001;
    made.spice_delay = spice_delay;
    made.solver_delay = solver_delay;
    made.spice_transition = spice_transition;
    made.solver_transition = solver_transition;
    return made;
}

SpeedRun speed_run_by_hand()
{
    SpeedRun run;
    run.cell = "sg13g2_dlhrq_1";
    run.corner = "typ_1p20V_125C";
    run.cpu = 7;
    run.table_jobs = 6;
    run.table_geometries = 8;
    run.tables_swept = 8;
    run.table_seconds = 61.2;
    run.spice = {3, 1.2, 2.0, 2.5, 1.1};
    run.solver = {3, 0.05, 2.5, 2.5, 0.05};
    run.points = {point(0.200, 0.2040, 0.020, 0.0203), point(0.100, 0.0985, 0.020, 0.0215),
                  point(0.300, 0.3000, 0.030, 0.0300)};
    run.points[2].failure = "XP3: vbs = 0.45 V is outside its table";
    run.stage_file = "sensitivity/aged_10y_125C/sg13g2_dlhrq_1.json";
    run.stage_transients = 21000;
    run.screened_transients = 7480;
    return run;
}

}

// the worst point is the largest share of 5% or 2 ps, failures apart
TEST(SolverSpeed, WorstDifferenceAndRatio)
{
    SpeedRun run = speed_run_by_hand();
    EXPECT_NEAR(run.ratio(), 24.0, 1e-12);
    EXPECT_NEAR(run.processor_ratio(), 22.0, 1e-12);
    EXPECT_EQ(run.failures(), 1);

    const SpeedPoint *delay = run.worst(true);
    ASSERT_NE(delay, nullptr);
    EXPECT_NEAR(delay->error(true), 0.004, 1e-12);
    EXPECT_NEAR(delay->used(true), 0.4, 1e-9);
    const SpeedPoint *transition = run.worst(false);
    ASSERT_NE(transition, nullptr);
    EXPECT_NEAR(transition->error(false), 0.0015, 1e-12);
    EXPECT_NEAR(transition->used(false), 0.75, 1e-9);
    EXPECT_EQ(run.outside_bound(), 0);

    run.points[1].solver_transition = 0.0221;
    EXPECT_EQ(run.outside_bound(), 1);
}

TEST(SolverSpeed, SectionNamesItsRunAndGoal)
{
    SpeedAbout about{"haste -j 6 bench-solver sg13g2_dlhrq_1 --corner aged_10y_125C --cpu 7 --out reports/solver.md",
                     "a7293da", "8 cores, AMD EPYC"};
    std::string section = speed_section(speed_run_by_hand(), about);
    EXPECT_EQ(section.rfind(speed_heading, 0), 0u);
    for (const char *expected : {"| ratio of wall times | 24.0 (goal 40) |", "| ratio of processor times | 22.0 |", "| commit | a7293da |", "timed halves on core 7",
                                 "| load average (1 min) | ngspice half 2.00 to 2.50, solver half 2.50 to 2.50 |",
                                 "8 of 8 geometries swept in 61.2 s with 6 workers, before the clock",
                                 "| ngspice | 1.2 s, 400.0 ms a transient, 1.1 s of processor time |", "| solver failures | 1 |",
                                 "bench-solver sg13g2_dlhrq_1 --corner aged_10y_125C --cpu 7",
                                 "| screening in the solver backend (not in the ratio) | 7480 of 28480 transients saved, "
                                 "21000 run, by sensitivity/aged_10y_125C/sg13g2_dlhrq_1.json |"})
        EXPECT_NE(section.find(expected), std::string::npos) << expected;
}

// each command replaces its own section and leaves the other's as it stands
TEST(ReportSections, ReplacedInPlaceOrPutBeforeTheNextPart)
{
    std::string gate = "# Solver\n\nintro\n\n## Worst per arc class\n\nclasses\n\n## Worst per arc edge\n\nedges\n";
    std::string speed = "## Speed against ngspice\n\nratio 12\n";

    std::string first = with_section(gate, "## Speed against ngspice", speed, "## Worst per arc edge");
    EXPECT_EQ(first, "# Solver\n\nintro\n\n## Worst per arc class\n\nclasses\n\n## Speed against ngspice\n\nratio 12\n\n"
                     "## Worst per arc edge\n\nedges\n");
    EXPECT_EQ(markdown_section(first, "## Speed against ngspice"), "## Speed against ngspice\n\nratio 12\n\n");

    std::string second = with_section(first, "## Speed against ngspice", "## Speed against ngspice\n\nratio 21\n",
                                      "## Worst per arc edge");
    EXPECT_EQ(second, replace_all(first, "ratio 12", "ratio 21"));

    EXPECT_EQ(with_section("", "## Speed against ngspice", speed, "## Worst per arc edge"), speed);
    EXPECT_EQ(with_section("# Solver\n", "## Speed against ngspice", speed, "## Worst per arc edge"),
              "# Solver\n\n" + speed);
    EXPECT_EQ(markdown_section(gate, "## Speed against ngspice"), "");
    EXPECT_EQ(markdown_section("## Speed against ngspice sometimes\n", "## Speed against ngspice"), "");
}

// the counts of screening come from a sensitivity file of the solver backend; a missing file, a file without them and
// a garbled file fail
TEST(SolverSpeed, ScreeningCountsFromTheSensitivityFile)
{
    fs::path folder = fs::temp_directory_path() / "haste_speed_screening";
    fs::create_directories(folder);
    auto written = [&](const std::string &name, const std::string &text) {
        fs::path file = folder / name;
        write_text(file, text);
        return file;
    };

    SpeedRun run;
    read_screening(written("counted.json", R"({"solver_transients": 21000, "screened_transients": 7480})"), run);
    EXPECT_EQ(run.stage_transients, 21000);
    EXPECT_EQ(run.screened_transients, 7480);

    EXPECT_THROW(read_screening(folder / "missing.json", run), InputError);
    EXPECT_THROW(read_screening(written("older.json", R"({"solver_transients": 28480})"), run), InputError);
    EXPECT_THROW(read_screening(written("negative.json", R"({"solver_transients": 1, "screened_transients": -2})"), run),
                 InputError);
    EXPECT_THROW(read_screening(written("garbled.json", "{\"solver_transients\": "), run), InputError);
    fs::remove_all(folder);
}
