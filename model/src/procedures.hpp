#pragma once

#include "read.hpp"

#include <array>
#include <vector>

// Gate and read timing taken from the model's own burst timing, for runs without the logic
struct ReadPlan {
    long burst_cycle = 2;
    long gate_open = 0;    // first cycle with dqs_gate high
    long gate_close = 0;   // first cycle with dqs_gate low again
    long first_read = 0;   // cycle whose read_data holds the burst's first word
};

// The slicer clocks come several UI after their DQS edge, so read_data holds the burst shifted
// by whole bits. The shift with the fewest errors is kept, and the bits that the last clocks
// never reach are not compared.
struct ReadErrors {
    std::array<long, lane_width> rise{};
    std::array<long, lane_width> fall{};
    long compared_bits = 0;  // per DQ
    int bit_shift = 0;

    long total() const;
};

std::vector<std::vector<int>> burst_bits(long count);
ReadPlan plan_read(const ReadLane& lane, const ReadSet& inputs, const ReadCodes& codes, long bit_count);
ReadErrors run_read(const ReadSet& inputs, const Assumptions& assumptions, double dram_delay_s,
                    const ReadCodes& codes, const std::vector<std::vector<int>>& bits, const ReadPlan* plan = nullptr);

constexpr int largest_shift = 15;
int nearest_tap(const ReadLane& lane, double level);

// Runs of codes without an error, in code order
struct CodeRun {
    int first = 0;
    int last = 0;
};
std::vector<CodeRun> passing_runs(const std::vector<long>& errors);
std::vector<CodeRun> overlap(const std::vector<CodeRun>& one, const std::vector<CodeRun>& other);
CodeRun widest(const std::vector<CodeRun>& runs);
