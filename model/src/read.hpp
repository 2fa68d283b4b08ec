#pragma once

#include "assumptions.hpp"
#include "inputs.hpp"
#include "random.hpp"
#include "response.hpp"

#include <array>
#include <cstdint>
#include <string>
#include <vector>

constexpr int delay_codes = 64;      // dqs_delay and every Vref tap select
constexpr int preamble_low_ui = 24;  // DQS and DQ driven low for twelve cycles
constexpr int preamble_ui = 28;      // then two toggling DQS cycles before the first bit
constexpr int postamble_ui = 3;      // both driven low after the last bit, then released
constexpr int fifo_positions = 16;   // DQS cycles held by the read FIFO, four words of four
constexpr int word_bits = 8;         // read_data bits of one DQ per 250 MHz cycle

// Edge responses of the DRAM driver into the termination, at the slicer input
struct ReadResponses {
    explicit ReadResponses(const InputFile& file);

    std::string channel;
    Corner corner;
    double ui_s = 0;
    int term_pullup = 0;     // half-LSB units of the termination the responses were taken with
    int term_pulldown = 0;
    StepResponse enable;     // released to driven low
    StepResponse rise;
    StepResponse fall;
    StepResponse release;    // driven low to released
};

// The DQS receiver behind one channel, from the pad's crossing of the tap to its output, at a few
// taps about VDD/2. Between them the delay is linear in the tap, and beyond the outer taps it
// holds their values.
struct Receiver {
    explicit Receiver(const InputFile& file);

    double rise_at(double tap_v) const { return delay_at(tap_v, rise_s) + later_s; }
    double fall_at(double tap_v) const { return delay_at(tap_v, fall_s) + later_s; }

    std::string channel;
    int term_pullup = 0;
    int term_pulldown = 0;
    std::vector<double> tap_v;
    std::vector<double> rise_s;
    std::vector<double> fall_s;
    double later_s = 0;         // added to both edges, for cases with a slower receiver
    double level_offset_v = 0;  // pad level at which dqs_level flips, less the tap
    double hold_s = 0;          // last output fall to the fall of the gate it holds open

private:
    double delay_at(double tap, const std::vector<double>& delay) const;
};

// The delay line, from the receiver output to each slicer clock
struct DqsPath {
    explicit DqsPath(const InputFile& file);

    std::array<double, delay_codes> rise_s{};
    std::array<double, delay_codes> fall_s{};
};

// Narrowest receiver output pulse (50% crossings) that makes a slicer clock pulse, at each delay code
struct DqsPulse {
    explicit DqsPulse(const InputFile& file);

    std::array<double, delay_codes> min_width_s{};
};

struct Slicers {
    explicit Slicers(const InputFile& file);

    double aperture_s = 0;  // sampling instant after the slicer clock's 50% point
    std::array<double, lane_width> rise_offset_v{};
    std::array<double, lane_width> fall_offset_v{};
};

struct Ladder {
    explicit Ladder(const InputFile& file);

    std::array<double, delay_codes> tap_v{};
};

struct FifoTiming {
    explicit FifoTiming(const InputFile& file);

    double gate_delay_s = 0;   // ck4 edge to a dqs_gate change at the receiver
    double write_delay_s = 0;  // fall slicer clock to both bits of a position in storage
    double setup_s = 0;        // storage to the ck4 edge that captures read_data
    double hold_s = 0;         // last rise slicer clock fall to the fall of the gate it holds open
};

// One corner's read inputs, all from the same supply and temperature unless mixed is set (a drift
// case takes the read timing blocks of one condition with the rest of another)
struct ReadSet {
    static ReadSet load(const std::string& folder, const std::string& channel, bool mixed = false);

    ReadResponses responses;
    Receiver receiver;
    DqsPath dqs_path;
    DqsPulse dqs_pulse;
    Slicers slicers;
    Ladder ladder;
    FifoTiming fifo;
};

struct ReadCodes {
    std::array<int, lane_width> vref_rise{};
    std::array<int, lane_width> vref_fall{};
    int vref_dqs = 0;
    int dqs_delay = 0;
};

// Logic outputs during one 250 MHz cycle
struct ReadControls {
    bool dqs_gate = false;
    bool fifo_reset = false;
    int read_word = 0;
};

using ReadData = std::array<std::uint8_t, lane_width>;  // read_data of each DQ, bit 0 the first rise bit

// The byte lane's read path, one 250 MHz cycle a call
class ReadLane {
public:
    // The DRAM starts a burst's preamble dram_delay_s after the ck4 edge of the cycle it is sent in.
    ReadLane(const ReadSet& inputs, const Assumptions& assumptions, double dram_delay_s);
    ReadLane(const ReadLane&) = delete;
    ReadLane& operator=(const ReadLane&) = delete;

    void set_codes(const ReadCodes& codes);

    // One bit sequence per DQ, of equal even length. DQS and DQ are driven low for twelve
    // cycles, DQS toggles twice, the bits go out edge-aligned with DQS, both are driven low for
    // the postamble and then released.
    void send_burst(long cycle, const std::vector<std::vector<int>>& bits);

    // Runs the current cycle and returns read_data as captured at its closing ck4 edge.
    ReadData clock(const ReadControls& controls);

    // The receiver's static comparison of the DQS pad at the closing edge of the last cycle
    bool dqs_level() const { return level_; }

    // UI by which the rise slicer clock of DQS edge 24 sampled DQ after the bit sent with that
    // edge, in the latest burst where it ran, or false if it never ran
    bool sample_lag(int& lag_ui) const;

    // Slicer clocks of each kind that have run so far
    long slicer_clocks(bool rise) const { return clocks_run_[rise ? 1 : 0]; }

    long cycle() const { return cycle_; }
    double cycle_s() const { return word_bits * inputs_.responses.ui_s; }
    double idle_level() const { return inputs_.responses.enable.level_before(); }
    double low_level() const { return idle_level() + inputs_.responses.enable.final_change(); }
    double high_level() const { return low_level() + inputs_.responses.rise.final_change(); }
    double channel_delay() const { return inputs_.responses.rise.crossing(0.5); }
    double tap(int code) const;
    double burst_start(long cycle) const { return static_cast<double>(cycle) * cycle_s() + dram_delay_s_; }

private:
    struct Clock {
        double time;
        bool rise;     // rise slicer clock, otherwise the fall slicer clock
        double pad_s;  // the DQS pad crossing that made it
    };
    struct Cell {
        std::uint8_t value = 0;
        std::uint8_t previous = 0;
        double valid_s = -1e30;
    };
    struct Window {
        double start;
        double end;
        double reset_from;  // the ring counter is reset from here to the window's end
    };

    double edge_time(long index);
    void receiver_edges(const Window& window, bool gate);
    void queue_clock(double time, bool rise, double pad_s);
    void measure_lag(const Clock& clock, double sample_s);
    bool reset_at(double time) const;
    void run_clocks(double before);
    std::uint8_t slice(int line, bool rise, double time);

    const ReadSet& inputs_;
    Assumptions assumptions_;
    LaneDraws draws_;
    double dram_delay_s_;
    ReadCodes codes_;
    Random dram_jitter_;
    Random clock_jitter_;
    Random slicer_noise_;
    Random level_noise_;

    Superposition dqs_;
    std::vector<Superposition> dq_;
    double released_s_ = -1e30;
    std::vector<double> starts_;  // preamble of each burst at the DRAM

    long cycle_ = 0;
    std::vector<double> edges_;  // ck4 edges with their jitter
    bool gate_ = false;             // the receiver's gate, the logic's or the held one
    bool held_ = false;             // the logic's gate is low and the receiver still holds it
    double hold_end_s_ = 1e30;      // receiver output time at which the held gate falls
    double last_output_fall_s_ = -1e30;
    double last_clock_fall_s_ = -1e30;
    double fifo_close_s_ = -1e30;   // the FIFO's own hold ends, and its reset takes over
    std::vector<Window> windows_;
    std::vector<Clock> clocks_;
    std::array<long, 2> clocks_run_{};
    double lost_until_s_ = -1e30;  // falling crossing of the last pad pulse the delay line swallowed
    int position_ = fifo_positions - 1;
    int open_position_ = -1;
    std::array<std::uint8_t, lane_width> rise_bits_{};
    std::array<std::array<Cell, 2 * fifo_positions>, lane_width> storage_{};
    bool level_ = false;
    bool lag_found_ = false;
    int lag_ui_ = 0;
};
