#pragma once

#include <iosfwd>
#include <string>
#include <vector>

enum class Direction { rising, falling, both };

struct Column {
    std::string name;
    std::vector<double> real;
    std::vector<double> imag;  // empty for a real vector

    bool is_complex() const { return !imag.empty(); }
};

// A real vector against the scale, with linear interpolation
struct Signal {
    std::string name;
    const std::vector<double>& time;
    const std::vector<double>& value;

    double at(double instant) const;
};

class WaveTable {
public:
    static WaveTable read(const std::string& path);
    static WaveTable parse(std::istream& input, const std::string& origin);

    const std::string& origin() const { return origin_; }
    const std::string& scale_name() const { return scale_name_; }
    const std::vector<double>& scale() const { return scale_; }
    const std::vector<Column>& columns() const { return columns_; }

    const Column& column(const std::string& name) const;
    const Column& complex_column(const std::string& name) const;
    Signal signal(const std::string& name) const;

private:
    std::string origin_;
    std::string scale_name_;
    std::vector<double> scale_;
    std::vector<Column> columns_;
};

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);
std::vector<double> crossings(const std::vector<double>& x, const std::vector<double>& y,
                              double level, Direction direction);
Direction parse_direction(const std::string& text);
