#pragma once

#include "calibration.hpp"
#include "read.hpp"

#include <array>
#include <iosfwd>
#include <cstdint>
#include <memory>
#include <string>
#include <vector>

class Vsucal_top;
class VerilatedContext;

constexpr double core_cycle_s = 8e-9;  // 125 MHz
constexpr int prbs_burst_words = 16;   // PRBS words the DRAM sends in a burst, as the logic asks
constexpr int raw_read_words = prbs_burst_words + 1;  // raw words that hold a burst at any alignment
constexpr long wakeup_limit = 25000;   // core cycles simulated for a sequence (200 us)
constexpr int command_wakeup = 0x01, command_retrain = 0x02, command_check = 0x04, command_clear = 0x08;

// Register addresses of the logic
namespace address {
constexpr int control = 0x00, status = 0x01, elapsed = 0x02, idle = 0x03, gate = 0x04, delay = 0x05;
constexpr int vref_dqs = 0x06, delay_edges = 0x07, centring = 0x08, mode = 0x09, lines = 0x10;
constexpr int pullup = 0, pulldown = 1, cal_status = 2, vref = 3, rise_edges = 4, fall_edges = 5;
constexpr int errors_rise = 6, errors_fall = 7;
}

// Core cycles spent in each part of a sequence
struct PhaseCycles {
    std::array<long, lane_width> calibration{};
    long level = 0;      // idle level of the DQS pad
    long gate = 0;
    long latency = 0;
    long delay = 0;
    long vref = 0;
    long alignment = 0;  // read bit alignment
    long duty = 0;       // vref_dqs loop that brings the rise and fall eye centres together
    long check = 0;
    long tracking = 0;   // tracking step of a retraining
    long other = 0;
};

// Registers that hold the trained state, as read back over the register port
struct TrainedCodes {
    std::array<int, lane_width> pullup_reg{};      // c0 3:0, c1 7:4, m 12:8
    std::array<int, lane_width> pulldown_reg{};
    std::array<int, lane_width> pullup_status{};
    std::array<int, lane_width> pulldown_status{};
    std::array<int, lane_width> term_pullup{};     // legs and half bit from the ports
    std::array<int, lane_width> term_pulldown{};
    std::array<int, lane_width> vref{};            // rise 5:0, fall 13:8
    std::array<int, lane_width> rise_edges{};
    std::array<int, lane_width> fall_edges{};
    int gate = 0;                                  // slot 4:0, latency 10:8, alignment 14:12
    int idle = 0;
    int dqs_delay = 0;
    int vref_dqs = 0;
    int delay_edges = 0;
};

// What the centring holds when its first DQS delay scan of a sequence begins
struct FirstScan {
    bool seen = false;
    int vref_dqs = 0;
    std::array<int, lane_width> vref{};            // rise 5:0, fall 13:8, as the VREF register
    int gate = 0;                                  // as the GATE register
};

// Logic outputs of one serial cycle, kept while recording
struct SerialSlot {
    long cycle = 0;
    bool request = false;  // the DRAM takes read_request at this cycle's opening edge
    bool prbs = false;
    bool gate = false;
    bool fifo_reset = false;
    int read_word = 0;
    ReadData read_data{};  // raw words captured at the slot's closing edge
};

// The Verilated logic of the byte lane with its loops closed around the model: plateau decisions
// per line for calibration and the read lane for bursts and dqs_level. Without a read set only
// calibration can run, and a read request is refused.
class Link {
public:
    Link(const PlateauModel& plateau, const ReadSet* read, const Assumptions& assumptions, double dram_delay_s);
    ~Link();
    Link(const Link&) = delete;
    Link& operator=(const Link&) = delete;

    // Holds reset_n low for four core cycles and releases it.
    void reset();
    void core_cycles(long count);
    void write_register(int address, int data);
    int read_register(int address);

    // Writes CONTROL and runs until busy falls, at most limit cycles. Returns the core cycles
    // from the command to the fall of busy, or -1 if busy never fell.
    long run(int command, long limit);

    bool trained() const;
    bool busy() const;
    bool dq_emphasis() const;
    int phase() const;
    long cycle() const { return core_cycle_; }   // core cycles since construction
    const PhaseCycles& phases() const { return phases_; }
    const FirstScan& first_scan() const { return first_scan_; }  // since the last reset
    void clear_phases() { phases_ = PhaseCycles(); }
    TrainedCodes codes();
    void restore(const TrainedCodes& codes);
    long bursts() const { return bursts_; }
    long comparisons() const { return comparisons_; }
    long wrong_settings() const { return wrong_settings_; }
    long emphasis_comparisons() const { return emphasis_comparisons_; }  // refused, dq_emphasis high
    long unsolved_comparisons() const { return unsolved_comparisons_; }  // no line impedance, no decision
    bool has_lane() const { return lane_ != nullptr; }
    const ReadLane& lane() const;
    void trace(std::ostream* output) { trace_ = output; }
    void record(bool on)  // starting a recording drops the one before
    {
        if (on && !recording_) slots_.clear();
        recording_ = on;
    }
    const std::vector<SerialSlot>& slots() const { return slots_; }

private:
    void serial_cycle();
    void watch_calibration();
    void count_phase();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vsucal_top> top_;
    PlateauModel plateau_;
    std::unique_ptr<ReadLane> lane_;

    long serial_cycle_ = 0;
    long core_cycle_ = 0;
    ReadData read_data_{};

    // comparator of each line
    std::array<std::uint8_t, lane_width> previous_byte_{};
    std::array<long, lane_width> decision_due_{};
    std::array<bool, lane_width> decision_{};
    long comparisons_ = 0;
    long wrong_settings_ = 0;
    long emphasis_comparisons_ = 0;
    long unsolved_comparisons_ = 0;

    // DRAM
    std::vector<int> prbs_burst_;
    long bursts_ = 0;

    PhaseCycles phases_;
    FirstScan first_scan_;
    std::ostream* trace_ = nullptr;
    bool recording_ = false;
    std::vector<SerialSlot> slots_;
};

inline int units_of(int reg) { return (reg >> 8) & 0x1F; }

struct ReadCheck {
    long errors = 0;
    bool finished = false;
};

struct Wakeup {
    bool trained = false;
    long cycles = 0;    // reset release to the end of the sequence
    int status = 0;
    bool cal_emphasis = false;  // a comparison was refused with dq_emphasis high
    PhaseCycles phases;
};

// Resets the logic, writes MODE as a host would and wakes the lane up. Nothing else is written,
// so the logic finds the idle level itself.
Wakeup wake_up(Link& link, int emphasis);

// The same up to the end of the calibration of every line, for a link without a read set
Wakeup calibrate(Link& link, int emphasis);

// Sixteen PRBS bursts into cleared error counters, and the sum of every slicer's flags
ReadCheck read_check(Link& link);

// Read timing of the first PRBS burst of a recording, in seconds from the edge at which the DRAM
// takes read_request
struct ReadTiming {
    double dram_preamble_s = 0;  // start of the preamble at the DRAM
    double gate_open_s = 0;      // ck4 edges at which dqs_gate rises and falls
    double gate_close_s = 0;
    bool fifo_released = false;
    double fifo_release_s = 0;   // ck4 edge at which fifo_reset falls
    double read_first_s = 0;     // ck4 edge that captures raw word 0, which holds burst bit 0 at the alignment
    int read_word_first = 0;
    int read_words = 0;
    int alignment = 0;
    long position_errors = 0;    // burst bits not found in position in the recorded raw words
};

ReadTiming read_timing(const Link& link, double dram_delay_s, int gate_register);

// The fixed PRBS burst of the DRAM
std::vector<int> prbs_burst();
