#include <gtest/gtest.h>

#include <unistd.h>

#include "constraints/constrain.h"
#include "constraints/trial.h"
#include "core/cell_spec.h"
#include "core/text.h"
#include "kit/kit.h"

using namespace haste;

namespace {

const fs::path source = HASTE_SOURCE_DIR;

// the deck texts of the requests, the kit's subcircuit replaced by a marker
std::string deck_texts(const Config &config, const CellSpec &spec, const std::string &subckt,
                       const LibertyHeader &header, const std::vector<TrialRequest> &requests)
{
    std::vector<TrialValues> results;
    std::vector<PlannedDeck> decks
        = trial_decks(config, config.corner("typ_1p20V_25C"), spec, subckt, header, requests, results);
    std::string text;
    for (auto &planned : decks) {
        text += "* deck " + planned.deck.label + "\n";
        text += replace_all(planned.deck.text, subckt, "* kit subcircuit\n");
    }
    return text;
}

}

// the latch's trial decks must stay as they were before delay_from and switching states, so that their cached
// results still hold; the fixture was written by the code before those keys
TEST(TrialDecks, LatchDecksAsBefore)
{
    Config config = load_config(source / "config/haste.toml");
    Kit kit = read_kit(config);
    CellSpec spec = read_cell_specs(source / "config/cells.toml").at("sg13g2_dlhrq_1");
    Thresholds levels = read_thresholds(kit.header);
    std::vector<TrialRequest> requests;
    for (auto &job : constraint_jobs(spec, kit.header)) {
        bool pulse = job.constraint->timing_type == "min_pulse_width";
        if (job.row != job.column && !pulse)
            continue;
        if (job.row != 0 && job.row != 3)
            continue;
        requests.push_back(job.at(50e-12));
        requests.push_back(job.at(pulse ? 30e-12 : -30e-12));
        if (auto reference = reference_request(job, levels, ""))
            requests.push_back(*reference);
    }
    std::string text = deck_texts(config, spec, kit.cell(spec.name).subckt, kit.header, requests);

    fs::path fixture = source / "tests/cases/constraint_decks/sg13g2_dlhrq_1.sp";
    fs::path written = fs::path(::testing::TempDir()) / ("haste_latch_decks_" + std::to_string(getpid()) + ".sp");
    std::string expected = fs::exists(fixture) ? read_text(fixture) : "";
    if (text != expected)
        write_text(written, text);
    EXPECT_TRUE(fs::exists(fixture)) << fixture;
    EXPECT_TRUE(text == expected) << "the decks differ from " << fixture << "; today's are in " << written;
}

// a cell that asks for more operating-point iterations has them in every deck, and the others' decks keep none
TEST(TrialDecks, OperatingPointIterationsOnlyWhereAsked)
{
    Config config = load_config(source / "config/haste.toml");
    Kit kit = read_kit(config);
    auto specs = read_cell_specs(source / "config/cells.toml");
    for (const char *cell : {"sg13g2_sdfrbpq_1", "sg13g2_dfrbp_2"}) {
        const CellSpec &spec = specs.at(cell);
        ConstraintJob job = constraint_jobs(spec, kit.header).at(0);
        std::string text = deck_texts(config, spec, kit.cell(cell).subckt, kit.header, {job.at(50e-12)});
        bool asked = spec.dc_iterations > 0;
        EXPECT_EQ(asked, std::string(cell) == "sg13g2_sdfrbpq_1");
        EXPECT_EQ(text.find(".option itl1=1000\n") != std::string::npos, asked) << cell;
        EXPECT_EQ(text.find("itl1") != std::string::npos, asked) << cell;

        // the scan cell sets its clock buffers and its output in the nodeset as well as its storage loops
        EXPECT_EQ(spec.nodeset_every_net, asked) << cell;
        size_t nodeset = text.find(".nodeset ");
        ASSERT_NE(nodeset, std::string::npos) << cell;
        std::string line = text.substr(nodeset, text.find('\n', nodeset) - nodeset);
        EXPECT_EQ(line.find(" v(q)=") != std::string::npos, asked) << line;
        EXPECT_EQ(line.find("clkneg") != std::string::npos, asked) << line;
    }
}
