#include "inputs.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace {

bool is_comment(const std::string& line)
{
    std::size_t first = line.find_first_not_of(" \t\r");
    return first == std::string::npos || line[first] == '#' || line[first] == '*';
}

std::string where(const std::string& origin, long line)
{
    return origin + ":" + std::to_string(line);
}

}

// READING

InputFile InputFile::read(const std::string& path, const std::string& kind)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError("cannot open '" + path + "' (" + kind + " input)");
    std::ostringstream text;
    text << input.rdbuf();
    if (input.bad())
        throw ModelError(path + ": read error");
    return parse(text.str(), path, kind);
}

InputFile InputFile::parse(const std::string& text, const std::string& origin, const std::string& kind)
{
    static const std::regex scalar_pattern(R"(\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*)");
    static const std::regex table_pattern(R"(\s*table\s+([a-z][a-z0-9_]*)\s*)");

    InputFile file;
    file.origin_ = origin;

    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) lines.push_back(line);

    // Tables are handed to the wrdata reader with blank lines in front, so that its
    // messages give the line number in this file.
    std::string table_name;
    long table_start = 0;
    std::string table_text;
    auto close_table = [&]() {
        if (table_name.empty()) return;
        std::istringstream table_stream(std::string(static_cast<std::size_t>(table_start), '\n') + table_text);
        try {
            file.tables_.emplace(table_name, WaveTable::parse(table_stream, origin));
        } catch (const MeasureError& error) {
            throw ModelError(std::string(error.what()) + " (table " + table_name + ")");
        }
        file.table_order_.push_back(table_name);
        table_name.clear();
        table_text.clear();
    };

    bool seen_kind = false;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        long number = static_cast<long>(index) + 1;
        const std::string& line = lines[index];
        std::smatch match;
        if (std::regex_match(line, match, table_pattern)) {
            if (!seen_kind)
                throw ModelError(where(origin, number) + ": a table before the 'kind = " + kind + "' line");
            close_table();
            table_name = match[1].str();
            if (file.tables_.count(table_name))
                throw ModelError(where(origin, number) + ": table '" + table_name + "' given twice");
            table_start = number;
            continue;
        }
        if (!table_name.empty()) {
            table_text += (is_comment(line) ? std::string() : line) + "\n";
            continue;
        }
        if (is_comment(line)) continue;
        if (!std::regex_match(line, match, scalar_pattern))
            throw ModelError(where(origin, number) + ": not a 'name = value' line: '" + line + "'");
        std::string name = match[1].str();
        if (!seen_kind) {
            if (name != "kind")
                throw ModelError(where(origin, number) + ": the first line must be 'kind = " + kind + "'");
            if (match[2].str() != kind)
                throw ModelError(where(origin, number) + ": a " + match[2].str() + " file, a " + kind
                                 + " file is needed");
            seen_kind = true;
        }
        if (file.scalars_.count(name))
            throw ModelError(where(origin, number) + ": '" + name + "' given twice");
        file.scalars_[name] = Scalar{match[2].str(), number};
    }
    close_table();
    if (!seen_kind)
        throw ModelError(origin + ": empty, no 'kind = " + kind + "' line");
    return file;
}

// LOOKUP

double InputFile::number(const std::string& name) const
{
    auto found = scalars_.find(name);
    if (found == scalars_.end())
        throw ModelError(origin_ + ": no '" + name + " = ...' line");
    try {
        return parse_number(found->second.text);
    } catch (const UsageError&) {
        throw ModelError(where(origin_, found->second.line) + ": '" + name + "' is not a number: '"
                         + found->second.text + "'");
    }
}

std::string InputFile::word(const std::string& name) const
{
    auto found = scalars_.find(name);
    if (found == scalars_.end())
        throw ModelError(origin_ + ": no '" + name + " = ...' line");
    return found->second.text;
}

long InputFile::integer(const std::string& name) const
{
    double value = number(name);
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw ModelError(where(origin_, scalars_.at(name).line) + ": '" + name + "' must be a whole number");
    return static_cast<long>(value);
}

bool InputFile::has_table(const std::string& name) const
{
    return tables_.count(name) != 0;
}

const WaveTable& InputFile::table(const std::string& name) const
{
    auto found = tables_.find(name);
    if (found == tables_.end())
        throw ModelError(origin_ + ": no 'table " + name + "'");
    return found->second;
}

std::vector<double> InputFile::column(const std::string& table_name, const std::string& column_name) const
{
    try {
        return table(table_name).signal(column_name).value;
    } catch (const MeasureError& error) {
        throw ModelError(std::string(error.what()) + " (table " + table_name + ")");
    }
}

void InputFile::allow_only(const std::vector<std::string>& scalars, const std::vector<std::string>& tables) const
{
    for (const auto& [name, scalar] : scalars_)
        if (name != "kind" && std::find(scalars.begin(), scalars.end(), name) == scalars.end())
            throw ModelError(where(origin_, scalar.line) + ": unknown name '" + name + "'");
    for (const std::string& name : table_order_)
        if (std::find(tables.begin(), tables.end(), name) == tables.end())
            throw ModelError(origin_ + ": unknown table '" + name + "'");
}

// CORNER

Corner file_corner(const InputFile& file)
{
    Corner corner;
    corner.vdd = file.number("vdd_v");
    corner.temp_c = file.number("temp_c");
    if (!(corner.vdd > 0.5 && corner.vdd < 2.0))
        throw ModelError(file.origin() + ": vdd_v " + format_number(corner.vdd) + " is not a supply of this process");
    return corner;
}

void check_same_corner(const Corner& first, const InputFile& file, const std::string& first_origin)
{
    Corner other = file_corner(file);
    if (std::fabs(other.vdd - first.vdd) > 1e-6 || std::fabs(other.temp_c - first.temp_c) > 0.01)
        throw ModelError("inputs from two corners: " + first_origin + " has " + format_number(first.vdd) + " V and "
                         + format_number(first.temp_c) + " C, " + file.origin() + " has "
                         + format_number(other.vdd) + " V and " + format_number(other.temp_c) + " C");
}
