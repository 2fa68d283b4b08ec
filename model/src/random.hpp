#pragma once

#include <cstdint>

// Seeded generator, the same sequence on every host and library
class Random {
public:
    Random(std::uint64_t seed, std::uint64_t stream);

    std::uint64_t next();
    double uniform();                     // [0, 1)
    double uniform(double low, double high);
    double normal();                      // zero mean, unit variance

private:
    std::uint64_t state_[4];
    bool spare_ready_ = false;
    double spare_ = 0;
};

// Streams of one seed, so that a change in how many draws one part takes moves no other
enum class Stream : std::uint64_t {
    lane_skew = 1,
    line_spread = 2,
    comparator_noise = 3,
    strobe_jitter = 4,
    slicer_noise = 5,
    dram_jitter = 6,
    clock_jitter = 7,
    level_noise = 8,
};
