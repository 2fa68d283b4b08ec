#include "wave.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <istream>

namespace {

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> words;
    std::size_t position = 0;
    while (position < line.size()) {
        while (position < line.size() && std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        std::size_t start = position;
        while (position < line.size() && !std::isspace(static_cast<unsigned char>(line[position])))
            ++position;
        if (position > start) words.push_back(line.substr(start, position - start));
    }
    return words;
}

bool looks_numeric(const std::string& word)
{
    char first = word[0];
    return std::isdigit(static_cast<unsigned char>(first)) || first == '-' || first == '+' || first == '.';
}

// strtod alone would take nan, inf and hex floats
double parse_field(const std::string& word, const std::string& where)
{
    if (!looks_numeric(word) || word.find_first_of("xX") != std::string::npos)
        throw MeasureError(where + ": not a number: '" + word + "'");
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end != word.c_str() + word.size() || !std::isfinite(value))
        throw MeasureError(where + ": not a number: '" + word + "'");
    return value;
}

}

// READING

WaveTable WaveTable::read(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open '" + path + "'");
    return parse(input, path);
}

WaveTable WaveTable::parse(std::istream& input, const std::string& origin)
{
    WaveTable table;
    table.origin_ = origin;

    // header
    std::string line;
    long line_number = 0;
    std::vector<std::string> header;
    while (header.empty() && std::getline(input, line)) {
        ++line_number;
        header = split(line);
    }
    if (header.empty())
        throw MeasureError(origin + ": empty file");
    if (looks_numeric(header[0]))
        throw MeasureError(origin + ": no header of vector names (wrdata needs wr_vecnames set)");
    if (header.size() < 2)
        throw MeasureError(origin + ": no vectors besides the scale");
    table.scale_name_ = lower(header[0]);

    // A complex vector is written as two adjacent columns of the same name.
    struct Field { std::size_t column; bool imaginary; };
    std::vector<Field> fields;
    for (std::size_t index = 1; index < header.size();) {
        std::string name = lower(header[index]);
        if (name == table.scale_name_)
            throw MeasureError(origin + ": scale '" + name + "' repeated (wrdata needs wr_singlescale set)");
        for (const Column& column : table.columns_)
            if (column.name == name)
                throw MeasureError(origin + ": vector '" + name + "' appears twice");
        bool pair = index + 1 < header.size() && lower(header[index + 1]) == name;
        table.columns_.push_back(Column{name, {}, {}});
        fields.push_back(Field{table.columns_.size() - 1, false});
        if (pair) fields.push_back(Field{table.columns_.size() - 1, true});
        index += pair ? 2 : 1;
    }

    // rows
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> words = split(line);
        if (words.empty()) continue;
        std::string where = origin + ":" + std::to_string(line_number);
        if (words.size() != header.size())
            throw MeasureError(where + ": " + std::to_string(words.size()) + " fields, header has "
                               + std::to_string(header.size()));
        double scale = parse_field(words[0], where);
        if (!table.scale_.empty() && scale <= table.scale_.back())
            throw MeasureError(where + ": " + table.scale_name_ + " does not increase ("
                               + format_number(table.scale_.back()) + " then " + format_number(scale) + ")");
        table.scale_.push_back(scale);
        for (std::size_t index = 0; index < fields.size(); ++index) {
            double value = parse_field(words[index + 1], where);
            Column& column = table.columns_[fields[index].column];
            (fields[index].imaginary ? column.imag : column.real).push_back(value);
        }
    }
    if (input.bad())
        throw MeasureError(origin + ": read error");
    if (table.scale_.size() < 2)
        throw MeasureError(origin + ": fewer than two rows of data");
    return table;
}

// LOOKUP

const Column& WaveTable::column(const std::string& name) const
{
    std::string key = lower(name);
    for (const Column& column : columns_)
        if (column.name == key) return column;
    for (const Column& column : columns_)
        if (column.name == "v(" + key + ")") return column;

    std::string available;
    for (const Column& column : columns_)
        available += (available.empty() ? "" : ", ") + column.name;
    throw MeasureError(origin_ + ": no vector '" + name + "' (has " + available + ")");
}

const Column& WaveTable::complex_column(const std::string& name) const
{
    const Column& found = column(name);
    if (!found.is_complex())
        throw MeasureError(origin_ + ": vector '" + found.name + "' is real, an ac result is needed");
    return found;
}

Signal WaveTable::signal(const std::string& name) const
{
    const Column& found = column(name);
    if (found.is_complex())
        throw MeasureError(origin_ + ": vector '" + found.name + "' is complex, a real waveform is needed");
    return Signal{found.name, scale_, found.real};
}

double Signal::at(double instant) const
{
    return interpolate(time, value, instant);
}

// INTERPOLATION AND CROSSINGS

// Points a rounding error beyond either end are taken as the end point.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    double tolerance = 1e-9 * (x.back() - x.front());
    if (!(at >= x.front() - tolerance && at <= x.back() + tolerance))
        throw MeasureError(format_number(at) + " lies outside the data (" + format_number(x.front())
                           + " to " + format_number(x.back()) + ")");
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();

    std::size_t upper = static_cast<std::size_t>(std::upper_bound(x.begin(), x.end(), at) - x.begin());
    std::size_t lower = upper - 1;
    double fraction = (at - x[lower]) / (x[upper] - x[lower]);
    return y[lower] + fraction * (y[upper] - y[lower]);
}

std::vector<double> crossings(const std::vector<double>& x, const std::vector<double>& y,
                              double level, Direction direction)
{
    std::vector<double> found;
    for (std::size_t index = 1; index < x.size(); ++index) {
        double before = y[index - 1] - level;
        double after = y[index] - level;
        bool rising = before < 0 && after >= 0;
        bool falling = before > 0 && after <= 0;
        if ((rising && direction != Direction::falling) || (falling && direction != Direction::rising))
            found.push_back(x[index - 1] + (x[index] - x[index - 1]) * before / (before - after));
    }
    return found;
}

Direction parse_direction(const std::string& text)
{
    if (text == "rise") return Direction::rising;
    if (text == "fall") return Direction::falling;
    if (text == "both") return Direction::both;
    throw UsageError("edges must be rise, fall or both, not '" + text + "'");
}
