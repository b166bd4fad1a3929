#pragma once

#include <string>
#include <utility>
#include <vector>

#include "core/config.h"

namespace haste::verify {

// a Liberty group as written, such as "timing () { ... }"
struct LibertyGroup {
    std::string type;
    std::vector<std::string> arguments;
    std::vector<std::pair<std::string, std::string>> simple;                 // name : value ;
    std::vector<std::pair<std::string, std::vector<std::string>>> complex;   // name (a, b) ;
    std::vector<LibertyGroup> groups;
    std::string source;                                                      // file and line, for errors

    const std::string *simple_value(const std::string &name) const;
    std::vector<const std::vector<std::string> *> complex_values(const std::string &name) const;
    std::vector<const LibertyGroup *> children(const std::string &type) const;
};

LibertyGroup parse_liberty(const std::string &text, const std::string &file);
LibertyGroup read_liberty(const fs::path &file);

// a constraint table in ns; rows follow index_1, and a one-index table has one column
struct ConstraintTableRead {
    std::vector<double> index1;
    std::vector<double> index2;
    std::vector<std::vector<double>> values;
};

// names one constraint table of one cell
struct TableName {
    std::string cell;
    std::string pin;
    std::string related_pin;
    std::string timing_type;
    std::string table;                // rise_constraint or fall_constraint

    std::string text() const;
};

ConstraintTableRead find_constraint_table(const LibertyGroup &library, const TableName &name);

// every constraint group that a cell holds, as pin, related pin, timing type and table
std::vector<TableName> constraint_tables_of(const LibertyGroup &library, const std::string &cell);

}
