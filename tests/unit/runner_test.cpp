#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>

#include "core/error.h"
#include "spice/runner.h"

using namespace haste;

namespace {

// prints the deck's "* out" lines, writes its "* file NAME TEXT" lines, exits with its "* exit" code and counts its runs
const char *fake_ngspice = R"(#!/bin/sh
if [ "$1" = "-v" ]; then
  echo "** ngspice-45 : fake for tests"
  exit 0
fi
here=$(dirname "$0")
echo run >> "$here/runs"
sed -n 's/^\* out //p' "$2"
sed -n 's/^\* file //p' "$2" | while read -r name text; do echo "$text" > "$name"; done
if [ "$PDK" = "nokit" ] && [ "$PDK_ROOT" = "$FAKE_ROOT" ]; then echo "haste kit 1"; fi
code=$(sed -n 's/^\* exit //p' "$2")
exit ${code:-0}
)";

class FakeRunner : public ::testing::Test {
protected:
    fs::path root;
    Config config;
    std::string saved_path;

    void SetUp() override
    {
        root = fs::temp_directory_path() / ("haste_runner_" + std::to_string(::getpid()) + "_"
                                            + ::testing::UnitTest::GetInstance()->current_test_info()->name());
        fs::remove_all(root);
        fs::create_directories(root / "bin");
        fs::create_directories(root / "pdk/nokit/libs.tech/ngspice");
        write_text(root / "pdk/nokit/versions.txt", "nokit 1\n");
        write_text(root / "pdk/nokit/libs.tech/ngspice/.spiceinit", "* empty\n");
        write_text(root / "bin/ngspice", fake_ngspice);
        fs::permissions(root / "bin/ngspice", fs::perms::owner_all);
        saved_path = std::getenv("PATH");
        setenv("PATH", ((root / "bin").string() + ":" + saved_path).c_str(), 1);
        setenv("FAKE_ROOT", (root / "pdk").c_str(), 1);
        setenv("PDK", "sky130A", 1);

        config.root = root;
        config.build = root / "build";
        config.pdk_root = root / "pdk";
        config.kit = "nokit";
        config.jobs = 2;
    }

    void TearDown() override
    {
        setenv("PATH", saved_path.c_str(), 1);
        fs::remove_all(root);
    }

    long runs() const
    {
        if (!fs::exists(root / "bin/runs"))
            return 0;
        std::ifstream in(root / "bin/runs");
        std::string line;
        long count = 0;
        while (std::getline(in, line))
            ++count;
        return count;
    }

    static Deck deck(const std::string &label, const std::string &lines)
    {
        Deck made;
        made.label = label;
        made.text = "title\n" + lines + ".control\nset num_threads=1\ntran {tstep} 1n\n.endc\n.end\n";
        made.tstep = 4e-12;
        made.required = {"d"};
        made.optional = {"o", "kit"};
        return made;
    }
};

}

TEST_F(FakeRunner, ParsesRequiredAndOptionalValues)
{
    Runner runner(config);
    auto results = runner.run({deck("plain", "* out haste d 1.5e-10\n* out haste o 2\n")}, "test");
    ASSERT_EQ(results.size(), 1u);
    EXPECT_DOUBLE_EQ(results[0].at("d"), 1.5e-10);
    EXPECT_DOUBLE_EQ(results[0].at("o"), 2.0);
    EXPECT_FALSE(results[0].cached);
    EXPECT_EQ(runner.transients_run(), 1);
}

TEST_F(FakeRunner, SetsTheKitAndNotTheInheritedOne)
{
    Runner runner(config);
    auto results = runner.run({deck("kit", "* out haste d 1\n")}, "test");
    EXPECT_TRUE(results[0].has("kit"));
    EXPECT_TRUE(fs::exists(config.build / "runs/w0/.spiceinit"));
}

TEST_F(FakeRunner, OptionalValueMayBeAbsent)
{
    Runner runner(config);
    auto results = runner.run({deck("no optional", "* out haste d 1\n* out haste o\n"
                                                   "* out Error: measure  o  trig(TRIG) : out of interval\n"
                                                   "* out Error: &o: no such variable.\n")},
                              "test");
    EXPECT_FALSE(results[0].has("o"));
    EXPECT_THROW(results[0].at("o"), RunError);
}

TEST_F(FakeRunner, MissingRequiredValueFailsAfterOneRetry)
{
    Runner runner(config);
    try {
        runner.run({deck("arc without d", "* out haste o 1\n* out haste step {tstep}\n")}, "test");
        FAIL() << "a deck without its required value passed";
    } catch (const RunError &error) {
        EXPECT_NE(std::string(error.what()).find("arc without d"), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("no value for d"), std::string::npos);
    }
    EXPECT_EQ(runs(), 2);
    std::string kept = read_text(config.build / "failed/arc_without_d.sp");
    EXPECT_NE(kept.find("tran 1e-12 1n"), std::string::npos);
    EXPECT_TRUE(fs::exists(config.build / "failed/arc_without_d.out"));
}

TEST_F(FakeRunner, GarbledLineFails)
{
    Runner runner(config);
    EXPECT_THROW(runner.run({deck("garbled", "* out haste d 1.5e-10x\n")}, "test"), RunError);
    EXPECT_THROW(runner.run({deck("extra word", "* out haste d 1 2\n")}, "test"), RunError);
    EXPECT_THROW(runner.run({deck("not a number", "* out haste d nan\n")}, "test"), RunError);
}

TEST_F(FakeRunner, NonZeroExitFails)
{
    Runner runner(config);
    EXPECT_THROW(runner.run({deck("exit", "* out haste d 1\n* exit 1\n")}, "test"), RunError);
}

TEST_F(FakeRunner, NgspiceErrorFails)
{
    Runner runner(config);
    EXPECT_THROW(runner.run({deck("error", "* out haste d 1\n* out Error: unknown subckt\n")}, "test"), RunError);
    EXPECT_THROW(runner.run({deck("step", "* out haste d 1\n* out doAnalyses: TRAN:  Timestep too small\n")}, "test"),
                 RunError);
    EXPECT_THROW(runner.run({deck("after progress", "* out haste d 1\n* out Reference value :  1e-09\rError: bad\n")},
                            "test"),
                 RunError);
}

TEST_F(FakeRunner, UndeclaredValueFails)
{
    Runner runner(config);
    EXPECT_THROW(runner.run({deck("stray", "* out haste d 1\n* out haste stray 1\n")}, "test"), RunError);
}

TEST_F(FakeRunner, DeckWithoutSingleThreadIsRefused)
{
    Runner runner(config);
    Deck threads = deck("threads", "* out haste d 1\n");
    threads.text = "title\n.control\ntran {tstep} 1n\n.endc\nset num_threads=1\n.end\n";
    EXPECT_THROW(runner.run({threads}, "test"), InputError);
    EXPECT_EQ(runs(), 0);
}

TEST_F(FakeRunner, CacheHitReturnsTheSameValuesWithoutRunning)
{
    Runner runner(config);
    Deck cached = deck("cached", "* out haste d 3.25e-11\n");
    auto first = runner.run({cached}, "test");
    EXPECT_EQ(runs(), 1);
    auto second = runner.run({cached}, "test");
    EXPECT_EQ(runs(), 1);
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].values, first[0].values);
    EXPECT_EQ(runner.transients_cached(), 1);

    // a different step is a different deck
    cached.tstep = 2e-12;
    runner.run({cached}, "test");
    EXPECT_EQ(runs(), 2);
}

TEST_F(FakeRunner, KeepsTheFilesOfADeckWithItsCacheEntry)
{
    Runner runner(config);
    Deck sweep = deck("sweep", "* out haste d 1\n* file sweep.raw table\n");
    sweep.files = {"sweep.raw"};
    sweep.file_folder = root / "tables";
    auto first = runner.run({sweep}, "test");
    fs::path kept = first[0].files.at("sweep.raw");
    EXPECT_EQ(kept.parent_path(), root / "tables");
    EXPECT_EQ(read_text(kept), "table\n");
    EXPECT_FALSE(fs::exists(config.build / "runs/w0/sweep.raw"));

    auto second = runner.run({sweep}, "test");
    EXPECT_EQ(runs(), 1);
    EXPECT_TRUE(second[0].cached);
    EXPECT_EQ(second[0].files.at("sweep.raw"), kept);

    // a lost file is made again
    fs::remove(kept);
    EXPECT_FALSE(runner.run({sweep}, "test")[0].cached);
    EXPECT_EQ(runs(), 2);
    EXPECT_TRUE(fs::exists(kept));

    Deck lost = deck("lost", "* out haste d 1\n");
    lost.files = {"sweep.raw"};
    try {
        runner.run({lost}, "test");
        FAIL() << "a deck without its file passed";
    } catch (const RunError &error) {
        EXPECT_NE(std::string(error.what()).find("no file sweep.raw"), std::string::npos) << error.what();
    }
    EXPECT_EQ(runs(), 4);
}

TEST_F(FakeRunner, ManyDecksKeepTheirOrder)
{
    Runner runner(config);
    std::vector<Deck> decks;
    for (int i = 0; i < 9; ++i)
        decks.push_back(deck("deck " + std::to_string(i), "* out haste d " + std::to_string(i) + "\n"));
    auto results = runner.run(decks, "test");
    for (int i = 0; i < 9; ++i)
        EXPECT_DOUBLE_EQ(results[static_cast<size_t>(i)].at("d"), i);
}

TEST(SpiceNumber, RoundTrips)
{
    EXPECT_EQ(std::stod(spice_number(1.0 / 3.0)), 1.0 / 3.0);
    EXPECT_EQ(std::stod(spice_number(0.6408e-9 / 0.6)), 0.6408e-9 / 0.6);
    EXPECT_EQ(spice_number(0.6), "0.6");
    EXPECT_EQ(spice_number(1e-12), "1e-12");
}

TEST(CornerHeader, LoadsTheProcessSectionAndTemperature)
{
    Corner corner;
    corner.name = "typ_1p20V_125C";
    corner.process = "tt";
    corner.vdd = 1.2;
    corner.temp = 125;
    std::string header = corner_header(corner);
    EXPECT_NE(header.find(".lib cornerMOSlv.lib mos_tt\n"), std::string::npos);
    EXPECT_NE(header.find(".temp 125\n"), std::string::npos);
}

TEST(SpiceRunner, RealNgspiceMeasuresAnRcDelay)
{
    Config config = load_config(fs::path(HASTE_SOURCE_DIR) / "config/haste.toml");
    config.build = fs::temp_directory_path() / ("haste_spice_runner_" + std::to_string(::getpid()));
    config.jobs = 1;
    Runner runner(config);
    Deck deck;
    deck.label = "rc";
    deck.text = "rc delay\nR1 in out 1k\nC1 out 0 1p\nVIN in 0 pwl(0 0 1n 0 1.001n 1)\n.control\nset num_threads=1\n"
                "tran {tstep} 5n\nmeas tran d trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1\n"
                "echo \"haste d $&d\"\n.endc\n.end\n";
    deck.required = {"d"};
    auto results = runner.run({deck}, "test");
    // 1k and 1p give ln 2 ns to the half point
    EXPECT_NEAR(results[0].at("d"), 0.6931e-9, 0.005e-9);
    fs::remove_all(config.build);
}
