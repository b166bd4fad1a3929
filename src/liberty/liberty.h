#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/tables.h"
#include "core/cell_spec.h"
#include "core/config.h"
#include "core/table.h"
#include "kit/kit.h"

namespace haste {

// template names that the written tables refer to
inline const char *const delay_template = "TIMING_DELAY_7x7ds1";
inline const char *const power_template = "POWER_7x7ds1";
inline const char *const input_power_template = "passive_POWER_7x1ds1";

// what the header comment records about the run
struct Provenance {
    std::string command;
    std::string commit;
    std::string bti_coefficients;
};

std::string library_name(const std::string &corner);
fs::path cell_liberty_file(const Config &config, const std::string &corner, const std::string &cell);

// HASTE_COMMIT, else the short hash of the checkout at the root, else "unknown"
std::string source_commit(const Config &config);
Provenance provenance(const Config &config, const std::string &command);

// six significant digits, without a trailing exponent where none is needed
std::string liberty_number(double value);

std::string header_comment(const Corner &corner, const Provenance &notes);

// "library (...) {" with the attributes, operating conditions and templates, left open
std::string library_header(const LibertyHeader &kit, const Corner &corner, const Provenance &notes);

std::string cell_group(const LibertyHeader &kit, const CellSpec &spec, const CellTables &tables, double area);

std::string library_text(const std::string &header, const std::vector<std::string> &cells);

// one table group, such as cell_rise (TIMING_DELAY_7x7ds1) { index_1 ...; values ...; }
std::string table_group(const std::string &name, const std::string &template_name, const Table2 &table,
                        const std::string &indent);
std::string table_group(const std::string &name, const std::string &template_name, const std::vector<double> &index,
                        const std::vector<double> &values, const std::string &indent);

// reads index_1, index_2 and values back from one written table group
Table2 parse_table_group(const std::string &text);

// the library name and the cell groups of a written library, each group as written
std::string read_library_name(const std::string &text, const fs::path &file);
std::vector<std::pair<std::string, std::string>> read_cell_groups(const std::string &text, const fs::path &file);

// the whole per-cell library of one cell at one corner
std::string cell_library(const Config &config, const Kit &kit, const std::string &cell, const std::string &corner,
                         const std::string &command);

}
