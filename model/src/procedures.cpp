#include "procedures.hpp"

#include "sequence.hpp"

#include <cmath>
#include <cstdlib>

long ReadErrors::total() const
{
    long sum = 0;
    for (int line = 0; line < lane_width; ++line)
        sum += rise[static_cast<std::size_t>(line)] + fall[static_cast<std::size_t>(line)];
    return sum;
}

// The same PRBS7 burst on every DQ, as the DRAM sends it
std::vector<std::vector<int>> burst_bits(long count)
{
    return std::vector<std::vector<int>>(lane_width, prbs7(count, prbs_burst_seed));
}

// The gate opens mid-preamble at the pad and drops one burst length later, as the logic's does,
// while DQS still toggles, and the receiver holds it open past the last DQS fall. Raw word 0 is
// read at the ck4 edge nearest the middle of the 12 ns for which it stays valid.
ReadPlan plan_read(const ReadLane& lane, const ReadSet& inputs, const ReadCodes& codes, long bit_count)
{
    ReadPlan plan;
    double ui = inputs.responses.ui_s;
    double cycle = lane.cycle_s();
    double start = lane.burst_start(plan.burst_cycle) + lane.channel_delay();
    double gate_delay = inputs.fifo.gate_delay_s;
    plan.gate_open = std::lround((start + preamble_low_ui * ui / 2 - gate_delay) / cycle);
    plan.gate_close = plan.gate_open + bit_count / word_bits;

    std::size_t code = static_cast<std::size_t>(codes.dqs_delay);
    double written = start + (preamble_low_ui + word_bits - 1) * ui + inputs.receiver.fall_at(lane.tap(codes.vref_dqs))
                     + inputs.dqs_path.fall_s[code] + inputs.fifo.write_delay_s + inputs.fifo.setup_s;
    double valid = (fifo_positions - word_bits / 2) * 2 * ui;
    plan.first_read = std::lround((written + valid / 2) / cycle) - 1;
    return plan;
}

ReadErrors run_read(const ReadSet& inputs, const Assumptions& assumptions, double dram_delay_s,
                    const ReadCodes& codes, const std::vector<std::vector<int>>& bits, const ReadPlan* plan)
{
    ReadLane lane(inputs, assumptions, dram_delay_s);
    lane.set_codes(codes);
    long count = static_cast<long>(bits.front().size());
    if (count % word_bits != 0)
        throw ModelError("a read burst must hold whole words of 8 bits");
    ReadPlan timing = plan ? *plan : plan_read(lane, inputs, codes, count);
    lane.send_burst(timing.burst_cycle, bits);

    // raw read_data of each DQ as one stream, one word more than the burst for the alignment
    long words = count / word_bits + 1;
    std::vector<std::vector<int>> received(lane_width);
    long last = std::max(timing.gate_close, timing.first_read + words) + 2;
    for (long cycle = 0; cycle <= last; ++cycle) {
        ReadControls controls;
        controls.dqs_gate = cycle >= timing.gate_open && cycle < timing.gate_close;
        long word = cycle - timing.first_read;
        controls.read_word = word >= 0 ? static_cast<int>(word % 4) : 0;
        ReadData data = lane.clock(controls);
        if (word < 0 || word >= words) continue;
        for (int line = 0; line < lane_width; ++line)
            for (int bit = 0; bit < word_bits; ++bit)
                received[static_cast<std::size_t>(line)].push_back((data[static_cast<std::size_t>(line)] >> bit) & 1);
    }

    ReadErrors errors;
    errors.compared_bits = count;
    errors.lag_found = lane.sample_lag(errors.lag_ui);
    errors.rise_clocks = lane.slicer_clocks(true);
    errors.fall_clocks = lane.slicer_clocks(false);
    errors.alignment = timing.measured_alignment ? preamble_raw_bits - errors.lag_ui : timing.alignment;

    // A burst bit ahead of raw bit 0 was never sampled and counts as an error, and so does every
    // bit of a burst without a position.
    if (timing.measured_alignment && !errors.lag_found) errors.alignment = -static_cast<int>(count);
    for (int line = 0; line < lane_width; ++line)
        for (long index = 0; index < count; ++index) {
            long raw = index + errors.alignment;
            int sent = bits[static_cast<std::size_t>(line)][static_cast<std::size_t>(index)];
            bool wrong = raw < 0 || raw >= static_cast<long>(received[static_cast<std::size_t>(line)].size())
                         || received[static_cast<std::size_t>(line)][static_cast<std::size_t>(raw)] != sent;
            if (wrong) ++((raw % 2 == 0) ? errors.rise : errors.fall)[static_cast<std::size_t>(line)];
        }
    return errors;
}

int nearest_tap(const ReadLane& lane, double level)
{
    int best = 0;
    for (int code = 1; code < delay_codes; ++code)
        if (std::fabs(lane.tap(code) - level) < std::fabs(lane.tap(best) - level)) best = code;
    return best;
}

std::vector<CodeRun> passing_runs(const std::vector<long>& errors)
{
    std::vector<CodeRun> runs;
    int count = static_cast<int>(errors.size());
    for (int code = 0; code < count; ++code) {
        if (errors[static_cast<std::size_t>(code)] != 0) continue;
        if (!runs.empty() && runs.back().last == code - 1) runs.back().last = code;
        else runs.push_back(CodeRun{code, code});
    }
    return runs;
}

std::vector<CodeRun> overlap(const std::vector<CodeRun>& one, const std::vector<CodeRun>& other)
{
    std::vector<CodeRun> shared;
    for (const CodeRun& first : one)
        for (const CodeRun& second : other) {
            CodeRun both{std::max(first.first, second.first), std::min(first.last, second.last)};
            if (both.first <= both.last) shared.push_back(both);
        }
    return shared;
}

CodeRun widest(const std::vector<CodeRun>& runs)
{
    if (runs.empty())
        throw ModelError("no code passes");
    CodeRun best = runs.front();
    for (const CodeRun& run : runs)
        if (run.last - run.first > best.last - best.first) best = run;
    return best;
}
