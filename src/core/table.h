#pragma once

#include <vector>

#include <nlohmann/json.hpp>

namespace haste {

// a two-axis lookup table in library units (index_1 input slew in ns, index_2 load in pF)
struct Table2 {
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<std::vector<double>> values;

    Table2() = default;
    Table2(std::vector<double> first, std::vector<double> second);

    double &at(size_t i, size_t j) { return values.at(i).at(j); }
    double at(size_t i, size_t j) const { return values.at(i).at(j); }

    // bilinear, extrapolating linearly from the end intervals as Liberty readers do
    double interpolate(double x, double y) const;
    void check() const;
};

// piecewise linear over a sorted axis, extrapolated from the end intervals
double interpolate_linear(const std::vector<double> &axis, const std::vector<double> &values, double x);

void to_json(nlohmann::json &json, const Table2 &table);
void from_json(const nlohmann::json &json, Table2 &table);

}
