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

// PRBS7 on every DQ, each line starting 16 bits further into the stream
std::vector<std::vector<int>> burst_bits(long count)
{
    std::vector<int> stream = prbs7(count + 16 * lane_width);
    std::vector<std::vector<int>> bits;
    for (int line = 0; line < lane_width; ++line)
        bits.emplace_back(stream.begin() + 16 * line, stream.begin() + 16 * line + count);
    return bits;
}

// The gate opens and closes mid-preamble and mid-postamble at the pad. Each word is read at
// the ck4 edge nearest the middle of the 12 ns for which it stays valid.
ReadPlan plan_read(const ReadLane& lane, const ReadSet& inputs, const ReadCodes& codes, long bit_count)
{
    ReadPlan plan;
    double ui = inputs.responses.ui_s;
    double cycle = lane.cycle_s();
    double start = lane.burst_start(plan.burst_cycle) + lane.channel_delay();
    double gate_delay = inputs.fifo.gate_delay_s;
    double preamble = 2 * preamble_cycles * ui;
    double first_bit = start + preamble;
    plan.gate_open = std::lround((start + preamble / 2 - gate_delay) / cycle);
    plan.gate_close = std::lround((first_bit + static_cast<double>(bit_count) * ui + preamble / 2 - gate_delay) / cycle);

    std::size_t code = static_cast<std::size_t>(codes.dqs_delay);
    double written = first_bit + (word_bits - 1) * ui + inputs.receiver.fall_s + inputs.dqs_path.fall_s[code]
                     + inputs.fifo.write_delay_s + inputs.fifo.setup_s;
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
    if (count % word_bits != 0 || count <= 2 * largest_shift)
        throw ModelError("a read burst must hold whole words of 8 bits, and more than 30 bits");
    ReadPlan timing = plan ? *plan : plan_read(lane, inputs, codes, count);
    lane.send_burst(timing.burst_cycle, bits);

    // read_data of each DQ as one stream, word by word
    long words = count / word_bits;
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

    ReadErrors best;
    long fewest = -1;
    long compared = count - largest_shift;
    for (int shift = 0; shift <= largest_shift; ++shift) {
        ReadErrors errors;
        errors.bit_shift = shift;
        errors.compared_bits = compared;
        for (int line = 0; line < lane_width; ++line)
            for (long index = 0; index < compared; ++index) {
                std::size_t position = static_cast<std::size_t>(index);
                int sent = bits[static_cast<std::size_t>(line)][position + static_cast<std::size_t>(shift)];
                if (received[static_cast<std::size_t>(line)][position] != sent)
                    ++(index % 2 == 0 ? errors.rise : errors.fall)[static_cast<std::size_t>(line)];
            }
        if (fewest < 0 || errors.total() < fewest) {
            fewest = errors.total();
            best = errors;
        }
    }
    return best;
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
