#pragma once

#include <stdexcept>
#include <string>

// Bad data or an undecidable result (exit 1)
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Bad command line (exit 2)
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

double parse_number(const std::string& text);
long parse_integer(const std::string& text);
std::string format_number(double value);
std::string format_figure(const std::string& name, double value);
