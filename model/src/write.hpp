#pragma once

#include "assumptions.hpp"
#include "inputs.hpp"
#include "response.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

// Sampling of one DQ line, whose bits arrive skew_s later than DQS
struct WriteLine {
    double skew_s = 0;
    double setup_margin_s = 0;  // earlier DQS edge to the early end of the rate width
    double hold_margin_s = 0;   // later DQS edge to the late end
    double rate_at_dqs = 0;     // error-rate estimate at the worse DQS edge, threshold vdd/2
};

struct WriteResult {
    double delay_s = 0;          // driver input edge to the 50% point of a rising edge at the pin
    double eye_height_v = 0;     // noise-free eye of the superposed bits
    double eye_width_ui = 0;
    double eye_centre_ui = 0;    // from the start of the bit, the 50% point of a rising edge
    long eye_errors = 0;
    double dqs_rise_ui = 0;      // DQS crossings of vdd/2, from the start of the bit
    double dqs_fall_ui = 0;
    double rate_height_v = 0;    // opening at the error-rate estimate, at the middle of the rate width
    double rate_width_ui = 0;    // opening at the error-rate estimate, threshold vdd/2
    double rate_low_ui = 0;      // ends of the rate width, from the start of the bit
    double rate_high_ui = 0;
    std::vector<WriteLine> lines;
    std::vector<double> time_s;  // the compared period with one UI before and three after, at the pin
    std::vector<double> pin_v;
};

// PRBS7 write at the last DRAM pin from the driver's rising and falling edge responses
class WriteModel {
public:
    explicit WriteModel(const InputFile& file);
    WriteModel(const WriteModel&) = delete;
    WriteModel& operator=(const WriteModel&) = delete;

    const std::string& channel() const { return channel_; }
    const Corner& corner() const { return corner_; }
    double ui() const { return ui_s_; }
    bool emphasis() const { return emphasis_; }  // responses taken with the de-emphasis taps

    // Settings in half-LSB units. DQS goes out a quarter clock after DQ through the same
    // driver and channel, and the DRAM samples DQ at its crossings of vdd/2. With lead_zeros
    // the stream starts from that many zeros and its first PRBS7 period is measured.
    WriteResult evaluate(int pullup_units, int pulldown_units, const std::vector<double>& skew_s,
                         const Assumptions& assumptions, double rate = 1e-12, long lead_zeros = 0) const;

private:
    struct Edges {
        StepResponse rise;
        StepResponse fall;
    };
    const Edges& edges(int pullup_units, int pulldown_units) const;

    std::string origin_;
    std::string channel_;
    Corner corner_;
    double ui_s_ = 0;
    bool emphasis_ = false;
    std::map<std::pair<int, int>, Edges> edges_;
};

struct RateSpan {
    bool found = false;
    double low = 0;   // ends, in scan steps
    double high = 0;
};

RateSpan passing_span(const std::vector<double>& rates, long prefer, double target);

// Error-rate estimate of sampled bits under Gaussian noise and timing jitter
class RateEstimate {
public:
    // samples on a uniform grid, bit k starting at first_bit + k * bit_step grid points
    RateEstimate(const std::vector<double>& samples, double grid_s, long first_bit, long bit_step,
                 const std::vector<int>& bits, double noise_v, double jitter_s);

    double rate(long phase, double threshold) const;  // phase in grid points from the bit start

private:
    const std::vector<double>& samples_;
    long first_bit_;
    long bit_step_;
    std::vector<int> bits_;
    double noise_v_;
    std::vector<long> offsets_;
    std::vector<double> weights_;
};
