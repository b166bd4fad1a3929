#pragma once

#include <string>
#include <vector>

namespace haste {

std::string trim(const std::string &text);
std::string lower(std::string text);
std::vector<std::string> split_words(const std::string &text);
std::string replace_all(std::string text, const std::string &from, const std::string &to);

// a SPICE number with an optional scale suffix, such as 20p or 1.5meg
double spice_value(const std::string &text);

// one number printed by a printf pattern, and ns printed as ps with two decimals, for the reports
std::string format(const char *pattern, double value);
std::string ps(double ns);

}
