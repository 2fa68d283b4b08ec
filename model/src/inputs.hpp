#pragma once

#include "wave.hpp"

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

// Bad or missing input, or a result that cannot be decided (exit 1)
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// One input file: "name = value" lines and named column tables
class InputFile {
public:
    static InputFile read(const std::string& path, const std::string& kind);
    static InputFile parse(const std::string& text, const std::string& origin, const std::string& kind);

    const std::string& origin() const { return origin_; }
    double number(const std::string& name) const;
    std::string word(const std::string& name) const;
    long integer(const std::string& name) const;
    bool has_table(const std::string& name) const;
    const WaveTable& table(const std::string& name) const;
    std::vector<std::string> table_names() const { return table_order_; }
    std::vector<double> column(const std::string& table_name, const std::string& column_name) const;

    // Every scalar and table must be named here, so a misspelt line is refused.
    void allow_only(const std::vector<std::string>& scalars, const std::vector<std::string>& tables) const;

private:
    struct Scalar {
        std::string text;
        long line = 0;
    };

    std::string origin_;
    std::map<std::string, Scalar> scalars_;
    std::map<std::string, WaveTable> tables_;
    std::vector<std::string> table_order_;
};

// Supply and temperature that every file of one set must share
struct Corner {
    double vdd = 0;
    double temp_c = 0;
};

Corner file_corner(const InputFile& file);
void check_same_corner(const Corner& first, const InputFile& file, const std::string& first_origin);
