#include "numbers.hpp"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <regex>

namespace {

double suffix_scale(std::string suffix)
{
    for (char& letter : suffix)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    if (suffix.empty()) return 1.0;
    if (suffix == "meg") return 1e6;
    switch (suffix[0]) {
    case 't': return 1e12;
    case 'g': return 1e9;
    case 'k': return 1e3;
    case 'm': return 1e-3;
    case 'u': return 1e-6;
    case 'n': return 1e-9;
    case 'p': return 1e-12;
    case 'f': return 1e-15;
    }
    throw UsageError("unknown scale suffix '" + suffix + "'");
}

}

// SPICE scale suffixes are accepted (200p, 1meg), with nothing after them
double parse_number(const std::string& text)
{
    static const std::regex pattern(R"(([+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?)(meg|[tgkmunpf])?)",
                                    std::regex::icase);
    std::smatch match;
    if (!std::regex_match(text, match, pattern))
        throw UsageError("not a number: '" + text + "'");
    double value = std::strtod(match[1].str().c_str(), nullptr) * suffix_scale(match[4].str());
    if (!std::isfinite(value))
        throw UsageError("number out of range: '" + text + "'");
    return value;
}

long parse_integer(const std::string& text)
{
    static const std::regex pattern(R"([+-]?\d{1,9})");
    if (!std::regex_match(text, pattern))
        throw UsageError("not an integer: '" + text + "'");
    return std::strtol(text.c_str(), nullptr, 10);
}

std::string format_number(double value)
{
    if (value == 0) value = 0;  // no negative zero
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string format_figure(const std::string& name, double value)
{
    return name + " = " + format_number(value);
}
