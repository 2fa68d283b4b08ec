#pragma once

#include "read.hpp"

#include <array>
#include <vector>

// Gate and read timing taken from the model's own burst timing, for runs without the logic
struct ReadPlan {
    long burst_cycle = 2;
    long gate_open = 0;    // first cycle with dqs_gate high
    long gate_close = 0;   // first cycle with dqs_gate low again
    long first_read = 0;   // cycle whose read_data holds raw word 0 (FIFO positions 0 to 3)
    int alignment = 0;     // raw bit of burst bit 0
    bool measured_alignment = true;  // alignment from the run's own sample lag
};

// The FIFO counts the preamble's two rising DQS edges, so raw bit j was sampled by the DQS edge
// sent 24 + j UI after the preamble began. A sample point N UI behind its own edge puts burst
// bit k at raw bit k + 4 - N. Every burst bit is compared in that position.
struct ReadErrors {
    std::array<long, lane_width> rise{};
    std::array<long, lane_width> fall{};
    long compared_bits = 0;  // per DQ
    int alignment = 0;
    int lag_ui = 0;
    bool lag_found = false;
    long rise_clocks = 0;  // slicer clocks of the whole run
    long fall_clocks = 0;

    long total() const;
};

constexpr int prbs_burst_seed = 0x40;  // every read burst, on every line
constexpr int preamble_raw_bits = preamble_ui - preamble_low_ui;  // raw bits ahead of burst bit 0 at no lag

std::vector<std::vector<int>> burst_bits(long count);
ReadPlan plan_read(const ReadLane& lane, const ReadSet& inputs, const ReadCodes& codes, long bit_count);
ReadErrors run_read(const ReadSet& inputs, const Assumptions& assumptions, double dram_delay_s,
                    const ReadCodes& codes, const std::vector<std::vector<int>>& bits, const ReadPlan* plan = nullptr);

int nearest_tap(const ReadLane& lane, double level);

// Runs of codes without an error, in code order
struct CodeRun {
    int first = 0;
    int last = 0;
};
std::vector<CodeRun> passing_runs(const std::vector<long>& errors);
std::vector<CodeRun> overlap(const std::vector<CodeRun>& one, const std::vector<CodeRun>& other);
CodeRun widest(const std::vector<CodeRun>& runs);
