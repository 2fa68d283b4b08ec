#pragma once

#include <iosfwd>
#include <string>
#include <vector>

struct PwlPoint {
    double time;
    double volts;
};

struct PwlShape {
    double ui = 0;
    double first_bit = 0;  // start of bit 0
    double edge = 0;       // 0-100% ramp, centred on the bit boundary
    double low = 0;
    double high = 0;
    int idle = -1;         // level before bit 0, -1 for the level of bit 0
};

std::vector<PwlPoint> pwl_points(const std::vector<int>& bits, const PwlShape& shape);
void write_pwl(std::ostream& output, const std::vector<PwlPoint>& points, const std::string& source_name,
               const std::string& node, double source_resistance, const std::string& comment);
