#include "report/sections.h"

namespace haste {

namespace {

// where a heading line starts, or npos
size_t heading_at(const std::string &text, const std::string &heading)
{
    for (size_t at = text.find(heading); at != std::string::npos; at = text.find(heading, at + 1)) {
        bool starts_line = at == 0 || text[at - 1] == '\n';
        size_t end = at + heading.size();
        bool ends_line = end == text.size() || text[end] == '\n';
        if (starts_line && ends_line)
            return at;
    }
    return std::string::npos;
}

size_t section_end(const std::string &text, size_t start)
{
    size_t next = text.find("\n## ", start + 1);
    return next == std::string::npos ? text.size() : next + 1;
}

}

std::string markdown_section(const std::string &text, const std::string &heading)
{
    size_t start = heading_at(text, heading);
    if (start == std::string::npos)
        return "";
    return text.substr(start, section_end(text, start) - start);
}

std::string with_section(const std::string &text, const std::string &heading, const std::string &section,
                         const std::string &before)
{
    std::string block = section;
    while (!block.empty() && block.back() == '\n')
        block.pop_back();
    block += '\n';

    size_t start = heading_at(text, heading);
    if (start != std::string::npos) {
        size_t end = section_end(text, start);
        return text.substr(0, start) + block + (end < text.size() ? "\n" : "") + text.substr(end);
    }
    size_t at = heading_at(text, before);
    if (at != std::string::npos)
        return text.substr(0, at) + block + "\n" + text.substr(at);
    std::string head = text;
    while (!head.empty() && head.back() == '\n')
        head.pop_back();
    return head.empty() ? block : head + "\n\n" + block;
}

}
