#include "report/runtime.h"
#include "core/error.h"
#include "core/text.h"
#include "spice/runner.h"

#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

namespace haste {

namespace {

const std::chrono::steady_clock::time_point process_start = std::chrono::steady_clock::now();

// seconds since the process started or since its previous record
double since_last_record()
{
    static std::chrono::steady_clock::time_point last = process_start;
    auto now = std::chrono::steady_clock::now();
    double seconds = std::chrono::duration<double>(now - last).count();
    last = now;
    return seconds;
}

void append(const Config &config, const nlohmann::json &line)
{
    fs::create_directories(config.build);
    std::ofstream out(runtime_records(config), std::ios::app);
    if (!out)
        throw InputError(runtime_records(config).string() + ": cannot be written");
    out << line.dump() << "\n";
}

// record fields, each failing with the line's number
class Fields {
public:
    Fields(const nlohmann::json &line, const std::string &file, int number) : line_(line), file_(file), number_(number) {}

    std::string text(const char *key) const
    {
        const nlohmann::json &value = field(key);
        if (!value.is_string())
            fail(std::string(key) + " is not a string");
        return value.get<std::string>();
    }

    long count(const char *key) const
    {
        const nlohmann::json &value = field(key);
        if (!value.is_number_integer() || value.get<long>() < 0)
            fail(std::string(key) + " is not a count");
        return value.get<long>();
    }

    double seconds(const char *key) const
    {
        const nlohmann::json &value = field(key);
        if (!value.is_number() || !std::isfinite(value.get<double>()) || value.get<double>() < 0)
            fail(std::string(key) + " is not a time in seconds");
        return value.get<double>();
    }

    bool has(const char *key) const { return line_.contains(key); }

    [[noreturn]] void fail(const std::string &message) const { throw InputError(file_, number_, message); }

private:
    const nlohmann::json &field(const char *key) const
    {
        if (!line_.contains(key))
            fail(std::string("the record has no ") + key);
        return line_.at(key);
    }

    const nlohmann::json &line_;
    std::string file_;
    int number_;
};

struct Sum {
    long run = 0;
    long cached = 0;
    double seconds = 0;
    long solver_transients = 0;
    double solver_seconds = 0;
    double wall_seconds = 0;

    void add(const RuntimeRecord &record)
    {
        run += record.run;
        cached += record.cached;
        seconds += record.seconds;
        solver_transients += record.solver_transients;
        solver_seconds += record.solver_seconds;
        wall_seconds += record.wall_seconds;
    }
};

}

fs::path runtime_records(const Config &config) { return config.build / "runtime.jsonl"; }

void record_runtime(const Config &config, const std::string &stage, const std::string &cell,
                    const std::string &corner, const Runner &runner, const std::optional<BracketCount> &brackets,
                    const std::optional<SolverWork> &solver)
{
    nlohmann::json line = {{"stage", stage},
                           {"cell", cell},
                           {"corner", corner},
                           {"run", runner.transients_run()},
                           {"cached", runner.transients_cached()},
                           {"seconds", runner.seconds()},
                           {"workers", config.jobs},
                           {"wall_seconds", since_last_record()}};
    if (brackets) {
        line["predicted_brackets"] = brackets->predicted;
        line["held_brackets"] = brackets->held;
        line["solver_failures"] = brackets->solver_failures;
    }
    if (solver) {
        line["solver_transients"] = solver->transients;
        line["solver_seconds"] = solver->seconds;
    }
    append(config, line);
}

void record_stage(const Config &config, const std::string &stage, double wall_seconds)
{
    if (budget_part(stage) != other_part)
        throw InputError("'" + stage + "' is no stage that make check times outside the tool; those are install and "
                         "build, unit tests and signoff");
    if (!std::isfinite(wall_seconds) || wall_seconds < 0)
        throw InputError("the wall time of " + stage + " must be a time in seconds");
    append(config, {{"stage", stage},
                    {"cell", ""},
                    {"corner", ""},
                    {"run", 0},
                    {"cached", 0},
                    {"seconds", 0.0},
                    {"workers", 0},
                    {"wall_seconds", wall_seconds}});
}

std::string budget_part(const std::string &stage)
{
    static const std::map<std::string, std::string> parts = {
        {"stress", sample_budget.part},          {"characterise", sample_budget.part},
        {"constrain", sample_budget.part},       {"sensitivity", sample_budget.part},
        {"age", sample_budget.part},             {"constrain device tables", sample_budget.part},
        {"compare", gate_budget.part},           {"compare device tables", gate_budget.part},
        {"compare constraints", gate_budget.part}, {"check-constraints", gate_budget.part},
        {"check-constraints between", gate_budget.part},
        {"check-solver", gate_budget.part},      {"check-solver sensitivity", gate_budget.part},
        {"install and build", other_part},       {"unit tests", other_part},
        {"signoff", other_part}};
    auto found = parts.find(stage);
    return found == parts.end() ? "" : found->second;
}

long further_budget(const std::string &cell)
{
    for (auto &budget : further_budgets)
        if (cell == budget.cell)
            return budget.ngspice;
    throw InputError("further cell '" + cell + "' has no budget in the architecture's budget table");
}

std::string further_part(const std::string &cell) { return "gates of " + cell; }

std::string against_budget(long transients, long budget)
{
    if (transients > budget)
        return "over by " + std::to_string(transients - budget);
    return "within, " + std::to_string(budget - transients) + " to spare";
}

std::vector<RuntimeRecord> read_runtime_records(const fs::path &records)
{
    std::ifstream in(records);
    if (!in)
        throw InputError(records.string() + ": no runtime records; run make check first");
    std::vector<RuntimeRecord> read;
    std::string text;
    int number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (text.empty())
            continue;
        nlohmann::json line;
        try {
            line = nlohmann::json::parse(text);
        } catch (const nlohmann::json::exception &error) {
            throw InputError(records.string(), number, std::string("unreadable record: ") + error.what());
        }
        if (!line.is_object())
            throw InputError(records.string(), number, "a record is one JSON object");
        Fields fields(line, records.string(), number);

        RuntimeRecord record;
        record.line = number;
        record.stage = fields.text("stage");
        if (budget_part(record.stage).empty())
            fields.fail("'" + record.stage + "' is no stage of make check");
        record.cell = fields.text("cell");
        bool tool_stage = budget_part(record.stage) != other_part;
        if (tool_stage && record.cell.empty())
            fields.fail("a " + record.stage + " record names no cell");
        if (!tool_stage && !record.cell.empty())
            fields.fail("a " + record.stage + " record names a cell");
        for (char c : record.cell)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                fields.fail("cell '" + record.cell + "' is not one cell name");
        record.corner = fields.text("corner");
        record.run = fields.count("run");
        record.cached = fields.count("cached");
        record.seconds = fields.seconds("seconds");
        record.workers = static_cast<int>(fields.count("workers"));
        record.wall_seconds = fields.seconds("wall_seconds");

        if (fields.has("solver_transients") != fields.has("solver_seconds"))
            fields.fail("a record gives only one of solver_transients and solver_seconds");
        if (fields.has("solver_transients")) {
            record.solver_transients = fields.count("solver_transients");
            record.solver_seconds = fields.seconds("solver_seconds");
        }

        if (fields.has("predicted_brackets") != fields.has("held_brackets"))
            fields.fail("a record gives only one of its bracket counts");
        if (fields.has("predicted_brackets")) {
            BracketCount brackets;
            brackets.predicted = fields.count("predicted_brackets");
            brackets.held = fields.count("held_brackets");
            if (brackets.held > brackets.predicted)
                fields.fail("bracket counts out of order");
            if (fields.has("solver_failures"))
                brackets.solver_failures = fields.count("solver_failures");
            record.brackets = brackets;
        } else if (fields.has("solver_failures")) {
            fields.fail("a record gives solver_failures without its bracket counts");
        }
        read.push_back(record);
    }
    if (read.empty())
        throw InputError(records.string() + ": no runtime records");
    return read;
}

std::string runtime_report(const fs::path &records, const std::string &run, const std::optional<double> &check_seconds,
                           const std::vector<std::string> &further)
{
    std::map<std::string, long> further_budgets_named;
    long check_ngspice = check_budget.ngspice;
    for (auto &cell : further) {
        if (further_budgets_named.count(cell))
            throw InputError("further cell '" + cell + "' is named twice");
        further_budgets_named[cell] = further_budget(cell);
        check_ngspice += further_budgets_named[cell];
    }

    std::vector<RuntimeRecord> lines = read_runtime_records(records);

    // a further cell's aged netlist, which its gates simulate, needs its stress enumeration, so that stage counts
    // with the gates
    auto part_of = [&](const RuntimeRecord &line) {
        std::string part = budget_part(line.stage);
        if (!further_budgets_named.count(line.cell))
            return part;
        if (part == sample_budget.part && line.stage != "stress")
            throw InputError(records.string(), line.line,
                             line.cell + " is a further cell, judged on its committed tables, so make check must not "
                                         "run its " + line.stage);
        return further_part(line.cell);
    };

    std::ostringstream out;
    out << "# Runtime of make check\n\n";
    out << "Generated by `haste report runtime` from " << run << ".\n\n";
    out << "Each row is one stage, of one cell and corner where it has them. The stages that are haste commands record "
           "themselves, and the Makefile times the install and build, the unit tests and signoff. Ngspice seconds are "
           "the wall time of the ngspice pool, solver seconds that of the stage's solver runs, and wall seconds the "
           "whole stage. A bisecting stage gives how many of its predicted start brackets held the boundary at the "
           "first try, and how many checks fell back to the prediction because the solver failed.\n\n";
    out << "| stage | cell | corner | ngspice transients | cached | ngspice seconds | solver transients | "
           "solver seconds | wall seconds | workers | brackets held |\n";
    out << "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |\n";

    Sum total;
    std::map<std::string, Sum> parts;
    BracketCount brackets;
    bool bisected = false;
    for (auto &line : lines) {
        out << "| " << line.stage << " | " << line.cell << " | " << line.corner << " | " << line.run << " | "
            << line.cached << " | " << format("%.1f", line.seconds) << " | " << line.solver_transients << " | "
            << format("%.1f", line.solver_seconds) << " | " << format("%.1f", line.wall_seconds) << " | "
            << (line.workers ? std::to_string(line.workers) : "") << " | ";
        if (line.brackets) {
            out << line.brackets->held << " of " << line.brackets->predicted;
            if (line.brackets->solver_failures)
                out << ", " << line.brackets->solver_failures << " solver failures";
            brackets.predicted += line.brackets->predicted;
            brackets.held += line.brackets->held;
            brackets.solver_failures += line.brackets->solver_failures;
            bisected = true;
        }
        out << " |\n";
        total.add(line);
        parts[part_of(line)].add(line);
    }
    out << "| total | | | " << total.run << " | " << total.cached << " | " << format("%.1f", total.seconds) << " | "
        << total.solver_transients << " | " << format("%.1f", total.solver_seconds) << " | "
        << format("%.1f", total.wall_seconds)
        << " | | ";
    if (bisected) {
        out << brackets.held << " of " << brackets.predicted;
        if (brackets.solver_failures)
            out << ", " << brackets.solver_failures << " solver failures";
    }
    out << " |\n";
    if (check_seconds)
        out << "\nmake check took " << format("%.1f", *check_seconds) << " s of wall time, of which the rows hold "
            << format("%.1f", total.wall_seconds) << " s and " << format("%.1f", *check_seconds - total.wall_seconds)
            << " s (the Makefile's own steps, netlists and Liberty files) is in no row.\n";

    out << "\n## Budget\n\n";
    std::vector<std::string> shares = {std::to_string(sample_budget.ngspice) + " for the CI sample",
                                       std::to_string(gate_budget.ngspice) + " for its gates"};
    for (size_t i = 0; i < further.size(); ++i)
        shares.push_back(std::to_string(further_budgets_named[further[i]]) + (i ? " for those of " : " for the gates of ")
                         + further[i]);
    out << "The architecture's budget for make check is at most " << check_ngspice << " ngspice transients, ";
    for (size_t i = 0; i < shares.size(); ++i)
        out << (i == 0 ? "" : i + 1 == shares.size() ? " and " : ", ") << shares[i];
    out << ".";
    if (!further.empty())
        out << " A further cell is judged on its committed tables, and the stress enumeration that its aged netlist "
               "needs counts with its gates.";
    out << " Signoff's own simulations are outside the budget. The figures are reported, not gated.\n\n";
    out << "| part | ngspice transients | budget | against the budget | solver transients | wall seconds |\n";
    out << "| --- | ---: | ---: | --- | ---: | ---: |\n";
    auto row = [&](const std::string &part, const Sum &sum, std::optional<long> budget) {
        out << "| " << part << " | " << sum.run << " | " << (budget ? std::to_string(*budget) : "") << " | "
            << (budget ? against_budget(sum.run, *budget) : "") << " | " << sum.solver_transients << " | "
            << format("%.1f", sum.wall_seconds) << " |\n";
    };
    row(sample_budget.part, parts[sample_budget.part], sample_budget.ngspice);
    row(gate_budget.part, parts[gate_budget.part], gate_budget.ngspice);
    for (auto &cell : further)
        row(further_part(cell), parts[further_part(cell)], further_budgets_named[cell]);
    row(other_part, parts[other_part], std::nullopt);
    row(check_budget.part, total, check_ngspice);
    return out.str();
}

}
