#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

#include "characterise/refine.h"
#include "characterise/tables.h"
#include "core/error.h"

using namespace haste;

namespace {

const std::vector<double> slews = {0.0, 1.0, 2.0};
const std::vector<double> loads = {0.0, 10.0};

// an inverter-like cell with a rise and a fall edge, two side states each
CellSpec two_edge_cell()
{
    CellSpec spec;
    spec.name = "cell";
    ArcSpec arc;
    arc.pin = "Y";
    arc.related_pin = "A";
    arc.timing_type = "combinational";
    arc.edges.push_back({"rise", "fall", {Stimulus{}, Stimulus{}}});
    arc.edges.push_back({"fall", "rise", {Stimulus{}, Stimulus{}}});
    spec.arcs.push_back(arc);
    return spec;
}

// straight in slew and load, so that no interval is split but for a bump
double plane(double slew, double load) { return 0.1 + 0.05 * slew + 0.002 * load; }

// a tent of height 1 over half a slew either side of peak, straight between the points that one level adds
double tent(double slew, double peak) { return std::max(0.0, 1 - std::fabs(slew - peak) / 0.5); }

PointResult value(double delay, int state)
{
    PointResult result;
    result.delay = delay;
    result.transition = 0.05;
    result.energy = 0.001;
    result.state = state;
    return result;
}

// the probe's cell: a 10 ps tent at slew 1.5 in bumped_state only; the other state runs 5 ps faster everywhere, so the
// bump shows only when the slowest state is kept
struct Probe {
    int bumped_state = 1;
    int calls = 0;
    std::set<const EdgeSpec *> edges;
    std::set<int> states;

    EdgeBatch batch()
    {
        return [this](const std::vector<EdgeRequest> &requests, const std::string &) {
            ++calls;
            std::vector<std::vector<PointResult>> results;
            for (auto &request : requests) {
                EXPECT_GE(request.state, 0);
                edges.insert(request.edge);
                states.insert(request.state);
                results.emplace_back();
                for (auto &point : request.points) {
                    double delay = plane(point.slew, point.load);
                    if (request.state == bumped_state)
                        delay += 0.010 * tent(point.slew, 1.5);
                    else
                        delay -= 0.005;
                    results.back().push_back(value(delay, request.state));
                }
            }
            return results;
        };
    }
};

// ngspice's cell: 20 ps above the probe's plane, with a 10 ps tent of its own at slew 0.5; it takes every side state
// and gives state 1
struct Fill {
    int calls = 0;
    std::map<const EdgeSpec *, std::vector<ArcPoint>> asked;
    std::map<const EdgeSpec *, std::vector<int>> asked_in_call;

    static double delay(const ArcPoint &point)
    {
        return plane(point.slew, point.load) + 0.020 + 0.010 * tent(point.slew, 0.5);
    }

    EdgeBatch batch()
    {
        return [this](const std::vector<EdgeRequest> &requests, const std::string &) {
            ++calls;
            std::vector<std::vector<PointResult>> results;
            for (auto &request : requests) {
                EXPECT_EQ(request.state, -1);
                results.emplace_back();
                for (auto &point : request.points) {
                    asked[request.edge].push_back(point);
                    asked_in_call[request.edge].push_back(calls);
                    results.back().push_back(value(delay(point), 1));
                }
            }
            return results;
        };
    }
};

GridProbe served_rise(Probe &probe)
{
    GridProbe made;
    made.method = "solver";
    made.serves = [](const ArcSpec &, const EdgeSpec &edge) { return edge.output == "rise"; };
    made.simulate = probe.batch();
    return made;
}

const EdgeGrid &grid_of(const std::vector<EdgeGrid> &grids, const std::string &output)
{
    for (auto &entry : grids)
        if (entry.edge->output == output)
            return entry;
    throw std::runtime_error("no edge " + output);
}

void expect_filled_by(const EdgeGrid &entry)
{
    for (double slew : entry.grid.slews)
        for (double load : entry.grid.loads)
            EXPECT_DOUBLE_EQ(entry.grid.at(slew, load).delay, Fill::delay({slew, load}))
                << "at slew " << slew << ", load " << load;
}

}

TEST(GridChoice, ServedEdgeTakesTheProbesGridAndTheFillsValues)
{
    for (int bumped : {1, 0}) {
        CellSpec spec = two_edge_cell();
        Probe probe;
        probe.bumped_state = bumped;
        Fill fill;
        auto grids = edge_grids(spec, slews, loads, fill.batch(), served_rise(probe));

        const EdgeGrid &rise = grid_of(grids, "rise");
        EXPECT_EQ(rise.chosen_by, "solver");
        // the probe's tent alone, whose centre probe splits the load interval too; against the fill's neighbours
        // every probe would miss by 20 ps
        EXPECT_EQ(rise.grid.slews, (std::vector<double>{0.0, 1.0, 1.5, 2.0})) << "tent in state " << bumped;
        EXPECT_EQ(rise.grid.loads, (std::vector<double>{0.0, 5.0, 10.0}));
        expect_filled_by(rise);
        EXPECT_EQ(rise.grid.at(1.5, 10.0).state, 1);
        EXPECT_EQ(probe.states, (std::set<int>{0, 1}));
    }
}

TEST(GridChoice, FillIsAskedOnlyForTheChosenGridOfAServedEdge)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    auto grids = edge_grids(spec, slews, loads, fill.batch(), served_rise(probe));
    const EdgeGrid &rise = grid_of(grids, "rise");

    std::vector<std::pair<double, double>> asked, wanted;
    for (auto &point : fill.asked.at(rise.edge))
        asked.emplace_back(point.slew, point.load);
    for (double slew : rise.grid.slews)
        for (double load : rise.grid.loads)
            wanted.emplace_back(slew, load);
    std::sort(asked.begin(), asked.end());
    EXPECT_EQ(asked, wanted);
    // in the first batch, beside the unserved edge's first points
    for (int call : fill.asked_in_call.at(rise.edge))
        EXPECT_EQ(call, 1);
    EXPECT_EQ(fill.asked_in_call.at(grid_of(grids, "fall").edge).front(), 1);
}

TEST(GridChoice, UnservedEdgeBesideItIsProbedByTheFill)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    auto grids = edge_grids(spec, slews, loads, fill.batch(), served_rise(probe));
    const EdgeGrid &fall = grid_of(grids, "fall");

    EXPECT_EQ(fall.chosen_by, "ngspice");
    EXPECT_EQ(fall.grid.slews, (std::vector<double>{0.0, 0.5, 1.0, 2.0}));
    EXPECT_EQ(fall.grid.loads, (std::vector<double>{0.0, 5.0, 10.0}));
    expect_filled_by(fall);
    EXPECT_EQ(probe.edges.count(fall.edge), 0u);
    EXPECT_GT(fill.calls, 1);
}

TEST(GridChoice, WithoutAProbeEveryEdgeIsProbedByTheFill)
{
    CellSpec spec = two_edge_cell();
    Fill fill;
    auto grids = edge_grids(spec, slews, loads, fill.batch());
    for (auto &entry : grids) {
        EXPECT_EQ(entry.chosen_by, "ngspice");
        EXPECT_EQ(entry.grid.slews, (std::vector<double>{0.0, 0.5, 1.0, 2.0}));
    }
}

TEST(GridChoice, EveryEdgeServedFillsInOneBatch)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    GridProbe all = served_rise(probe);
    all.serves = [](const ArcSpec &, const EdgeSpec &) { return true; };
    auto grids = edge_grids(spec, slews, loads, fill.batch(), all);
    EXPECT_EQ(fill.calls, 1);
    for (auto &entry : grids) {
        EXPECT_EQ(entry.chosen_by, "solver");
        EXPECT_EQ(entry.grid.slews, (std::vector<double>{0.0, 1.0, 1.5, 2.0}));
        expect_filled_by(entry);
    }
}

TEST(GridChoice, ProbeWithoutAValueFailsNamingTheEdgeAndPoint)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    GridProbe broken = served_rise(probe);
    EdgeBatch good = probe.batch();
    broken.simulate = [good](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        auto results = good(requests, stage);
        for (size_t r = 0; r < requests.size(); ++r)
            for (size_t p = 0; p < requests[r].points.size(); ++p)
                if (requests[r].state == 1 && requests[r].points[p].slew == 1.5 && requests[r].points[p].load == 10.0)
                    results[r][p].delay = NAN;
        return results;
    };
    try {
        edge_grids(spec, slews, loads, fill.batch(), broken);
        FAIL() << "a probe without a value passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("cell A-Y combinational rise state 1"), std::string::npos) << message;
        EXPECT_NE(message.find("slew 1.5 ns, load 10 pF"), std::string::npos) << message;
    }
}

TEST(GridChoice, ProbeThatThrowsFailsTheRun)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    GridProbe broken = served_rise(probe);
    broken.simulate = [](const std::vector<EdgeRequest> &, const std::string &) -> std::vector<std::vector<PointResult>> {
        throw RunError("cell A-Y rise state 0 at 1.5 ns, 0 pF: Newton failed");
    };
    try {
        edge_grids(spec, slews, loads, fill.batch(), broken);
        FAIL() << "a probe that threw passed";
    } catch (const RunError &error) {
        std::string message = error.what();
        EXPECT_NE(message.find("grid probe in solver"), std::string::npos) << message;
        EXPECT_NE(message.find("A-Y rise state 0 at 1.5 ns, 0 pF"), std::string::npos) << message;
    }
    EXPECT_EQ(fill.calls, 0);
}

TEST(GridChoice, ProbeThatDropsAStateFails)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    GridProbe short_answer = served_rise(probe);
    EdgeBatch good = probe.batch();
    short_answer.simulate = [good](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        auto results = good(requests, stage);
        results.pop_back();
        return results;
    };
    EXPECT_THROW(edge_grids(spec, slews, loads, fill.batch(), short_answer), RunError);
}

TEST(GridChoice, FillThatDropsAPointFails)
{
    CellSpec spec = two_edge_cell();
    Probe probe;
    Fill fill;
    EdgeBatch good = fill.batch();
    EdgeBatch short_fill = [good](const std::vector<EdgeRequest> &requests, const std::string &stage) {
        auto results = good(requests, stage);
        results.back().pop_back();
        return results;
    };
    EXPECT_THROW(edge_grids(spec, slews, loads, short_fill, served_rise(probe)), RunError);
}

namespace {

nlohmann::json one_arc_tables()
{
    CellTables tables;
    tables.cell = "cell";
    tables.corner = "typ_1p20V_125C";
    tables.method = "ngspice";
    ArcData arc;
    arc.pin = "Y";
    arc.related_pin = "A";
    arc.timing_type = "combinational";
    arc.grid_chosen_by = {{"rise", "solver"}, {"fall", "ngspice"}};
    tables.arcs.push_back(arc);
    return tables;
}

}

TEST(GridChoice, TablesKeepWhoChoseEachGrid)
{
    CellTables read = one_arc_tables().get<CellTables>();
    EXPECT_EQ(read.arcs.at(0).grid_chosen_by.at("rise"), "solver");
    EXPECT_EQ(read.arcs.at(0).grid_chosen_by.at("fall"), "ngspice");

    nlohmann::json older = one_arc_tables();
    older["arcs"][0].erase("grid_chosen_by");
    EXPECT_TRUE(older.get<CellTables>().arcs.at(0).grid_chosen_by.empty());

    nlohmann::json garbled = one_arc_tables();
    garbled["arcs"][0]["grid_chosen_by"]["rise"] = 3;
    EXPECT_THROW(garbled.get<CellTables>(), InputError);
}
