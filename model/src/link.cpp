#include "link.hpp"

#include "Vsucal_top.h"
#include "Vsucal_top___024root.h"
#include "verilated.h"
#include "procedures.hpp"
#include "sequence.hpp"

#include <ostream>

namespace {

constexpr std::uint8_t train_pattern = 0x8D;  // word i of a training burst is all ones where bit i is set
constexpr int train_words = 8;
constexpr int decision_delay = 2;  // serial cycles from the test byte to the latched decision: tree, strobe, latch

// centring states, in the order of sucal_centring
enum CentreState {
    centre_idle, centre_gate, centre_latency, centre_delay_coarse, centre_delay_low, centre_delay_high,
    centre_delay_result, centre_vref_coarse, centre_vref_low, centre_vref_high, centre_vref_result,
    centre_loop, centre_loop_step, centre_check, centre_finish, centre_level, centre_alignment
};

enum SequencePhase { phase_idle, phase_calibrate, phase_centre, phase_track, phase_retrack, phase_check };

int field(std::uint64_t word, int width, int index)
{
    return static_cast<int>((word >> (width * index)) & ((1u << width) - 1));
}

}

std::vector<int> prbs_burst()
{
    return prbs7(prbs_burst_words * word_bits, prbs_burst_seed);
}

Link::Link(const PlateauModel& plateau, const ReadSet* read, const Assumptions& assumptions, double dram_delay_s)
    : context_(new VerilatedContext), plateau_(plateau), prbs_burst_(prbs_burst())
{
    top_.reset(new Vsucal_top(context_.get(), "sucal_top"));
    if (read) lane_.reset(new ReadLane(*read, assumptions, dram_delay_s));
    for (int line = 0; line < lane_width; ++line) decision_due_[static_cast<std::size_t>(line)] = -1;
    top_->clk = 0;
    top_->clk_serial = 0;
    top_->reset_n = 0;
    top_->reg_address = 0;
    top_->reg_write_data = 0;
    top_->reg_write = 0;
    top_->cal_decision = 0;
    top_->cal_valid = 0;
    top_->read_data = 0;
    top_->dqs_level = 0;
    top_->eval();
}

Link::~Link()
{
    top_->final();
}

void Link::reset()
{
    first_scan_ = FirstScan();
    top_->reset_n = 0;
    core_cycles(4);
    top_->reset_n = 1;
    core_cycles(2);
}

void Link::core_cycles(long count)
{
    for (long index = 0; index < 2 * count; ++index) serial_cycle();
}

void Link::write_register(int address, int data)
{
    top_->reg_address = static_cast<std::uint8_t>(address);
    top_->reg_write_data = static_cast<std::uint16_t>(data);
    top_->reg_write = 1;
    core_cycles(1);
    top_->reg_write = 0;
    core_cycles(1);
}

int Link::read_register(int address)
{
    top_->reg_address = static_cast<std::uint8_t>(address);
    core_cycles(2);
    return top_->reg_read_data;
}

long Link::run(int command, long limit)
{
    write_register(address::control, command);
    long cycles = 1;
    while (top_->busy && cycles < limit) {
        core_cycles(1);
        ++cycles;
    }
    return top_->busy ? -1 : cycles;
}

bool Link::trained() const { return top_->trained; }
bool Link::busy() const { return top_->busy; }
bool Link::dq_emphasis() const { return top_->dq_emphasis; }
int Link::phase() const { return top_->rootp->sucal_top__DOT__sequencer__DOT__phase; }

const ReadLane& Link::lane() const
{
    if (!lane_)
        throw ModelError("this run has no read inputs");
    return *lane_;
}

// ONE 4 NS CYCLE
// The ck4 edge that opens serial cycle n is a core edge when n is even, and the ReadLane counts
// the same cycles.
void Link::serial_cycle()
{
    bool core_edge = serial_cycle_ % 2 == 0;

    // DRAM sees read_request at this core edge
    bool requested = core_edge && top_->read_request;
    bool pattern = top_->read_pattern;
    if (requested) {
        if (!lane_)
            throw ModelError("the logic asked for a read burst in a run without read inputs");
        std::vector<std::vector<int>> bits(lane_width);
        for (std::vector<int>& sequence : bits) {
            if (pattern) sequence = prbs_burst_;
            else
                for (int bit = 0; bit < train_words * word_bits; ++bit)
                    sequence.push_back((train_pattern >> (bit / word_bits)) & 1);
        }
        lane_->send_burst(serial_cycle_, bits);
        ++bursts_;
    }

    top_->clk_serial = 1;
    top_->clk = core_edge ? 1 : 0;
    top_->eval();

    // The read_data flip-flops change just after the edge that captured them, so the logic
    // takes the new word at the next edge.
    std::uint64_t packed = 0;
    for (int line = 0; line < lane_width; ++line)
        packed |= static_cast<std::uint64_t>(read_data_[static_cast<std::size_t>(line)]) << (word_bits * line);
    top_->read_data = packed;
    if (lane_) top_->dqs_level = lane_->dqs_level();

    watch_calibration();

    ReadControls controls;
    controls.dqs_gate = top_->dqs_gate;
    controls.fifo_reset = top_->fifo_reset;
    controls.read_word = top_->read_word;
    if (lane_) {
        ReadCodes codes;
        for (int line = 0; line < lane_width; ++line) {
            codes.vref_rise[static_cast<std::size_t>(line)] = field(top_->vref_rise, 6, line);
            codes.vref_fall[static_cast<std::size_t>(line)] = field(top_->vref_fall, 6, line);
        }
        codes.vref_dqs = top_->vref_dqs;
        codes.dqs_delay = top_->dqs_delay;
        lane_->set_codes(codes);
        read_data_ = lane_->clock(controls);
    }
    if (recording_)
        slots_.push_back(SerialSlot{serial_cycle_, requested, pattern, controls.dqs_gate, controls.fifo_reset,
                                    controls.read_word, read_data_});
    if (trace_)
        *trace_ << serial_cycle_ << ' ' << int(top_->read_request) << ' ' << int(controls.dqs_gate) << ' '
                << int(controls.fifo_reset) << ' ' << controls.read_word << ' ' << int(top_->dqs_delay) << ' '
                << int(top_->vref_dqs) << ' ' << int(top_->dqs_level) << ' ' << int(top_->dq_emphasis) << ' '
                << std::hex << int(read_data_[0]) << std::dec << '\n';

    if (core_edge) {
        count_phase();
        ++core_cycle_;
    }

    // falling serial clock: comparator outputs change here, half a cycle from any sampling edge
    for (int line = 0; line < lane_width; ++line) {
        std::size_t index = static_cast<std::size_t>(line);
        std::uint32_t bit = 1u << line;
        bool armed = (top_->cal_arm & bit) != 0;
        if (!armed) {
            top_->cal_valid &= static_cast<std::uint8_t>(~bit);
            top_->cal_decision &= static_cast<std::uint8_t>(~bit);
            decision_due_[index] = -1;
        } else if (decision_due_[index] == serial_cycle_) {
            if (decision_[index]) top_->cal_decision |= static_cast<std::uint8_t>(bit);
            else top_->cal_decision &= static_cast<std::uint8_t>(~bit);
            top_->cal_valid |= static_cast<std::uint8_t>(bit);
            decision_due_[index] = -1;
        }
    }
    top_->clk_serial = 0;
    top_->eval();
    ++serial_cycle_;
}

// A test edge is the serial byte changing from the hold level to the test byte while armed.
void Link::watch_calibration()
{
    for (int line = 0; line < lane_width; ++line) {
        std::size_t index = static_cast<std::size_t>(line);
        std::uint8_t byte = static_cast<std::uint8_t>(field(top_->wr_data, 8, line));
        bool armed = (top_->cal_arm >> line) & 1;
        bool rising = (top_->cal_edge >> line) & 1;
        std::uint8_t test = rising ? 0xFE : 0x01;
        if (armed && byte != previous_byte_[index] && byte == test) {
            PlateauTrial trial;
            trial.line = line;
            trial.side = rising ? Side::pullup : Side::pulldown;
            trial.code = field(rising ? top_->pu_code : top_->pd_code, 4, line);
            trial.half = ((rising ? top_->pu_half : top_->pd_half) >> line) & 1;
            trial.swap = (top_->cal_swap >> line) & 1;
            trial.early = (top_->cal_early >> line) & 1;
            if (((rising ? top_->pd_half : top_->pu_half) >> line) & 1 || field(top_->dq_mode, 2, line) != 1 || !((top_->cal_enable >> line) & 1))
                ++wrong_settings_;
            ++comparisons_;

            // The driver table has no de-emphasis taps, which would hold the line off the rail, so
            // the comparison is refused and no decision comes back.
            if (top_->dq_emphasis) {
                ++emphasis_comparisons_;
                decision_due_[index] = -1;
            } else {
                // A line the model cannot solve gives no decision, so the logic's time-out ends that
                // calibration with a failure status.
                PlateauResult result = plateau_.decide(trial);
                decision_[index] = result.decision;
                decision_due_[index] = result.solved ? serial_cycle_ + decision_delay : -1;
                if (!result.solved) ++unsolved_comparisons_;
            }
        }
        previous_byte_[index] = byte;
    }
}

void Link::count_phase()
{
    int phase = top_->rootp->sucal_top__DOT__sequencer__DOT__phase;
    int state = top_->rootp->sucal_top__DOT__centring__DOT__state;
    // The slice's codes leave the logic through registers, so they are taken at the scan's first
    // read request, after the settling cycles.
    if (!first_scan_.seen && phase == phase_centre && state == centre_delay_coarse && top_->read_request) {
        first_scan_.seen = true;
        first_scan_.vref_dqs = top_->vref_dqs;
        for (int line = 0; line < lane_width; ++line)
            first_scan_.vref[static_cast<std::size_t>(line)] = field(top_->vref_rise, 6, line)
                                                               | field(top_->vref_fall, 6, line) << 8;
        first_scan_.gate = top_->rootp->sucal_top__DOT__centring__DOT__gate
                           | top_->rootp->sucal_top__DOT__centring__DOT__latency << 8
                           | top_->rootp->sucal_top__DOT__centring__DOT__alignment << 12;
    }
    if (phase == phase_calibrate) {
        int enabled = top_->cal_enable;
        for (int line = 0; line < lane_width; ++line)
            if ((enabled >> line) & 1) {
                ++phases_.calibration[static_cast<std::size_t>(line)];
                return;
            }
        ++phases_.other;
    } else if (phase == phase_track) {
        ++phases_.tracking;
    } else if (phase == phase_centre || phase == phase_retrack || phase == phase_check) {
        switch (state) {
        case centre_gate: ++phases_.gate; break;
        case centre_latency: ++phases_.latency; break;
        case centre_delay_coarse: case centre_delay_low: case centre_delay_high: case centre_delay_result:
            ++phases_.delay; break;
        case centre_vref_coarse: case centre_vref_low: case centre_vref_high: case centre_vref_result:
            ++phases_.vref; break;
        case centre_loop: case centre_loop_step: ++phases_.duty; break;
        case centre_check: case centre_finish: ++phases_.check; break;
        case centre_level: ++phases_.level; break;
        case centre_alignment: ++phases_.alignment; break;
        default: ++phases_.other; break;
        }
    } else if (phase != phase_idle) {
        ++phases_.other;
    }
}

// REGISTERS
TrainedCodes Link::codes()
{
    TrainedCodes codes;
    for (int line = 0; line < lane_width; ++line) {
        std::size_t index = static_cast<std::size_t>(line);
        int base = address::lines + 8 * line;
        codes.pullup_reg[index] = read_register(base + address::pullup);
        codes.pulldown_reg[index] = read_register(base + address::pulldown);
        int status = read_register(base + address::cal_status);
        codes.pullup_status[index] = status & 0x1F;
        codes.pulldown_status[index] = (status >> 8) & 0x1F;
        codes.vref[index] = read_register(base + address::vref);
        codes.rise_edges[index] = read_register(base + address::rise_edges);
        codes.fall_edges[index] = read_register(base + address::fall_edges);
        codes.term_pullup[index] = 2 * field(top_->term_pu_code, 4, line) + ((top_->term_pu_half >> line) & 1);
        codes.term_pulldown[index] = 2 * field(top_->term_pd_code, 4, line) + ((top_->term_pd_half >> line) & 1);
    }
    codes.gate = read_register(address::gate);
    codes.idle = read_register(address::idle);
    codes.dqs_delay = read_register(address::delay);
    codes.vref_dqs = read_register(address::vref_dqs);
    codes.delay_edges = read_register(address::delay_edges);
    return codes;
}

void Link::restore(const TrainedCodes& codes)
{
    for (int line = 0; line < lane_width; ++line) {
        std::size_t index = static_cast<std::size_t>(line);
        int base = address::lines + 8 * line;
        write_register(base + address::pullup, codes.pullup_reg[index]);
        write_register(base + address::pulldown, codes.pulldown_reg[index]);
        write_register(base + address::vref, codes.vref[index]);
        write_register(base + address::rise_edges, codes.rise_edges[index]);
        write_register(base + address::fall_edges, codes.fall_edges[index]);
    }
    write_register(address::gate, codes.gate);
    write_register(address::delay, codes.dqs_delay);
    write_register(address::vref_dqs, codes.vref_dqs);
    write_register(address::delay_edges, codes.delay_edges);
}

// SEQUENCES

ReadCheck read_check(Link& link)
{
    ReadCheck check;
    link.write_register(address::control, command_clear);
    check.finished = link.run(command_check, wakeup_limit) >= 0;
    for (int line = 0; line < lane_width; ++line) {
        check.errors += link.read_register(address::lines + 8 * line + address::errors_rise);
        check.errors += link.read_register(address::lines + 8 * line + address::errors_fall);
    }
    return check;
}

namespace {

long start_sequence(Link& link, int emphasis)
{
    link.reset();
    long released = link.cycle() - 2;  // reset() runs two cycles after the release
    link.write_register(address::mode, emphasis);
    link.clear_phases();
    return released;
}

}

Wakeup wake_up(Link& link, int emphasis)
{
    Wakeup result;
    long released = start_sequence(link, emphasis);
    long refused = link.emphasis_comparisons();
    long cycles = link.run(command_wakeup, wakeup_limit);
    result.cycles = cycles < 0 ? wakeup_limit : link.cycle() - released;
    result.trained = cycles >= 0 && link.trained();
    result.cal_emphasis = link.emphasis_comparisons() > refused;
    result.status = link.read_register(address::status);
    result.phases = link.phases();
    return result;
}

// Calibration has ended when the sequencer leaves its calibration phase, for centring or idle.
Wakeup calibrate(Link& link, int emphasis)
{
    Wakeup result;
    long released = start_sequence(link, emphasis);
    long refused = link.emphasis_comparisons();
    link.write_register(address::control, command_wakeup);
    long cycles = 1;
    while (link.phase() == phase_calibrate && cycles < wakeup_limit) {
        link.core_cycles(1);
        ++cycles;
    }
    if (link.phase() == phase_calibrate)
        throw ModelError("calibration had not ended after " + std::to_string(wakeup_limit) + " core cycles");
    result.cycles = link.cycle() - released;
    result.trained = link.phase() == phase_centre;
    result.cal_emphasis = link.emphasis_comparisons() > refused;
    result.status = link.read_register(address::status);
    result.phases = link.phases();
    return result;
}

// The logic reads raw word i of a burst in the slot gate + latency + i with read_word i mod 4, the
// slot counted from the one that opens dqs_gate, and takes burst bit k from raw bit k + alignment.
// read_data holds that word from the slot's closing edge. The recorded raw words are checked
// against the burst in that position.
ReadTiming read_timing(const Link& link, double dram_delay_s, int gate_register)
{
    const std::vector<SerialSlot>& slots = link.slots();
    double cycle_s = link.lane().cycle_s();
    int latency = (gate_register >> 8) & 0x7;
    int alignment = (gate_register >> 12) & 0x7;
    std::size_t request = 0;
    while (request < slots.size() && !(slots[request].request && slots[request].prbs)) ++request;
    if (request == slots.size())
        throw ModelError("no PRBS burst was requested while the read timing was recorded");
    // A gate or a FIFO release launched before the request edge is found by walking back.
    std::size_t open = request;
    while (open < slots.size() && !slots[open].gate) ++open;
    if (open == request)
        while (open > 0 && slots[open - 1].gate) --open;
    std::size_t close = open;
    while (close < slots.size() && slots[close].gate) ++close;
    std::size_t first = open + static_cast<std::size_t>(latency);
    if (close >= slots.size() || first + raw_read_words > slots.size())
        throw ModelError("the recorded burst has no complete gate window and read");
    std::size_t release = open;
    while (release > 0 && !slots[release].fifo_reset && !slots[release - 1].fifo_reset) --release;
    if (slots[first].read_word != 0)
        throw ModelError("read_word is " + std::to_string(slots[first].read_word) + " in the slot of the first word, not 0");
    for (int word = 0; word < raw_read_words; ++word)
        if (slots[first + static_cast<std::size_t>(word)].read_word != word % 4)
            throw ModelError("read_word does not step through the FIFO words after the first word");

    auto since = [&](std::size_t index, long extra) {
        return static_cast<double>(slots[index].cycle + extra - slots[request].cycle) * cycle_s;
    };
    ReadTiming timing;
    timing.dram_preamble_s = dram_delay_s;
    timing.gate_open_s = since(open, 0);
    timing.gate_close_s = since(close, 0);
    timing.fifo_released = !slots[open].fifo_reset;
    timing.fifo_release_s = since(release, 0);
    timing.read_first_s = since(first, 1);
    timing.read_word_first = slots[first].read_word;
    timing.read_words = raw_read_words;
    timing.alignment = alignment;

    std::vector<int> burst = prbs_burst();
    for (std::size_t bit = 0; bit < burst.size(); ++bit) {
        std::size_t raw = bit + static_cast<std::size_t>(alignment);
        const ReadData& word = slots[first + raw / word_bits].read_data;
        for (int line = 0; line < lane_width; ++line)
            if (((word[static_cast<std::size_t>(line)] >> (raw % word_bits)) & 1) != burst[bit]) ++timing.position_errors;
    }
    return timing;
}
