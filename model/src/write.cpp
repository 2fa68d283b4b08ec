#include "write.hpp"

#include "measures.hpp"
#include "numbers.hpp"
#include "sequence.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

namespace {

constexpr double grid_s = 1e-12;
constexpr int periods = 4;          // bits simulated, in PRBS7 periods
constexpr int compared_period = 2;  // the period that is measured, with history before and after it

double tail_probability(double margin, double noise)
{
    if (noise <= 0) return margin > 0 ? 0.0 : 1.0;
    return 0.5 * std::erfc(margin / (noise * std::sqrt(2.0)));
}

double log_rate(double rate)
{
    return std::log10(std::max(rate, 1e-300));
}

}

// PASSING SPAN

// The span around the preferred index, or the widest span when that index fails, with
// its ends interpolated in log rate
RateSpan passing_span(const std::vector<double>& rates, long prefer, double target)
{
    long count = static_cast<long>(rates.size());
    auto passes = [&](long index) { return rates[static_cast<std::size_t>(index)] <= target; };
    long seed = -1;
    if (prefer >= 0 && prefer < count && passes(prefer)) {
        seed = prefer;
    } else {
        long best_length = 0;
        for (long start = 0; start < count;) {
            if (!passes(start)) {
                ++start;
                continue;
            }
            long end = start;
            while (end + 1 < count && passes(end + 1)) ++end;
            if (end - start + 1 > best_length) {
                best_length = end - start + 1;
                seed = (start + end) / 2;
            }
            start = end + 1;
        }
    }
    RateSpan span;
    if (seed < 0) return span;
    long left = seed;
    while (left > 0 && passes(left - 1)) --left;
    long right = seed;
    while (right + 1 < count && passes(right + 1)) ++right;
    auto edge = [&](long failing, long passing) {
        double outer = log_rate(rates[static_cast<std::size_t>(failing)]);
        double inner = log_rate(rates[static_cast<std::size_t>(passing)]);
        double fraction = outer == inner ? 0.5 : (outer - std::log10(target)) / (outer - inner);
        return static_cast<double>(failing) + fraction * static_cast<double>(passing - failing);
    };
    span.found = true;
    span.low = left == 0 ? 0.0 : edge(left - 1, left);
    span.high = right == count - 1 ? static_cast<double>(right) : edge(right + 1, right);
    return span;
}

// INPUT

WriteModel::WriteModel(const InputFile& file) : origin_(file.origin())
{
    static const std::regex setting_pattern(R"(pu(\d{1,2})_pd(\d{1,2}))");
    std::vector<std::string> settings;
    for (const std::string& name : file.table_names()) settings.push_back(name);
    file.allow_only({"channel", "emphasis", "vdd_v", "temp_c", "ui_s", "rise_time_s", "fall_time_s"}, settings);
    corner_ = file_corner(file);
    channel_ = file.word("channel");
    ui_s_ = file.number("ui_s");
    long emphasis = file.integer("emphasis");
    if (emphasis != 0 && emphasis != 1)
        throw ModelError(origin_ + ": emphasis must be 0 or 1");
    emphasis_ = emphasis == 1;
    double rise_time = file.number("rise_time_s");
    double fall_time = file.number("fall_time_s");
    if (!(ui_s_ > 0) || std::fabs(std::round(ui_s_ / grid_s) * grid_s - ui_s_) > 1e-3 * grid_s)
        throw ModelError(origin_ + ": ui_s must be a positive whole number of picoseconds");
    if (!(fall_time > rise_time))
        throw ModelError(origin_ + ": the falling edge must come after the rising one");
    if (settings.empty())
        throw ModelError(origin_ + ": no table of edge responses");

    for (const std::string& name : settings) {
        std::smatch match;
        if (!std::regex_match(name, match, setting_pattern))
            throw ModelError(origin_ + ": table '" + name + "' is not named puA_pdB after its settings");
        int pullup = std::stoi(match[1].str());
        int pulldown = std::stoi(match[2].str());
        if (pullup > 31 || pulldown > 31)
            throw ModelError(origin_ + ": table '" + name + "': settings run from 0 to 31 half-LSB units");
        const WaveTable& table = file.table(name);
        std::vector<double> time = table.scale();
        std::vector<double> pin = file.column(name, "pin_v");
        double length = std::min(fall_time - rise_time, time.back() - fall_time);
        std::string what = origin_ + ": table " + name;
        Edges edges{StepResponse(time, pin, rise_time, length, grid_s, what + ", rising edge"),
                    StepResponse(time, pin, fall_time, length, grid_s, what + ", falling edge")};
        if (!(edges.rise.final_change() > 0) || !(edges.fall.final_change() < 0))
            throw ModelError(what + ": the pin must rise after rise_time_s and fall after fall_time_s");
        balance(edges.rise, edges.fall);
        edges_.emplace(std::make_pair(pullup, pulldown), std::move(edges));
    }
}

const WriteModel::Edges& WriteModel::edges(int pullup_units, int pulldown_units) const
{
    auto found = edges_.find({pullup_units, pulldown_units});
    if (found == edges_.end())
        throw ModelError(origin_ + ": no edge responses at pull-up " + std::to_string(pullup_units)
                         + " and pull-down " + std::to_string(pulldown_units) + " (table pu"
                         + std::to_string(pullup_units) + "_pd" + std::to_string(pulldown_units) + ")");
    return found->second;
}

// RATE ESTIMATE

RateEstimate::RateEstimate(const std::vector<double>& samples, double grid, long first_bit, long bit_step,
                           const std::vector<int>& bits, double noise_v, double jitter_s)
    : samples_(samples), first_bit_(first_bit), bit_step_(bit_step), bits_(bits), noise_v_(noise_v)
{
    double sigma = jitter_s / grid;
    if (sigma < 0.05) {
        offsets_.push_back(0);
        weights_.push_back(1);
        return;
    }
    long reach = static_cast<long>(std::ceil(8 * sigma));
    double total = 0;
    for (long offset = -reach; offset <= reach; ++offset) {
        double weight = std::exp(-0.5 * static_cast<double>(offset * offset) / (sigma * sigma));
        offsets_.push_back(offset);
        weights_.push_back(weight);
        total += weight;
    }
    for (double& weight : weights_) weight /= total;
}

// Mean over the bits of the chance that noise and jitter put the sample on the wrong side
double RateEstimate::rate(long phase, double threshold) const
{
    double sum = 0;
    long count = static_cast<long>(bits_.size());
    for (long bit = 0; bit < count; ++bit) {
        long centre = first_bit_ + bit * bit_step_ + phase;
        double sign = bits_[static_cast<std::size_t>(bit)] ? 1.0 : -1.0;
        for (std::size_t tap = 0; tap < offsets_.size(); ++tap) {
            long index = centre + offsets_[tap];
            if (index < 0 || index >= static_cast<long>(samples_.size()))
                throw ModelError("rate estimate reaches outside the simulated bits");
            double margin = sign * (samples_[static_cast<std::size_t>(index)] - threshold);
            sum += weights_[tap] * tail_probability(margin, noise_v_);
        }
    }
    return sum / static_cast<double>(count);
}

// EVALUATION

WriteResult WriteModel::evaluate(int pullup_units, int pulldown_units, const std::vector<double>& skew_s,
                                 const Assumptions& assumptions, double rate, long lead_zeros) const
{
    const Edges& chosen = edges(pullup_units, pulldown_units);
    long ui_points = std::lround(ui_s_ / grid_s);
    WriteResult result;
    result.delay_s = chosen.rise.crossing(0.5);

    // Steady state measures the third of four PRBS7 periods. After lead zeros the first
    // period after them is measured, as a lane bench that starts from a quiet line.
    std::vector<int> bits(static_cast<std::size_t>(lead_zeros), 0);
    std::vector<int> sequence = prbs7((lead_zeros > 0 ? 2 : periods) * prbs7_period);
    bits.insert(bits.end(), sequence.begin(), sequence.end());
    long compared_start = lead_zeros > 0 ? lead_zeros : compared_period * prbs7_period;

    // DQ bits and the DQS clock a quarter clock later, superposed from a line held low
    Superposition pin(chosen.rise.level_before());
    Superposition strobe(chosen.rise.level_before());
    int previous = 0;
    for (std::size_t bit = 0; bit < bits.size(); ++bit) {
        double launch = static_cast<double>(bit) * ui_s_;
        if (bits[bit] != previous) pin.add(launch, bits[bit] ? chosen.rise : chosen.fall);
        previous = bits[bit];
        strobe.add(launch + ui_s_ / 2, bit % 2 == 0 ? chosen.rise : chosen.fall);
    }

    // the compared period with one UI before and three after, on the grid
    double first_bit = static_cast<double>(compared_start) * ui_s_ + result.delay_s;
    double start = first_bit - ui_s_;
    long points = (prbs7_period + 4) * ui_points + 1;
    double threshold = corner_.vdd / 2;
    double rise_sum = 0;
    double fall_sum = 0;
    long rises = 0;
    long falls = 0;
    double strobe_before = 0;
    for (long index = 0; index < points; ++index) {
        double instant = start + static_cast<double>(index) * grid_s;
        result.time_s.push_back(instant);
        result.pin_v.push_back(pin.at(instant));

        double strobe_now = strobe.at(instant) - threshold;
        if (index > 0 && instant > first_bit && instant <= first_bit + prbs7_period * ui_s_
            && (strobe_before > 0) != (strobe_now > 0)) {
            double crossing = instant - grid_s * strobe_now / (strobe_now - strobe_before);
            double phase = std::fmod(crossing - first_bit, ui_s_);
            (strobe_now > 0 ? rise_sum : fall_sum) += phase;
            ++(strobe_now > 0 ? rises : falls);
        }
        strobe_before = strobe_now;
    }
    if (rises == 0 || falls == 0)
        throw ModelError("the superposed DQS does not cross vdd/2 at the DRAM pin");
    double rise_phase = rise_sum / static_cast<double>(rises);
    double fall_phase = fall_sum / static_cast<double>(falls);
    result.dqs_rise_ui = rise_phase / ui_s_;
    result.dqs_fall_ui = fall_phase / ui_s_;

    // noise-free eye, by the measurement program's own eye
    std::string text = "time pin\n";
    char row[64];
    for (long index = 0; index < points; ++index) {
        std::snprintf(row, sizeof row, "%.12e %.9e\n", result.time_s[static_cast<std::size_t>(index)],
                      result.pin_v[static_cast<std::size_t>(index)]);
        text += row;
    }
    std::istringstream stream(text);
    WaveTable table = WaveTable::parse(stream, "superposed write");
    std::vector<int> expected = prbs7(prbs7_period);
    EyeResult eye = measure_eye(table, "pin", threshold, ui_s_, first_bit, prbs7_period, expected, grid_s);
    result.eye_height_v = eye.height;
    result.eye_width_ui = eye.width_ui;
    result.eye_centre_ui = eye.centre_ui;
    result.eye_errors = eye.alignment.errors;

    // Gaussian tails past the simulated bits. The DQS sampling instant jitters against the
    // data by the jitter of both edges.
    std::vector<int> compared(bits.begin() + compared_start, bits.begin() + compared_start + prbs7_period);
    double jitter = std::sqrt(2.0) * assumptions.clock_jitter_s;
    RateEstimate estimate(result.pin_v, grid_s, ui_points, ui_points, compared, assumptions.slicer_noise_v, jitter);
    long phase_low = -ui_points / 2;
    long phase_high = 3 * ui_points / 2;
    std::vector<double> across;
    for (long phase = phase_low; phase <= phase_high; ++phase) across.push_back(estimate.rate(phase, threshold));
    auto grid_phase = [&](double phase) { return std::lround(phase / grid_s); };
    double dqs_middle = (rise_phase + fall_phase) / 2;
    RateSpan width = passing_span(across, grid_phase(dqs_middle) - phase_low, rate);

    double low_edge = (width.low + static_cast<double>(phase_low)) * grid_s;
    double high_edge = (width.high + static_cast<double>(phase_low)) * grid_s;
    for (double skew : skew_s) {
        WriteLine line;
        line.skew_s = skew;
        double early = std::min(rise_phase, fall_phase) - skew;
        double late = std::max(rise_phase, fall_phase) - skew;
        line.rate_at_dqs = std::max(estimate.rate(grid_phase(early), threshold),
                                    estimate.rate(grid_phase(late), threshold));
        if (width.found) {
            line.setup_margin_s = early - low_edge;
            line.hold_margin_s = high_edge - late;
        }
        result.lines.push_back(line);
    }
    if (!width.found) return result;
    result.rate_width_ui = (high_edge - low_edge) / ui_s_;
    result.rate_low_ui = low_edge / ui_s_;
    result.rate_high_ui = high_edge / ui_s_;

    // Threshold scan at the middle of the rate width, 2 mV steps, then each end by bisection
    long middle = std::lround((low_edge + high_edge) / 2 / grid_s);
    double step_v = 2e-3;
    long levels = static_cast<long>(std::floor(corner_.vdd / step_v));
    std::vector<double> down;
    for (long level = 0; level <= levels; ++level)
        down.push_back(estimate.rate(middle, static_cast<double>(level) * step_v));
    long nearest = std::lround(threshold / step_v);
    RateSpan height = passing_span(down, nearest, rate);
    if (!height.found) return result;
    auto refine = [&](double outside, double inside) {
        for (int step = 0; step < 24; ++step) {
            double probe = (outside + inside) / 2;
            (estimate.rate(middle, probe) <= rate ? inside : outside) = probe;
        }
        return (outside + inside) / 2;
    };
    double low_level = height.low * step_v;
    double high_level = height.high * step_v;
    double low_pass = std::ceil(height.low) * step_v;
    double high_pass = std::floor(height.high) * step_v;
    if (low_pass > 0) low_level = refine(low_pass - step_v, low_pass);
    if (high_pass < static_cast<double>(levels) * step_v) high_level = refine(high_pass + step_v, high_pass);
    result.rate_height_v = high_level - low_level;
    return result;
}
