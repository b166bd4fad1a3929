#include "core/table.h"
#include "core/error.h"

#include <algorithm>

namespace haste {

namespace {

// the interval that x falls in, clamped to the first and last
size_t interval(const std::vector<double> &axis, double x)
{
    if (axis.size() < 2)
        throw InputError("an interpolation axis needs two points");
    auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    size_t index = upper == axis.begin() ? 0 : static_cast<size_t>(upper - axis.begin()) - 1;
    return std::min(index, axis.size() - 2);
}

void check_axis(const std::vector<double> &axis, const char *name)
{
    if (axis.empty())
        throw InputError(std::string("table axis ") + name + " is empty");
    for (size_t i = 1; i < axis.size(); ++i)
        if (!(axis[i] > axis[i - 1]))
            throw InputError(std::string("table axis ") + name + " is not increasing");
}

}

Table2::Table2(std::vector<double> first, std::vector<double> second)
    : index1(std::move(first)), index2(std::move(second)),
      values(index1.size(), std::vector<double>(index2.size(), 0.0))
{
}

void Table2::check() const
{
    check_axis(index1, "index_1");
    check_axis(index2, "index_2");
    if (values.size() != index1.size())
        throw InputError("table has " + std::to_string(values.size()) + " rows for "
                         + std::to_string(index1.size()) + " index_1 points");
    for (auto &row : values)
        if (row.size() != index2.size())
            throw InputError("table row has " + std::to_string(row.size()) + " values for "
                             + std::to_string(index2.size()) + " index_2 points");
}

double interpolate_linear(const std::vector<double> &axis, const std::vector<double> &values, double x)
{
    if (axis.size() != values.size())
        throw InputError("axis and values differ in length");
    if (axis.size() == 1)
        return values[0];
    size_t i = interval(axis, x);
    double t = (x - axis[i]) / (axis[i + 1] - axis[i]);
    return values[i] + t * (values[i + 1] - values[i]);
}

double Table2::interpolate(double x, double y) const
{
    check();
    if (index1.size() == 1) {
        return interpolate_linear(index2, values[0], y);
    }
    size_t i = interval(index1, x);
    std::vector<double> column(2);
    for (size_t k = 0; k < 2; ++k)
        column[k] = index2.size() == 1 ? values[i + k][0] : interpolate_linear(index2, values[i + k], y);
    double t = (x - index1[i]) / (index1[i + 1] - index1[i]);
    return column[0] + t * (column[1] - column[0]);
}

void to_json(nlohmann::json &json, const Table2 &table)
{
    json = {{"index_1", table.index1}, {"index_2", table.index2}, {"values", table.values}};
}

void from_json(const nlohmann::json &json, Table2 &table)
{
    try {
        table.index1 = json.at("index_1").get<std::vector<double>>();
        table.index2 = json.at("index_2").get<std::vector<double>>();
        table.values = json.at("values").get<std::vector<std::vector<double>>>();
    } catch (const nlohmann::json::exception &error) {
        throw InputError(std::string("garbled table: ") + error.what());
    }
    table.check();
}

}
