#pragma once

#include <string>
#include <vector>

constexpr int prbs7_period = 127;
constexpr int prbs7_seed = 0x7F;

struct Alignment {
    long errors = 0;
    long bits = 0;
    long sample_offset = 0;  // first compared sample
    long expect_offset = 0;  // expected bit compared with it
};

std::vector<int> prbs7(long count, int seed = prbs7_seed);
int parse_seed(const std::string& text);
std::vector<int> bit_source(const std::string& text, int seed);
std::vector<int> expected_sequence(const std::string& text, int seed);
std::vector<int> select_bits(const std::vector<int>& source, long stride, long offset, long count);
Alignment align(const std::vector<int>& sampled, const std::vector<int>& expected, long count);
std::vector<int> sent_sequence(const std::string& text, int seed, long count);
Alignment compare_in_position(const std::vector<int>& sampled, const std::vector<int>& sent, long offset, long count);
std::string bit_string(const std::vector<int>& bits);
