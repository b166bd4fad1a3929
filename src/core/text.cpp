#include "core/text.h"
#include "core/error.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace haste {

std::string trim(const std::string &text)
{
    size_t begin = text.find_first_not_of(" \t\r\n");
    if (begin == std::string::npos)
        return "";
    size_t end = text.find_last_not_of(" \t\r\n");
    return text.substr(begin, end - begin + 1);
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

std::vector<std::string> split_words(const std::string &text)
{
    std::istringstream in(text);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string replace_all(std::string text, const std::string &from, const std::string &to)
{
    size_t at = 0;
    while ((at = text.find(from, at)) != std::string::npos) {
        text.replace(at, from.size(), to);
        at += to.size();
    }
    return text;
}

double spice_value(const std::string &text)
{
    const char *begin = text.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin)
        throw InputError("'" + text + "' is not a number");
    std::string suffix = lower(end);
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6},  {"n", 1e-9},      {"p", 1e-12}, {"f", 1e-15}, {"a", 1e-18},
    };
    double scale = 1;
    for (auto &[name, factor] : scales)
        if (suffix.rfind(name, 0) == 0) {
            scale = factor;
            suffix = suffix.substr(name.size());
            break;
        }
    // a unit may follow the scale, as in 20ps
    for (char c : suffix)
        if (!std::isalpha(static_cast<unsigned char>(c)))
            throw InputError("'" + text + "' is not a number");
    if (!std::isfinite(value * scale))
        throw InputError("'" + text + "' is not a number");
    return value * scale;
}

std::string format(const char *pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string ps(double ns) { return format("%.2f", ns * 1e3); }

}
