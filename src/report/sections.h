#pragma once

#include <string>

namespace haste {

// a Markdown section from its "## " heading line up to the next such heading, or empty when the text lacks it
std::string markdown_section(const std::string &text, const std::string &heading);

// the text with its section under heading replaced by section, or section put in before the heading "before"
// (at the end when the text lacks that too)
std::string with_section(const std::string &text, const std::string &heading, const std::string &section,
                         const std::string &before);

}
