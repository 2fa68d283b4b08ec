#include "pwl.hpp"

#include "numbers.hpp"

#include <cstdio>
#include <ostream>

std::vector<PwlPoint> pwl_points(const std::vector<int>& bits, const PwlShape& shape)
{
    if (bits.empty())
        throw UsageError("no bits to write");
    if (!(shape.ui > 0) || !(shape.edge > 0) || !(shape.edge < shape.ui))
        throw UsageError("the edge time must be positive and shorter than the UI");
    if (shape.first_bit < 0)
        throw UsageError("t0 must not be negative");

    auto level = [&](int bit) { return bit ? shape.high : shape.low; };
    int previous = shape.idle < 0 ? bits.front() : shape.idle;
    std::vector<PwlPoint> points{{0.0, level(previous)}};
    for (std::size_t index = 0; index < bits.size(); ++index) {
        if (bits[index] == previous) continue;
        double boundary = shape.first_bit + static_cast<double>(index) * shape.ui;
        double start = boundary - shape.edge / 2;
        if (!(start > points.back().time))
            throw UsageError("t0 leaves no room for the first edge, which starts at " + format_number(start) + " s");
        points.push_back({start, level(previous)});
        points.push_back({boundary + shape.edge / 2, level(bits[index])});
        previous = bits[index];
    }
    return points;
}

void write_pwl(std::ostream& output, const std::vector<PwlPoint>& points, const std::string& source_name,
               const std::string& node, double source_resistance, const std::string& comment)
{
    if (source_name.size() < 2 || (source_name[0] != 'V' && source_name[0] != 'v'))
        throw UsageError("source name must start with V, not '" + source_name + "'");
    if (node.empty())
        throw UsageError("no node given");
    bool resistor = source_resistance > 0;
    std::string source_node = resistor ? node + "_src" : node;

    output << "* " << comment << '\n';
    output << source_name << ' ' << source_node << " 0 pwl(";
    char buffer[64];
    for (std::size_t index = 0; index < points.size(); ++index) {
        if (index % 4 == 0 && index > 0) output << "\n+";
        std::snprintf(buffer, sizeof buffer, " %.12g %.12g", points[index].time, points[index].volts);
        output << (index == 0 ? buffer + 1 : buffer);
    }
    output << ")\n";
    if (resistor)
        output << 'R' << source_name.substr(1) << ' ' << source_node << ' ' << node << ' '
               << format_number(source_resistance) << '\n';
}
