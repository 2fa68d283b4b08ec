#include "measures.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

// LOSS

// |S21| = 2|out|/|src| with src the open-circuit source behind Z0.
// The loss in dB is interpolated linearly in frequency.
double loss_db(const WaveTable& table, const std::string& source, const std::string& output, double frequency)
{
    if (table.scale_name() != "frequency")
        throw MeasureError(table.origin() + ": scale is " + table.scale_name() + ", an ac result is needed");
    const Column& input = table.complex_column(source);
    const Column& result = table.complex_column(output);
    const std::vector<double>& frequencies = table.scale();
    if (!(frequency >= frequencies.front() && frequency <= frequencies.back()))
        throw MeasureError(table.origin() + ": " + format_number(frequency) + " Hz lies outside the sweep ("
                           + format_number(frequencies.front()) + " to " + format_number(frequencies.back()) + ")");

    auto loss_at = [&](std::size_t index) {
        double input_magnitude = std::hypot(input.real[index], input.imag[index]);
        double output_magnitude = std::hypot(result.real[index], result.imag[index]);
        if (input_magnitude <= 0 || output_magnitude <= 0)
            throw MeasureError(table.origin() + ": zero magnitude at " + format_number(frequencies[index]) + " Hz");
        return -20 * std::log10(2 * output_magnitude / input_magnitude);
    };

    std::size_t upper = static_cast<std::size_t>(
        std::lower_bound(frequencies.begin(), frequencies.end(), frequency) - frequencies.begin());
    if (frequencies[upper] == frequency) return loss_at(upper);
    std::size_t lower = upper - 1;
    double fraction = (frequency - frequencies[lower]) / (frequencies[upper] - frequencies[lower]);
    return loss_at(lower) + fraction * (loss_at(upper) - loss_at(lower));
}

// STEP IMPEDANCE

// Z = R * (v - v0) / ((s - s0) - (v - v0)), with s the source and v the node,
// each taken from its value at the first sample. This is the incremental
// impedance for either step direction and reduces to R*v/(s - v) for a
// rising step from 0 and to R*(vdd - v)/(v - s) for a falling step from vdd.
ImpedanceResult step_impedance(const WaveTable& table, const std::string& source, const std::string& node,
                               double resistance, const std::vector<double>& delays)
{
    if (!(resistance > 0))
        throw UsageError("source resistance must be positive");
    Signal drive = table.signal(source);
    Signal pad = table.signal(node);

    ImpedanceResult result;
    double source_start = drive.value.front();
    double node_start = pad.value.front();
    result.step = drive.value.back() - source_start;
    if (std::fabs(result.step) < 1e-3)
        throw MeasureError(table.origin() + ": source '" + drive.name + "' has no step ("
                           + format_number(source_start) + " V to " + format_number(drive.value.back()) + " V)");

    // edge at a quarter of the step, half a matched plateau
    double level = node_start + result.step / 4;
    Direction direction = result.step > 0 ? Direction::rising : Direction::falling;
    std::vector<double> edges = crossings(pad.time, pad.value, level, direction);
    if (edges.empty())
        throw MeasureError(table.origin() + ": node '" + pad.name + "' never crosses " + format_number(level) + " V");
    result.edge_time = edges.front();

    for (double delay : delays) {
        double instant = result.edge_time + delay;
        double node_change = pad.at(instant) - node_start;
        double current = ((drive.at(instant) - source_start) - node_change) / resistance;
        if (node_change * result.step <= 0 || current * result.step <= 0)
            throw MeasureError(table.origin() + ": no impedance at edge + " + format_number(delay) + " s (node moved "
                               + format_number(node_change) + " V, current " + format_number(current) + " A)");
        result.ohms.push_back(node_change / current);
    }
    return result;
}

// SAMPLING

std::vector<double> clock_sample_times(const WaveTable& table, const std::string& clock, double threshold,
                                       Direction edges, double delay, double from)
{
    Signal strobe = table.signal(clock);
    std::vector<double> edge_times = crossings(strobe.time, strobe.value, threshold, edges);
    if (edge_times.empty())
        throw MeasureError(table.origin() + ": clock '" + strobe.name + "' never crosses "
                           + format_number(threshold) + " V");

    std::vector<double> times;
    for (double edge : edge_times) {
        double instant = edge + delay;
        if (instant >= from && instant >= strobe.time.front() && instant <= strobe.time.back())
            times.push_back(instant);
    }
    return times;
}

std::vector<double> uniform_sample_times(const WaveTable& table, double first_sample, double ui, double from)
{
    if (!(ui > 0))
        throw UsageError("ui must be positive");
    const std::vector<double>& time = table.scale();
    double start = std::max(from, time.front());
    long index = std::max(0L, static_cast<long>(std::ceil((start - first_sample) / ui)));
    std::vector<double> times;
    for (;; ++index) {
        double instant = first_sample + static_cast<double>(index) * ui;
        if (instant > time.back()) break;
        if (instant >= start) times.push_back(instant);
    }
    return times;
}

std::vector<int> slice(const WaveTable& table, const Slicer& slicer, const std::vector<double>& times)
{
    Signal data = table.signal(slicer.signal);
    std::vector<int> bits;
    bits.reserve(times.size());
    if (slicer.reference.empty()) {
        for (double instant : times) bits.push_back(data.at(instant) > slicer.threshold);
    } else {
        Signal reference = table.signal(slicer.reference);
        for (double instant : times) bits.push_back(data.at(instant) > reference.at(instant));
    }
    return bits;
}

// EYE

// Bit k is folded from half a UI before its start to half a UI after its end,
// so an eye is found whole even when the given bit start is off by a fraction
// of a UI. Samples classified by the wrong bit close the eye, so no phase
// outside the true eye can look open.
EyeResult measure_eye(const WaveTable& table, const std::string& signal, double threshold, double ui,
                      double bit_start, long count, const std::vector<int>& expected, double step)
{
    if (!(ui > 0) || !(step > 0) || step > ui / 4)
        throw UsageError("ui must be positive and step between 0 and a quarter of the UI");
    Signal data = table.signal(signal);
    double first = data.time.front();
    double last = data.time.back();

    // bits whose whole fold lies inside the data
    long first_usable = std::max(0L, static_cast<long>(std::floor((first - bit_start) / ui + 0.5)));
    while (bit_start + (static_cast<double>(first_usable) - 0.5) * ui < first) ++first_usable;
    std::vector<int> sampled;
    for (long bit = first_usable; bit_start + (static_cast<double>(bit) + 1.5) * ui <= last; ++bit)
        sampled.push_back(data.at(bit_start + (static_cast<double>(bit) + 0.5) * ui) > threshold);

    EyeResult result;
    result.alignment = align(sampled, expected, count);
    const Alignment& alignment = result.alignment;
    long period = static_cast<long>(expected.size());
    auto expected_bit = [&](long index) {
        return expected[static_cast<std::size_t>((alignment.expect_offset + index) % period)];
    };

    long ones = 0;
    for (long index = 0; index < count; ++index) ones += expected_bit(index);
    if (ones == 0 || ones == count)
        throw MeasureError("the compared bits hold no " + std::string(ones ? "zero" : "one") + ", no eye");

    // opening on the phase grid, mid-UI at the centre
    long half_span = static_cast<long>(std::floor(ui / step + 1e-9));
    auto phase = [&](long index) { return ui / 2 + static_cast<double>(index - half_span) * step; };
    double compared_start = bit_start + static_cast<double>(first_usable + alignment.sample_offset) * ui;
    std::vector<double> opening;
    for (long index = 0; index <= 2 * half_span; ++index) {
        double lowest_one = std::numeric_limits<double>::infinity();
        double highest_zero = -std::numeric_limits<double>::infinity();
        for (long bit = 0; bit < count; ++bit) {
            double value = data.at(compared_start + static_cast<double>(bit) * ui + phase(index));
            if (expected_bit(bit))
                lowest_one = std::min(lowest_one, value);
            else
                highest_zero = std::max(highest_zero, value);
        }
        opening.push_back(lowest_one - highest_zero);
    }

    // best phase and the open range around it
    long best = static_cast<long>(std::max_element(opening.begin(), opening.end()) - opening.begin());
    result.height = opening[static_cast<std::size_t>(best)];
    if (result.height <= 0) {
        result.width_ui = 0;
        result.centre_ui = phase(best) / ui;
        return result;
    }
    auto open = [&](long index) { return opening[static_cast<std::size_t>(index)]; };
    long left = best;
    while (left > 0 && open(left - 1) > 0) --left;
    long right = best;
    while (right < 2 * half_span && open(right + 1) > 0) ++right;
    double left_edge = left == 0 ? phase(0)
                                 : phase(left - 1) + step * open(left - 1) / (open(left - 1) - open(left));
    double right_edge = right == 2 * half_span ? phase(right)
                                               : phase(right) + step * open(right) / (open(right) - open(right + 1));
    result.width_ui = std::min(1.0, (right_edge - left_edge) / ui);
    result.centre_ui = (left_edge + right_edge) / 2 / ui;
    return result;
}

// MEASUREMENT WINDOW

namespace {

void check_window(const WaveTable& table, const std::string& what, double from, double to)
{
    if (!(to > from))
        throw UsageError("the " + what + " must end after it starts");
    const std::vector<double>& time = table.scale();
    if (from < time.front() || to > time.back())
        throw MeasureError(table.origin() + ": " + what + " " + format_number(from) + " to " + format_number(to)
                           + " s lies outside the data (" + format_number(time.front()) + " to "
                           + format_number(time.back()) + ")");
}

}

// ENERGY

// Trapezoidal integral of v * (-i) over the time steps. A source current is
// positive into the + terminal, so a supply delivering power has negative i.
double supply_energy(const WaveTable& table, const std::string& voltage, const std::string& current,
                     double from, double to)
{
    check_window(table, "energy window", from, to);
    Signal supply = table.signal(voltage);
    Signal flow = table.signal(current);
    const std::vector<double>& time = table.scale();

    double energy = 0;
    double previous_time = from;
    double previous_power = -supply.at(from) * flow.at(from);
    for (std::size_t index = 0; index < time.size(); ++index) {
        if (time[index] <= from || time[index] >= to) continue;
        double power = -supply.value[index] * flow.value[index];
        energy += 0.5 * (power + previous_power) * (time[index] - previous_time);
        previous_time = time[index];
        previous_power = power;
    }
    double power = -supply.at(to) * flow.at(to);
    energy += 0.5 * (power + previous_power) * (to - previous_time);
    return energy;
}

// READ TIMING

std::vector<double> reference_crossings(const WaveTable& table, const std::string& data, const std::string& reference,
                                        double hysteresis, double from, double to)
{
    if (!(hysteresis >= 0))
        throw UsageError("hysteresis must not be negative");
    check_window(table, "window", from, to);
    Signal signal = table.signal(data);
    Signal level = table.signal(reference);
    const std::vector<double>& time = table.scale();

    std::vector<double> found;
    int side = 0;
    double zero = from;
    double before = signal.at(from) - level.at(from);
    double before_time = from;
    for (std::size_t index = 0; index < time.size(); ++index) {
        if (time[index] <= from) continue;
        if (time[index] > to) break;
        double difference = signal.value[index] - level.value[index];
        if ((before < 0) != (difference < 0))
            zero = before_time + (time[index] - before_time) * before / (before - difference);
        if (difference > hysteresis && side <= 0) {
            if (side < 0) found.push_back(zero);
            side = 1;
        } else if (difference < -hysteresis && side >= 0) {
            if (side > 0) found.push_back(zero);
            side = -1;
        }
        before = difference;
        before_time = time[index];
    }
    return found;
}

SlicerTiming slicer_timing(const WaveTable& table, const std::string& data, const std::string& reference,
                           const std::string& clock, double clock_threshold, double aperture, double hysteresis,
                           double from, double to, long edges, long samples)
{
    std::vector<double> crossing = reference_crossings(table, data, reference, hysteresis, from, to);
    if (static_cast<long>(crossing.size()) != edges)
        throw MeasureError(table.origin() + ": '" + data + "' crosses '" + reference + "' "
                           + std::to_string(crossing.size()) + " times in the window, the burst has "
                           + std::to_string(edges) + " edges");
    if (crossing.size() < 2)
        throw UsageError("a burst needs at least two edges");
    std::vector<double> instants = clock_sample_times(table, clock, clock_threshold, Direction::rising, aperture,
                                                      -INFINITY);

    SlicerTiming result;
    result.setup = INFINITY;
    result.hold = INFINITY;
    result.clocks = static_cast<long>(instants.size());
    for (double instant : instants) {
        if (instant < crossing.front() || instant >= crossing.back()) continue;
        auto next = std::upper_bound(crossing.begin(), crossing.end(), instant);
        result.setup = std::min(result.setup, instant - *std::prev(next));
        result.hold = std::min(result.hold, *next - instant);
        ++result.samples;
    }
    if (result.samples != samples)
        throw MeasureError(table.origin() + ": " + std::to_string(result.samples) + " sampling instants of '" + clock
                           + "' lie in the burst, expected " + std::to_string(samples));
    result.offset = (result.setup - result.hold) / 2;
    return result;
}
