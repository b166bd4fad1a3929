#include "solver/device_table.h"
#include "core/text.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace haste::solver {

namespace {

const double edge_tolerance = 1e-9;
// quantities a point, padded to an even count
constexpr int lanes = quantity_count + 1;
// a stored point holds its values, then their node slopes along vgs
constexpr int stride = 2 * lanes;
const double bias_tolerance = 1e-6;
const char *const axis_names[3] = {"vgs", "vds", "vbs"};

// node slope and its derivatives by the two secants it is made of
struct Slope {
    double value = 0;
    double by_first = 0;
    double by_second = 0;
};

// harmonic mean of the secants either side of a node, zero at an extremum (Fritsch and Butland)
Slope inner_slope(double below, double above)
{
    if (below * above <= 0)
        return {};
    double sum = below + above;
    return {2 * below * above / sum, 2 * above * above / (sum * sum), 2 * below * below / (sum * sum)};
}

// three-point slope at the last node of an axis, limited so the end interval stays monotone
Slope end_slope(double last, double next)
{
    double value = (3 * last - next) / 2;
    if (value * last <= 0)
        return {};
    if (last * next < 0 && std::abs(value) > std::abs(3 * last))
        return {3 * last, 3, 0};
    return {value, 1.5, -0.5};
}

// where a voltage falls on an axis, with the cubic Hermite basis there
struct Stencil {
    std::array<int, 4> nodes{};
    bool before = false;
    bool after = false;
    double h00 = 0, h10 = 0, h01 = 0, h11 = 0;
    double g00 = 0, g10 = 0, g01 = 0, g11 = 0;
};

Stencil stencil(const Axis &axis, double voltage)
{
    double position = (voltage - axis.first) / axis.step;
    int index = std::clamp(static_cast<int>(std::floor(position)), 0, axis.count - 2);
    double t = std::clamp(position - index, 0.0, 1.0);

    Stencil at;
    for (int k = 0; k < 4; ++k)
        at.nodes[k] = std::clamp(index - 1 + k, 0, axis.count - 1);
    at.before = index > 0;
    at.after = index + 2 < axis.count;

    double t2 = t * t, t3 = t2 * t;
    at.h00 = 2 * t3 - 3 * t2 + 1;
    at.h10 = t3 - 2 * t2 + t;
    at.h01 = -2 * t3 + 3 * t2;
    at.h11 = t3 - t2;
    at.g00 = 6 * t2 - 6 * t;
    at.g10 = 3 * t2 - 4 * t + 1;
    at.g01 = -6 * t2 + 6 * t;
    at.g11 = 3 * t2 - 2 * t;
    return at;
}

// one interval of the monotone cubic over four nodes (the interval runs from node 1 to node 2);
// slope is per grid step and weight[k] is d value / d node k
struct Piece {
    double value = 0;
    double slope = 0;
    std::array<double, 4> weight{};
};

Piece piece(const std::array<double, 4> &f, const Stencil &at, bool weights)
{
    double below = f[1] - f[0], middle = f[2] - f[1], above = f[3] - f[2];
    std::array<double, 4> low{}, high{};
    double d0, d1;

    if (at.before) {
        Slope s = inner_slope(below, middle);
        d0 = s.value;
        low = {-s.by_first, s.by_first - s.by_second, s.by_second, 0};
    } else if (at.after) {
        Slope s = end_slope(middle, above);
        d0 = s.value;
        low = {0, -s.by_first, s.by_first - s.by_second, s.by_second};
    } else {
        d0 = middle;
        low = {0, -1, 1, 0};
    }

    if (at.after) {
        Slope s = inner_slope(middle, above);
        d1 = s.value;
        high = {0, -s.by_first, s.by_first - s.by_second, s.by_second};
    } else if (at.before) {
        Slope s = end_slope(middle, below);
        d1 = s.value;
        high = {-s.by_second, s.by_second - s.by_first, s.by_first, 0};
    } else {
        d1 = middle;
        high = {0, -1, 1, 0};
    }

    Piece result;
    result.value = at.h00 * f[1] + at.h10 * d0 + at.h01 * f[2] + at.h11 * d1;
    result.slope = at.g00 * f[1] + at.g10 * d0 + at.g01 * f[2] + at.g11 * d1;
    if (weights)
        for (int k = 0; k < 4; ++k)
            result.weight[k] = (k == 1 ? at.h00 : 0) + (k == 2 ? at.h01 : 0) + at.h10 * low[k] + at.h11 * high[k];
    return result;
}

// values of the same cubic for every quantity at once, nodes in rows of lanes; both means are computed
// and one chosen, so that the loops vectorise (the file is built with -fno-trapping-math for that)
void pieces(const double *f0, const double *f1, const double *f2, const double *f3, const Stencil &at, double *out)
{
    double d0[lanes], d1[lanes], value[lanes];
    for (int q = 0; q < lanes; ++q) {
        double below = f1[q] - f0[q], middle = f2[q] - f1[q], above = f3[q] - f2[q];
        double low = below * middle, high = middle * above;
        double low_mean = 2 * low / (below + middle), high_mean = 2 * high / (middle + above);
        d0[q] = low > 0 ? low_mean : 0.0;
        d1[q] = high > 0 ? high_mean : 0.0;
    }
    if (!at.before)
        for (int q = 0; q < lanes; ++q)
            d0[q] = at.after ? end_slope(f2[q] - f1[q], f3[q] - f2[q]).value : f2[q] - f1[q];
    if (!at.after)
        for (int q = 0; q < lanes; ++q)
            d1[q] = at.before ? end_slope(f2[q] - f1[q], f1[q] - f0[q]).value : f2[q] - f1[q];
    double h00 = at.h00, h10 = at.h10, h01 = at.h01, h11 = at.h11;
    for (int q = 0; q < lanes; ++q)
        value[q] = h00 * f1[q] + h10 * d0[q] + h01 * f2[q] + h11 * d1[q];
    std::copy(value, value + lanes, out);
}

// pieces along vgs, from the node slopes stored with the table
void along_gate(const double *low, const double *high, const Stencil &at, double *out)
{
    double h00 = at.h00, h10 = at.h10, h01 = at.h01, h11 = at.h11;
    for (int q = 0; q < lanes; ++q)
        out[q] = h00 * low[q] + h10 * low[lanes + q] + h01 * high[q] + h11 * high[lanes + q];
}

std::string volts(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

void check_axis(const Axis &axis, const std::string &name, const std::string &what)
{
    if (axis.count < 2 || !(axis.step > 0))
        throw InputError(name + ": the " + what + " axis needs two points or more and a positive step");
}

// the parameters as key and value, in their order
std::vector<std::pair<std::string, std::string>> parameter_list(const std::string &parameters)
{
    std::vector<std::pair<std::string, std::string>> list;
    for (auto &word : split_words(parameters)) {
        size_t equals = word.find('=');
        if (equals == std::string::npos || equals == 0)
            throw InputError("device parameter '" + word + "' is not NAME=VALUE");
        list.emplace_back(lower(word.substr(0, equals)), word.substr(equals + 1));
    }
    return list;
}

std::string joined(const std::vector<std::pair<std::string, std::string>> &list)
{
    std::string text;
    for (auto &[name, value] : list)
        text += (text.empty() ? "" : " ") + name + "=" + value;
    return text;
}

}

const std::array<const char *, quantity_count> &quantity_names()
{
    static const std::array<const char *, quantity_count> names = {
        "ids", "cgg", "cgd", "cgs", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd",
        "css", "csb", "cbg", "cbd", "cbs", "cbb", "cgsol", "cgdol", "cjs", "cjd"};
    return names;
}

TableGrid full_grid()
{
    TableGrid grid;
    grid.gate = {-1.7, 0.025, 137};
    grid.drain = {0.0, 0.025, 69};
    grid.bulk = {-1.7, 0.075, 33};
    return grid;
}

Geometry Geometry::mirrored() const
{
    auto list = parameter_list(parameters);
    auto find = [&](const std::string &key) {
        return std::find_if(list.begin(), list.end(), [&](auto &entry) { return entry.first == key; });
    };

    bool given = false;
    for (auto [source, drain] : {std::pair{"as", "ad"}, std::pair{"ps", "pd"}}) {
        auto at_source = find(source), at_drain = find(drain);
        if ((at_source == list.end()) != (at_drain == list.end()))
            throw InputError(key() + ": gives only one of " + source + " and " + drain);
        if (at_source != list.end()) {
            std::swap(at_source->second, at_drain->second);
            given = true;
        }
    }
    // without areas the kit sizes the junctions from ng itself, unequally for an even count
    auto fingers = find("ng");
    if (!given && fingers != list.end() && std::lround(std::stod(fingers->second)) % 2 == 0)
        throw InputError(key() + ": an even ng needs its junction areas and perimeters given");

    Geometry mirror = *this;
    mirror.parameters = joined(list);
    return mirror;
}

bool Geometry::symmetric() const { return mirrored().parameters == joined(parameter_list(parameters)); }

Geometry geometry_of(const haste::Device &device)
{
    Geometry geometry;
    geometry.model = device.model;
    geometry.pmos = device.pmos;
    geometry.parameters = joined(parameter_list(device.parameters));
    return geometry;
}

std::vector<Geometry> cell_geometries(const CellNetlist &cell)
{
    std::vector<Geometry> geometries;
    std::set<std::string> seen;
    auto add = [&](const Geometry &geometry) {
        if (seen.insert(geometry.key()).second)
            geometries.push_back(geometry);
    };
    for (auto &device : cell.devices) {
        Geometry geometry = geometry_of(device);
        add(geometry);
        if (!geometry.symmetric())
            add(geometry.mirrored());
    }
    return geometries;
}

DeviceTable::DeviceTable(std::string name, bool pmos, TableGrid grid, std::vector<double> values)
    : name_(std::move(name)), pmos_(pmos), grid_(grid), values_(std::move(values))
{
    check_axis(grid_.gate, name_, "vgs");
    check_axis(grid_.drain, name_, "vds");
    check_axis(grid_.bulk, name_, "vbs");
    if (values_.size() != static_cast<size_t>(grid_.points()) * quantity_count)
        throw InputError(name_ + ": a table of " + std::to_string(grid_.points()) + " points needs "
                         + std::to_string(grid_.points() * quantity_count) + " values, not "
                         + std::to_string(values_.size()));
    std::vector<double> padded(static_cast<size_t>(grid_.points()) * stride);
    for (long p = 0; p < grid_.points(); ++p)
        std::copy_n(values_.begin() + p * quantity_count, quantity_count, padded.begin() + p * stride);
    values_ = std::move(padded);

    // node slopes along vgs, worked with the very arithmetic of pieces so that a lookup matches it bit for bit; this
    // doubles the memory of a table (to about 100 MB a geometry) and takes the divisions out of 16 of a lookup's 21 cubics
    int count = grid_.gate.count;
    for (long line = 0; line < grid_.points() / count; ++line) {
        double *first = &values_[static_cast<size_t>(line * count) * stride];
        auto value = [&](int node, int q) { return first[static_cast<size_t>(node) * stride + q]; };
        for (int node = 0; node < count; ++node)
            for (int q = 0; q < lanes; ++q) {
                double slope;
                if (count == 2) {
                    slope = value(1, q) - value(0, q);
                } else if (node == 0) {
                    slope = end_slope(value(1, q) - value(0, q), value(2, q) - value(1, q)).value;
                } else if (node == count - 1) {
                    slope = end_slope(value(node, q) - value(node - 1, q), value(node - 1, q) - value(node - 2, q)).value;
                } else {
                    double below = value(node, q) - value(node - 1, q), above = value(node + 1, q) - value(node, q);
                    double product = below * above;
                    slope = product > 0 ? 2 * product / (below + above) : 0.0;
                }
                first[static_cast<size_t>(node) * stride + lanes + q] = slope;
            }
    }

    // ids and its vgs slope once more, side by side, for the current lookups
    currents_.resize(static_cast<size_t>(grid_.points()) * 2);
    int ids = static_cast<int>(Quantity::ids);
    for (size_t p = 0; p < static_cast<size_t>(grid_.points()); ++p) {
        currents_[2 * p] = values_[p * stride + ids];
        currents_[2 * p + 1] = values_[p * stride + lanes + ids];
    }
}

double DeviceTable::node(int gate, int drain, int bulk, Quantity quantity) const
{
    long point = (static_cast<long>(bulk) * grid_.drain.count + drain) * grid_.gate.count + gate;
    return values_[static_cast<size_t>(point * stride + static_cast<int>(quantity))];
}

TablePoint DeviceTable::lookup(double vgs, double vds, double vbs) const
{
    return interpolate(vgs, vds, vbs, true, true);
}

TablePoint DeviceTable::current(double vgs, double vds, double vbs) const
{
    return interpolate(vgs, vds, vbs, false, true);
}

TablePoint DeviceTable::charge(double vgs, double vds, double vbs) const
{
    return interpolate(vgs, vds, vbs, true, false);
}

TablePoint DeviceTable::interpolate(double vgs, double vds, double vbs, bool capacitances, bool ids) const
{
    double sign = pmos_ ? -1 : 1;
    auto inside = [&](int index, const Axis &axis, double bias) {
        double voltage = sign * bias;
        if (!(voltage >= axis.first - edge_tolerance && voltage <= axis.last() + edge_tolerance)) {
            double low = std::min(sign * axis.first, sign * axis.last());
            double high = std::max(sign * axis.first, sign * axis.last());
            throw BiasError(std::string(axis_names[index]) + " = " + volts(bias) + " V is outside the table of " + name_
                                + ", " + volts(low) + " to " + volts(high) + " V",
                            index, bias, low, high);
        }
        return voltage;
    };
    // stencils are built in place, because copying them stalled every lookup on store forwarding
    const Stencil gate = stencil(grid_.gate, inside(0, grid_.gate, vgs));
    const Stencil drain = stencil(grid_.drain, inside(1, grid_.drain, vds));
    const Stencil bulk = stencil(grid_.bulk, inside(2, grid_.bulk, vbs));

    // the first vgs node of the interval on each of the 16 lines
    size_t first[4][4];
    for (int kb = 0; kb < 4; ++kb)
        for (int kd = 0; kd < 4; ++kd)
            first[kb][kd] = static_cast<size_t>(bulk.nodes[kb] * grid_.drain.count + drain.nodes[kd]) * grid_.gate.count
                          + static_cast<size_t>(gate.nodes[1]);
    TablePoint point;

    // every quantity, gate lines first, then drain, then bulk
    if (capacitances) {
        double lines[4][4][lanes], planes[4][lanes], result[lanes];
        for (int kb = 0; kb < 4; ++kb)
            for (int kd = 0; kd < 4; ++kd)
                along_gate(&values_[first[kb][kd] * stride], &values_[(first[kb][kd] + 1) * stride], gate,
                           lines[kb][kd]);
        for (int kb = 0; kb < 4; ++kb)
            pieces(lines[kb][0], lines[kb][1], lines[kb][2], lines[kb][3], drain, planes[kb]);
        pieces(planes[0], planes[1], planes[2], planes[3], bulk, result);
        std::copy(result, result + quantity_count, point.values.begin());
        point.values[static_cast<int>(Quantity::ids)] = 0;
    }
    if (!ids)
        return point;

    // ids again with its slopes, through the weights of each stage
    std::array<double, 4> plane_values{}, plane_drain{}, plane_gate{};
    for (int kb = 0; kb < 4; ++kb) {
        std::array<double, 4> line_values{}, line_gate{};
        for (int kd = 0; kd < 4; ++kd) {
            const double *at = &currents_[first[kb][kd] * 2];
            double f1 = at[0], d1 = at[1], f2 = at[2], d2 = at[3];
            line_values[kd] = gate.h00 * f1 + gate.h10 * d1 + gate.h01 * f2 + gate.h11 * d2;
            line_gate[kd] = gate.g00 * f1 + gate.g10 * d1 + gate.g01 * f2 + gate.g11 * d2;
        }
        Piece along_drain = piece(line_values, drain, true);
        plane_values[kb] = along_drain.value;
        plane_drain[kb] = along_drain.slope;
        for (int kd = 0; kd < 4; ++kd)
            plane_gate[kb] += along_drain.weight[kd] * line_gate[kd];
    }
    Piece along_bulk = piece(plane_values, bulk, true);
    double by_gate = 0, by_drain = 0;
    for (int kb = 0; kb < 4; ++kb) {
        by_gate += along_bulk.weight[kb] * plane_gate[kb];
        by_drain += along_bulk.weight[kb] * plane_drain[kb];
    }
    point.values[static_cast<int>(Quantity::ids)] = along_bulk.value;
    // per grid step in the table's own polarity, to per volt as the device sees it
    point.ids_slope = {sign * by_gate / grid_.gate.step, sign * by_drain / grid_.drain.step,
                       sign * along_bulk.slope / grid_.bulk.step};
    return point;
}

DeviceTable read_sweep(const fs::path &file, const std::string &name, bool pmos, const TableGrid &grid)
{
    auto garbled = [&](const std::string &why) {
        return InputError("device table sweep " + file.string() + ": " + why);
    };
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw garbled("cannot be read");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());

    const std::string marker = "Binary:\n";
    size_t binary = text.find("\n" + marker);
    if (binary == std::string::npos)
        throw garbled("no binary data");
    std::istringstream header(text.substr(0, binary + 1));
    std::string line;
    long variables = -1, points = -1;
    bool real = false;
    std::vector<std::string> names;
    while (std::getline(header, line)) {
        if (line.rfind("Flags:", 0) == 0)
            real = trim(line.substr(6)) == "real";
        else if (line.rfind("No. Variables:", 0) == 0)
            variables = std::atol(line.substr(14).c_str());
        else if (line.rfind("No. Points:", 0) == 0)
            points = std::atol(line.substr(11).c_str());
        else if (line.rfind("Variables:", 0) == 0)
            while (static_cast<long>(names.size()) < variables && std::getline(header, line)) {
                std::vector<std::string> words = split_words(line);
                if (words.size() < 2 || words[0] != std::to_string(names.size()))
                    throw garbled("variable line '" + trim(line) + "'");
                names.push_back(lower(words[1]));
            }
    }

    // the sweep index, three biases, then the quantities
    long expected = 4 + quantity_count;
    if (!real)
        throw garbled("not real data");
    if (variables != expected || static_cast<long>(names.size()) != expected)
        throw garbled(std::to_string(variables) + " variables where the deck saves " + std::to_string(expected));
    if (points != grid.points())
        throw garbled(std::to_string(points) + " points where the grid has " + std::to_string(grid.points()));
    const char *biases[3] = {"v(g)", "v(d)", "v(b)"};
    for (int b = 0; b < 3; ++b)
        if (names[b + 1] != biases[b])
            throw garbled("variable " + std::to_string(b + 1) + " is " + names[b + 1] + ", not " + biases[b]);
    for (int q = 0; q < quantity_count; ++q) {
        std::string wanted = std::string("[") + quantity_names()[q] + "]";
        if (names[4 + q].find(wanted) == std::string::npos)
            throw garbled("variable " + std::to_string(4 + q) + " is " + names[4 + q] + ", not " + quantity_names()[q]);
    }

    size_t start = binary + 1 + marker.size();
    size_t needed = static_cast<size_t>(points * expected) * sizeof(double);
    if (text.size() - start != needed)
        throw garbled((text.size() - start < needed ? "short, " : "too long, ") + std::to_string(text.size() - start)
                      + " bytes of data where " + std::to_string(needed) + " are needed");

    double sign = pmos ? -1 : 1;
    std::vector<double> values(static_cast<size_t>(points) * quantity_count);
    std::vector<double> row(static_cast<size_t>(expected));
    const Axis *axes[3] = {&grid.gate, &grid.drain, &grid.bulk};
    for (long p = 0; p < points; ++p) {
        std::memcpy(row.data(), text.data() + start + static_cast<size_t>(p * expected) * sizeof(double),
                    row.size() * sizeof(double));
        long index[3] = {p % grid.gate.count, (p / grid.gate.count) % grid.drain.count,
                         p / (static_cast<long>(grid.gate.count) * grid.drain.count)};
        for (int b = 0; b < 3; ++b) {
            double wanted = sign * axes[b]->at(static_cast<int>(index[b]));
            if (!(std::abs(row[static_cast<size_t>(b + 1)] - wanted) <= bias_tolerance))
                throw garbled("point " + std::to_string(p) + " has " + biases[b] + " = "
                              + volts(row[static_cast<size_t>(b + 1)]) + " V where the grid has " + volts(wanted) + " V");
        }
        for (int q = 0; q < quantity_count; ++q) {
            double value = row[static_cast<size_t>(4 + q)];
            if (!std::isfinite(value))
                throw garbled("point " + std::to_string(p) + " has no finite " + quantity_names()[q]);
            values[static_cast<size_t>(p * quantity_count + q)] = value;
        }
    }
    return DeviceTable(name, pmos, grid, std::move(values));
}

Deck table_deck(const Config &config, const Corner &corner, const Geometry &geometry, const TableGrid &grid)
{
    std::string instance = "@n.xm.n" + geometry.model;
    std::string vectors;
    for (auto name : quantity_names())
        vectors += " " + instance + "[" + name + "]";

    std::string text = read_text(config.root / "decks" / "device_table.sp");
    text = replace_all(text, "{{model}}", geometry.model);
    text = replace_all(text, "{{geometry}}", geometry.parameters);
    text = replace_all(text, "{{corner}}", corner_header(corner));
    text = replace_all(text, "{{sign}}", geometry.pmos ? "-1" : "1");
    text = replace_all(text, "{{vgs_first}}", spice_number(grid.gate.first));
    text = replace_all(text, "{{vgs_step}}", spice_number(grid.gate.step));
    text = replace_all(text, "{{vds_first}}", spice_number(grid.drain.first));
    text = replace_all(text, "{{vds_step}}", spice_number(grid.drain.step));
    text = replace_all(text, "{{vbs_first}}", spice_number(grid.bulk.first));
    text = replace_all(text, "{{vbs_step}}", spice_number(grid.bulk.step));
    text = replace_all(text, "{{line}}", std::to_string(grid.gate.count));
    text = replace_all(text, "{{plane}}", std::to_string(static_cast<long>(grid.gate.count) * grid.drain.count));
    text = replace_all(text, "{{lines}}", std::to_string(grid.drain.count));
    text = replace_all(text, "{{last}}", std::to_string(grid.points() - 1));
    text = replace_all(text, "{{vectors}}", trim(vectors));

    Deck deck;
    deck.label = "device table " + geometry.key() + " " + corner.name;
    deck.text = text;
    deck.required = {"points"};
    deck.files = {"sweep.raw"};
    deck.file_folder = config.build / "device_tables" / corner.name;
    return deck;
}

TableSet device_tables(Runner &runner, const Corner &corner, const std::vector<Geometry> &geometries,
                       const TableGrid &grid)
{
    std::vector<Geometry> distinct;
    std::set<std::string> seen;
    for (auto &geometry : geometries)
        if (seen.insert(geometry.key()).second)
            distinct.push_back(geometry);

    std::vector<Deck> decks;
    for (auto &geometry : distinct)
        decks.push_back(table_deck(runner.config(), corner, geometry, grid));
    std::vector<Measurement> results = runner.run(decks, "device tables");

    TableSet tables;
    for (size_t i = 0; i < distinct.size(); ++i) {
        if (std::lround(results[i].at("points")) != grid.points())
            throw RunError(decks[i].label + ": swept " + std::to_string(std::lround(results[i].at("points"))) + " points of "
                           + std::to_string(grid.points()));
        tables[distinct[i].key()] = std::make_shared<const DeviceTable>(
            read_sweep(results[i].files.at("sweep.raw"), distinct[i].key(), distinct[i].pmos, grid));
    }
    return tables;
}

}
