#include "verify/liberty_reader.h"
#include "core/error.h"
#include "core/text.h"

#include <cctype>
#include <cmath>
#include <cstdlib>

namespace haste::verify {

namespace {

struct Token {
    enum Kind { word, string, symbol, end } kind = end;
    std::string text;
    int line = 0;
};

class Lexer {
public:
    Lexer(const std::string &text, const std::string &file) : text_(text), file_(file) {}

    Token next()
    {
        skip();
        Token token;
        token.line = line_;
        if (at_ >= text_.size())
            return token;
        char c = text_[at_];
        if (c == '"') {
            token.kind = Token::string;
            ++at_;
            while (at_ < text_.size() && text_[at_] != '"') {
                if (text_[at_] == '\n')
                    ++line_;
                if (text_[at_] == '\\' && at_ + 1 < text_.size() && text_[at_ + 1] == '\n') {
                    at_ += 2;
                    ++line_;
                    continue;
                }
                token.text += text_[at_++];
            }
            if (at_ >= text_.size())
                throw InputError(file_, token.line, "a string does not close");
            ++at_;
            return token;
        }
        if (std::string("(){}:;,").find(c) != std::string::npos) {
            token.kind = Token::symbol;
            token.text = c;
            ++at_;
            return token;
        }
        token.kind = Token::word;
        while (at_ < text_.size()) {
            char d = text_[at_];
            if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos
                || (d == '\\' && at_ + 1 < text_.size() && text_[at_ + 1] == '\n')
                || (d == '/' && at_ + 1 < text_.size() && (text_[at_ + 1] == '*' || text_[at_ + 1] == '/')))
                break;
            token.text += d;
            ++at_;
        }
        return token;
    }

    Token peek()
    {
        size_t at = at_;
        int line = line_;
        Token token = next();
        at_ = at;
        line_ = line;
        return token;
    }

    const std::string &file() const { return file_; }

private:
    void skip()
    {
        while (at_ < text_.size()) {
            char c = text_[at_];
            if (c == '\n') {
                ++line_;
                ++at_;
            } else if (std::isspace(static_cast<unsigned char>(c))) {
                ++at_;
            } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
                ++at_;
            } else if (text_.compare(at_, 2, "/*") == 0) {
                size_t close = text_.find("*/", at_ + 2);
                if (close == std::string::npos)
                    throw InputError(file_, line_, "a comment does not close");
                for (size_t k = at_; k < close; ++k)
                    if (text_[k] == '\n')
                        ++line_;
                at_ = close + 2;
            } else if (text_.compare(at_, 2, "//") == 0) {
                while (at_ < text_.size() && text_[at_] != '\n')
                    ++at_;
            } else {
                return;
            }
        }
    }

    const std::string &text_;
    std::string file_;
    size_t at_ = 0;
    int line_ = 1;
};

bool is(const Token &token, const char *symbol) { return token.kind == Token::symbol && token.text == symbol; }

std::string where(const Lexer &lexer, int line) { return lexer.file() + ":" + std::to_string(line); }

void parse_body(Lexer &lexer, LibertyGroup &group);

// the words and strings up to a closing symbol, joined by single spaces
std::string join_until(Lexer &lexer, const Token &name, const char *stop, const char *alternative = nullptr)
{
    std::string value;
    for (;;) {
        Token token = lexer.peek();
        if (token.kind == Token::end)
            throw InputError(lexer.file(), name.line, name.text + " does not end");
        if (is(token, stop) || (alternative && is(token, alternative)))
            return value;
        if (token.kind == Token::symbol)
            throw InputError(lexer.file(), token.line, "unexpected '" + token.text + "' in " + name.text);
        lexer.next();
        value += (value.empty() ? "" : " ") + token.text;
    }
}

void parse_statement(Lexer &lexer, LibertyGroup &group, const Token &name)
{
    Token token = lexer.next();
    if (is(token, ":")) {
        std::string value = join_until(lexer, name, ";");
        lexer.next();
        group.simple.push_back({name.text, value});
        return;
    }
    if (!is(token, "("))
        throw InputError(lexer.file(), token.line, "expected ':' or '(' after " + name.text);

    std::vector<std::string> arguments;
    bool done = false;
    while (!done) {
        std::string argument = join_until(lexer, name, ",", ")");
        Token separator = lexer.next();
        done = is(separator, ")");
        if (!argument.empty() || !done || !arguments.empty())
            arguments.push_back(argument);
    }

    Token after = lexer.peek();
    if (is(after, "{")) {
        lexer.next();
        LibertyGroup child;
        child.type = name.text;
        child.arguments = arguments;
        child.source = where(lexer, name.line);
        parse_body(lexer, child);
        group.groups.push_back(std::move(child));
        return;
    }
    if (is(after, ";"))
        lexer.next();
    group.complex.push_back({name.text, arguments});
}

void parse_body(Lexer &lexer, LibertyGroup &group)
{
    for (;;) {
        Token token = lexer.next();
        if (is(token, "}"))
            return;
        if (token.kind == Token::end)
            throw InputError(group.source + ": group " + group.type + " does not close");
        if (is(token, ";"))
            continue;
        if (token.kind != Token::word)
            throw InputError(lexer.file(), token.line, "unexpected '" + token.text + "' in group " + group.type);
        parse_statement(lexer, group, token);
    }
}

std::vector<double> numbers_of(const std::string &text, const std::string &what)
{
    std::vector<double> numbers;
    size_t begin = 0;
    for (;;) {
        size_t comma = text.find(',', begin);
        std::string item = trim(text.substr(begin, comma == std::string::npos ? std::string::npos : comma - begin));
        char *end = nullptr;
        double value = std::strtod(item.c_str(), &end);
        if (item.empty() || *end != '\0' || !std::isfinite(value))
            throw InputError(what + ": '" + item + "' is not a number");
        numbers.push_back(value);
        if (comma == std::string::npos)
            return numbers;
        begin = comma + 1;
    }
}

std::vector<double> index_of(const LibertyGroup &table, const char *key, const std::string &what, bool required)
{
    auto found = table.complex_values(key);
    if (found.empty()) {
        if (required)
            throw InputError(what + ": no " + key);
        return {};
    }
    if (found.size() > 1 || found[0]->size() != 1)
        throw InputError(what + ": " + key + " must be one quoted list");
    std::vector<double> index = numbers_of(found[0]->at(0), what + " " + key);
    for (size_t k = 1; k < index.size(); ++k)
        if (!(index[k] > index[k - 1]))
            throw InputError(what + ": " + key + " is not increasing");
    return index;
}

const LibertyGroup &cell_group(const LibertyGroup &library, const std::string &cell)
{
    if (library.type != "library")
        throw InputError(library.source + ": the top group is " + library.type + ", not library");
    const LibertyGroup *found = nullptr;
    for (auto *group : library.children("cell"))
        if (group->arguments.size() == 1 && group->arguments[0] == cell) {
            if (found)
                throw InputError(group->source + ": a second cell group " + cell);
            found = group;
        }
    if (!found)
        throw InputError(library.source + ": no cell group " + cell);
    return *found;
}

void check_time_unit(const LibertyGroup &library)
{
    const std::string *unit = library.simple_value("time_unit");
    if (!unit || *unit != "1ns")
        throw InputError(library.source + ": time_unit must be 1ns, not " + (unit ? *unit : std::string("missing")));
}

// the variables that the table's template gives, in index order
void check_template(const LibertyGroup &library, const LibertyGroup &table, bool two, const std::string &what)
{
    if (table.arguments.size() != 1)
        throw InputError(what + ": the table names no template");
    for (auto *group : library.children("lu_table_template")) {
        if (group->arguments.size() != 1 || group->arguments[0] != table.arguments[0])
            continue;
        const std::string *first = group->simple_value("variable_1");
        const std::string *second = group->simple_value("variable_2");
        if (!first || *first != "constrained_pin_transition")
            throw InputError(what + ": template " + table.arguments[0] + " does not index constrained_pin_transition first");
        if (two && (!second || *second != "related_pin_transition"))
            throw InputError(what + ": template " + table.arguments[0] + " does not index related_pin_transition second");
        if (!two && second)
            throw InputError(what + ": template " + table.arguments[0] + " has a second index");
        return;
    }
    throw InputError(what + ": no lu_table_template " + table.arguments[0]);
}

}

const std::string *LibertyGroup::simple_value(const std::string &name) const
{
    for (auto &entry : simple)
        if (entry.first == name)
            return &entry.second;
    return nullptr;
}

std::vector<const std::vector<std::string> *> LibertyGroup::complex_values(const std::string &name) const
{
    std::vector<const std::vector<std::string> *> found;
    for (auto &entry : complex)
        if (entry.first == name)
            found.push_back(&entry.second);
    return found;
}

std::vector<const LibertyGroup *> LibertyGroup::children(const std::string &kind) const
{
    std::vector<const LibertyGroup *> found;
    for (auto &group : groups)
        if (group.type == kind)
            found.push_back(&group);
    return found;
}

LibertyGroup parse_liberty(const std::string &text, const std::string &file)
{
    Lexer lexer(text, file);
    LibertyGroup top;
    top.type = "file";
    top.source = file;
    Token token = lexer.next();
    if (token.kind != Token::word)
        throw InputError(file, token.line, "no library group");
    parse_statement(lexer, top, token);
    Token rest = lexer.next();
    if (rest.kind != Token::end)
        throw InputError(file, rest.line, "text after the library group");
    if (top.groups.size() != 1)
        throw InputError(file, token.line, "no library group");
    return top.groups[0];
}

LibertyGroup read_liberty(const fs::path &file)
{
    if (!fs::exists(file))
        throw InputError(file.string() + ": file not found");
    return parse_liberty(read_text(file), file.string());
}

std::string TableName::text() const
{
    return cell + " " + pin + " " + timing_type + " " + table + " related to " + related_pin;
}

ConstraintTableRead find_constraint_table(const LibertyGroup &library, const TableName &name)
{
    check_time_unit(library);
    const LibertyGroup &cell = cell_group(library, name.cell);
    std::string what = library.source + ": " + name.text();

    const LibertyGroup *timing = nullptr;
    for (auto *pin : cell.children("pin")) {
        if (pin->arguments.size() != 1 || pin->arguments[0] != name.pin)
            continue;
        for (auto *group : pin->children("timing")) {
            const std::string *related = group->simple_value("related_pin");
            const std::string *type = group->simple_value("timing_type");
            if (!related || !type || *related != name.related_pin || *type != name.timing_type)
                continue;
            if (timing)
                throw InputError(what + ": a second timing group at " + group->source);
            timing = group;
        }
    }
    if (!timing)
        throw InputError(what + ": no timing group");
    auto tables = timing->children(name.table);
    if (tables.empty())
        throw InputError(what + ": no " + name.table + " group in the timing group at " + timing->source);
    if (tables.size() > 1)
        throw InputError(what + ": more than one " + name.table + " group");
    const LibertyGroup &table = *tables[0];
    what += " (" + table.source + ")";

    ConstraintTableRead read;
    read.index1 = index_of(table, "index_1", what, true);
    read.index2 = index_of(table, "index_2", what, false);
    bool two = !read.index2.empty();
    check_template(library, table, two, what);

    auto rows = table.complex_values("values");
    if (rows.size() != 1 || rows[0]->empty())
        throw InputError(what + ": values must be given once");
    std::vector<std::vector<double>> lists;
    for (auto &row : *rows[0])
        lists.push_back(numbers_of(row, what + " values"));
    if (!two && lists.size() == 1 && read.index1.size() > 1) {
        for (double value : lists[0])
            read.values.push_back({value});
    } else {
        read.values = lists;
    }
    size_t columns = two ? read.index2.size() : 1;
    if (read.values.size() != read.index1.size())
        throw InputError(what + ": " + std::to_string(read.values.size()) + " rows of values for "
                         + std::to_string(read.index1.size()) + " index_1 points");
    for (auto &row : read.values)
        if (row.size() != columns)
            throw InputError(what + ": a row of " + std::to_string(row.size()) + " values for "
                             + std::to_string(columns) + " columns");
    return read;
}

std::vector<TableName> constraint_tables_of(const LibertyGroup &library, const std::string &cell)
{
    std::vector<TableName> names;
    for (auto *pin : cell_group(library, cell).children("pin"))
        for (auto *timing : pin->children("timing"))
            for (const char *table : {"rise_constraint", "fall_constraint"})
                if (!timing->children(table).empty()) {
                    const std::string *related = timing->simple_value("related_pin");
                    const std::string *type = timing->simple_value("timing_type");
                    if (!related || !type || pin->arguments.size() != 1)
                        throw InputError(timing->source + ": a constraint group without related_pin or timing_type");
                    names.push_back({cell, pin->arguments[0], *related, *type, table});
                }
    return names;
}

}
