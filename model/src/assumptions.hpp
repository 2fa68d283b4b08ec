#pragma once

#include <array>
#include <cstdint>
#include <iosfwd>

constexpr int lane_width = 8;  // DQ lines of the byte lane

struct Assumptions {
    double clock_jitter_s = 3e-12;     // rms, on every clock and data edge
    double slicer_noise_v = 2e-3;      // rms, at each slicer and at the DRAM receiver
    double comparator_noise_v = 1e-3;  // rms
    double level_noise_v = 2e-3;       // rms, at the DQS receiver's static comparison (dqs_level)
    double lane_skew_s = 10e-12;       // uniform within plus or minus, each DQ against DQS
    double line_spread = 0.02;         // uniform within plus or minus, impedance of each DQ line
    std::uint64_t seed = 1;
};

// Fixed per-DQ draws of one seed
struct LaneDraws {
    std::array<double, lane_width> skew_s{};
    std::array<double, lane_width> line_scale{};
};

LaneDraws draw_lane(const Assumptions& assumptions);
void print_assumptions(std::ostream& output, const Assumptions& assumptions);
void print_draws(std::ostream& output, const LaneDraws& draws);
