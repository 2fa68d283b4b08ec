#include "read.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace {

constexpr double grid_s = 1e-12;
constexpr double scan_step_s = 4e-12;  // DQS crossings are found on this step, then interpolated

template <std::size_t size>
void fill_rows(const InputFile& file, const std::string& table, const std::string& column,
               std::array<double, size>& target)
{
    std::vector<double> index = file.table(table).scale();
    std::vector<double> values = file.column(table, column);
    if (index.size() != size)
        throw ModelError(file.origin() + ": table " + table + " needs " + std::to_string(size) + " rows, has "
                         + std::to_string(index.size()));
    for (std::size_t row = 0; row < size; ++row) {
        if (index[row] != static_cast<double>(row))
            throw ModelError(file.origin() + ": table " + table + " rows must be numbered 0 to "
                             + std::to_string(size - 1) + " in order");
        target[row] = values[row];
    }
}

// First crossing of the pad down through the threshold after from_s, which may lie beyond the
// current window. A pad that no event will move again stays above it for good.
double falling_crossing(const Superposition& pad, double from_s, double threshold)
{
    double time = from_s;
    double before = pad.at(time) - threshold;
    while (true) {
        if (pad.last_event() < time && pad.quiet(time, time)) return std::numeric_limits<double>::infinity();
        double after = pad.at(time + scan_step_s) - threshold;
        if (after <= 0) return time + scan_step_s * before / (before - after);
        time += scan_step_s;
        before = after;
    }
}

}

// INPUTS

ReadResponses::ReadResponses(const InputFile& file)
{
    file.allow_only({"channel", "vdd_v", "temp_c", "ui_s", "term_pu", "term_pd", "enable_time_s", "rise_time_s",
                     "fall_time_s", "release_time_s"},
                    {"response"});
    channel = file.word("channel");
    corner = file_corner(file);
    ui_s = file.number("ui_s");
    term_pullup = static_cast<int>(file.integer("term_pu"));
    term_pulldown = static_cast<int>(file.integer("term_pd"));
    double times[4] = {file.number("enable_time_s"), file.number("rise_time_s"), file.number("fall_time_s"),
                       file.number("release_time_s")};
    if (!(ui_s > 0) || std::fabs(std::round(ui_s / grid_s) * grid_s - ui_s) > 1e-3 * grid_s)
        throw ModelError(file.origin() + ": ui_s must be a positive whole number of picoseconds");
    for (int index = 1; index < 4; ++index)
        if (!(times[index] > times[index - 1]))
            throw ModelError(file.origin() + ": the events must come in the order enable, rise, fall, release");

    std::vector<double> time = file.table("response").scale();
    std::vector<double> pad = file.column("response", "pad_v");
    std::string what = file.origin() + ": ";
    enable = StepResponse(time, pad, times[0], times[1] - times[0], grid_s, what + "enable");
    rise = StepResponse(time, pad, times[1], times[2] - times[1], grid_s, what + "rise");
    fall = StepResponse(time, pad, times[2], times[3] - times[2], grid_s, what + "fall");
    release = StepResponse(time, pad, times[3], time.back() - times[3], grid_s, what + "release");
    if (!(enable.final_change() < 0) || !(rise.final_change() > 0) || !(fall.final_change() < 0)
        || !(release.final_change() > 0))
        throw ModelError(file.origin() + ": the pad must fall on enable, rise, fall and rise again on release");
    balance(rise, fall);
    balance(release, enable);
}

Receiver::Receiver(const InputFile& file)
{
    file.allow_only({"channel", "vdd_v", "temp_c", "term_pu", "term_pd", "vref_v", "level_offset_v", "hold_s"}, {"delay"});
    file_corner(file);
    channel = file.word("channel");
    term_pullup = static_cast<int>(file.integer("term_pu"));
    term_pulldown = static_cast<int>(file.integer("term_pd"));
    file.number("vref_v");
    level_offset_v = file.number("level_offset_v");
    hold_s = file.number("hold_s");
    tap_v = file.table("delay").scale();
    rise_s = file.column("delay", "rise_s");
    fall_s = file.column("delay", "fall_s");
    for (std::size_t row = 0; row < tap_v.size(); ++row)
        if (!(rise_s[row] > 0) || !(fall_s[row] > 0))
            throw ModelError(file.origin() + ": receiver delays must be positive (tap " + format_number(tap_v[row])
                             + " V)");
    if (std::fabs(level_offset_v) > 0.1)
        throw ModelError(file.origin() + ": level_offset_v beyond 100 mV is not a receiver offset");
    if (!(hold_s > 0))
        throw ModelError(file.origin() + ": the receiver's hold must be positive");
}

double Receiver::delay_at(double tap, const std::vector<double>& delay) const
{
    return interpolate(tap_v, delay, std::clamp(tap, tap_v.front(), tap_v.back()));
}

DqsPath::DqsPath(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c"}, {"delay"});
    file_corner(file);
    fill_rows(file, "delay", "rise_s", rise_s);
    fill_rows(file, "delay", "fall_s", fall_s);
    for (int code = 0; code < delay_codes; ++code)
        if (!(rise_s[static_cast<std::size_t>(code)] > 0) || !(fall_s[static_cast<std::size_t>(code)] > 0))
            throw ModelError(file.origin() + ": delay at code " + std::to_string(code) + " is not positive");
}

DqsPulse::DqsPulse(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c"}, {"min_width"});
    file_corner(file);
    std::vector<double> codes = file.table("min_width").scale();
    std::vector<double> widths = file.column("min_width", "rx_width_s");
    std::string table = file.origin() + ": table min_width";
    if (codes.size() < 2 || codes.front() != 0 || codes.back() != delay_codes - 1)
        throw ModelError(table + " must run from code 0 to code " + std::to_string(delay_codes - 1));
    for (std::size_t row = 0; row < codes.size(); ++row) {
        if (codes[row] != std::floor(codes[row]))
            throw ModelError(table + ": codes must be whole numbers");
        if (!(widths[row] > 0) || !(widths[row] < 1e-9))
            throw ModelError(table + ": rx_width_s " + format_number(widths[row]) + " at code "
                             + format_number(codes[row]) + " is not a pulse width between 0 and 1 ns");
    }

    // linear between the rows
    std::size_t row = 0;
    for (int code = 0; code < delay_codes; ++code) {
        while (codes[row + 1] < code) ++row;
        double fraction = (code - codes[row]) / (codes[row + 1] - codes[row]);
        min_width_s[static_cast<std::size_t>(code)] = widths[row] + fraction * (widths[row + 1] - widths[row]);
    }
}

Slicers::Slicers(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c", "aperture_s"}, {"offset"});
    file_corner(file);
    aperture_s = file.number("aperture_s");
    fill_rows(file, "offset", "rise_v", rise_offset_v);
    fill_rows(file, "offset", "fall_v", fall_offset_v);
}

Ladder::Ladder(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c"}, {"taps"});
    Corner corner = file_corner(file);
    fill_rows(file, "taps", "tap_v", tap_v);
    for (int code = 1; code < delay_codes; ++code)
        if (!(tap_v[static_cast<std::size_t>(code)] > tap_v[static_cast<std::size_t>(code - 1)]))
            throw ModelError(file.origin() + ": ladder taps must rise with the code (code " + std::to_string(code)
                             + ")");
    if (tap_v.front() <= 0 || tap_v.back() >= corner.vdd)
        throw ModelError(file.origin() + ": ladder taps must lie between the rails");
}

FifoTiming::FifoTiming(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c", "gate_delay_s", "write_delay_s", "setup_s", "hold_s"}, {});
    file_corner(file);
    gate_delay_s = file.number("gate_delay_s");
    write_delay_s = file.number("write_delay_s");
    setup_s = file.number("setup_s");
    hold_s = file.number("hold_s");
    if (gate_delay_s < 0 || write_delay_s < 0)
        throw ModelError(file.origin() + ": gate and write delays cannot be negative");
    if (!(hold_s > 0))
        throw ModelError(file.origin() + ": the FIFO's hold must be positive");
}

ReadSet ReadSet::load(const std::string& folder, const std::string& channel, bool mixed)
{
    InputFile responses = InputFile::read(folder + "/read_" + channel + ".txt", "read");
    InputFile receiver = InputFile::read(folder + "/receiver_" + channel + ".txt", "receiver");
    InputFile path = InputFile::read(folder + "/dqs_path.txt", "dqs_path");
    InputFile pulse = InputFile::read(folder + "/dqs_pulse.txt", "dqs_pulse");
    InputFile slicers = InputFile::read(folder + "/slicer.txt", "slicer");
    InputFile ladder = InputFile::read(folder + "/ladder.txt", "ladder");
    InputFile fifo = InputFile::read(folder + "/fifo.txt", "fifo");
    if (!mixed) {
        Corner corner = file_corner(responses);
        for (const InputFile* file : {&receiver, &path, &pulse, &slicers, &ladder, &fifo})
            check_same_corner(corner, *file, responses.origin());
    }
    ReadSet set{ReadResponses(responses), Receiver(receiver), DqsPath(path), DqsPulse(pulse), Slicers(slicers),
                Ladder(ladder), FifoTiming(fifo)};
    if (set.responses.channel != channel || set.receiver.channel != channel)
        throw ModelError(responses.origin() + ", " + receiver.origin() + ": not both for the " + channel + " channel");
    if (set.receiver.term_pullup != set.responses.term_pullup || set.receiver.term_pulldown != set.responses.term_pulldown)
        throw ModelError(receiver.origin() + ": taken at another termination than " + responses.origin());
    return set;
}

// LANE

ReadLane::ReadLane(const ReadSet& inputs, const Assumptions& assumptions, double dram_delay_s)
    : inputs_(inputs), assumptions_(assumptions), draws_(draw_lane(assumptions)), dram_delay_s_(dram_delay_s),
      dram_jitter_(assumptions.seed, static_cast<std::uint64_t>(Stream::dram_jitter)),
      clock_jitter_(assumptions.seed, static_cast<std::uint64_t>(Stream::clock_jitter)),
      slicer_noise_(assumptions.seed, static_cast<std::uint64_t>(Stream::slicer_noise)),
      level_noise_(assumptions.seed, static_cast<std::uint64_t>(Stream::level_noise)),
      dqs_(inputs.responses.enable.level_before())
{
    for (int line = 0; line < lane_width; ++line) dq_.emplace_back(idle_level());
    if (dram_delay_s < 0)
        throw ModelError("the DRAM's delay after the ck4 edge cannot be negative");
    edges_.push_back(0);
    windows_.push_back(Window{-1e30, inputs.fifo.gate_delay_s, -1e30});
}

double ReadLane::tap(int code) const
{
    if (code < 0 || code >= delay_codes)
        throw ModelError("Vref tap code " + std::to_string(code) + " outside 0 to 63");
    return inputs_.ladder.tap_v[static_cast<std::size_t>(code)];
}

void ReadLane::set_codes(const ReadCodes& codes)
{
    for (int line = 0; line < lane_width; ++line) {
        tap(codes.vref_rise[static_cast<std::size_t>(line)]);
        tap(codes.vref_fall[static_cast<std::size_t>(line)]);
    }
    tap(codes.vref_dqs);
    if (codes.dqs_delay < 0 || codes.dqs_delay >= delay_codes)
        throw ModelError("DQS delay code " + std::to_string(codes.dqs_delay) + " outside 0 to 63");
    codes_ = codes;
}

void ReadLane::send_burst(long cycle, const std::vector<std::vector<int>>& bits)
{
    if (bits.size() != lane_width)
        throw ModelError("a burst needs one bit sequence for each of the 8 DQ lines");
    std::size_t count = bits.front().size();
    for (const std::vector<int>& line : bits)
        if (line.size() != count || count == 0 || count % 2 != 0)
            throw ModelError("a burst needs bit sequences of one even length");
    double ui = inputs_.responses.ui_s;
    double start = burst_start(cycle);
    if (start < released_s_)
        throw ModelError("burst at cycle " + std::to_string(cycle) + " starts before the last one has ended");
    double first_bit = start + preamble_ui * ui;
    double release = first_bit + static_cast<double>(count + postamble_ui) * ui;
    const ReadResponses& responses = inputs_.responses;
    auto jittered = [&](double time) { return time + assumptions_.clock_jitter_s * dram_jitter_.normal(); };

    // DQS, toggling from the end of the low preamble to the last bit
    dqs_.add(jittered(start), responses.enable);
    for (int edge = preamble_low_ui; edge < preamble_ui + static_cast<int>(count); ++edge)
        dqs_.add(jittered(start + edge * ui), edge % 2 == 0 ? responses.rise : responses.fall);
    dqs_.add(jittered(release), responses.release);

    // DQ, each with its own skew against DQS
    for (int line = 0; line < lane_width; ++line) {
        Superposition& pin = dq_[static_cast<std::size_t>(line)];
        double skew = draws_.skew_s[static_cast<std::size_t>(line)];
        const std::vector<int>& sequence = bits[static_cast<std::size_t>(line)];
        pin.add(jittered(start + skew), responses.enable);
        int level = 0;
        for (std::size_t bit = 0; bit <= count; ++bit) {
            int next = bit < count ? (sequence[bit] != 0) : 0;
            if (next != level)
                pin.add(jittered(first_bit + static_cast<double>(bit) * ui + skew), next ? responses.rise : responses.fall);
            level = next;
        }
        pin.add(jittered(release + skew), responses.release);
    }
    released_s_ = release;
    starts_.push_back(start);
}

double ReadLane::edge_time(long index)
{
    while (static_cast<long>(edges_.size()) <= index)
        edges_.push_back(static_cast<double>(edges_.size()) * cycle_s()
                         + assumptions_.clock_jitter_s * clock_jitter_.normal());
    return edges_[static_cast<std::size_t>(index)];
}

void ReadLane::queue_clock(double time, bool rise, double pad_s)
{
    Clock clock{time, rise, pad_s};
    auto later = std::upper_bound(clocks_.begin(), clocks_.end(), time,
                                  [](double instant, const Clock& queued) { return instant < queued.time; });
    clocks_.insert(later, clock);
}

// The receiver output is the gate AND the pad above the tap. A gate that opens or closes while
// the pad is above the tap makes an edge of its own. Once the logic's gate drops, the receiver
// holds it open until its output has stayed low for the hold after its last fall, and the FIFO
// holds its reset off until its own hold after the last slicer clock.
void ReadLane::receiver_edges(const Window& window, bool gate)
{
    const Receiver& receiver = inputs_.receiver;
    double threshold = tap(codes_.vref_dqs);
    std::size_t code = static_cast<std::size_t>(codes_.dqs_delay);
    double receiver_rise = receiver.rise_at(threshold);
    double receiver_fall = receiver.fall_at(threshold);
    double rise_delay = receiver_rise + inputs_.dqs_path.rise_s[code];
    double fall_delay = receiver_fall + inputs_.dqs_path.fall_s[code];
    double min_width = inputs_.dqs_pulse.min_width_s[code];
    auto emit = [&](double time, bool rising) {
        queue_clock(time + (rising ? rise_delay : fall_delay), rising, time);
        if (!rising) last_clock_fall_s_ = std::max(last_clock_fall_s_, time + fall_delay);
    };

    bool pad_high = dqs_.at(window.start) > threshold;
    if (gate_ && !gate) {
        held_ = true;
        hold_end_s_ = pad_high ? 1e30 : last_output_fall_s_ + receiver.hold_s;
    }
    if (gate) held_ = false;
    bool open = gate || held_;
    bool high = pad_high && window.start >= lost_until_s_;
    if (open != gate_ && high) emit(window.start, open);
    gate_ = open;
    if (!open) return;

    // The held gate falls once the output has been low for the hold, which a later rising
    // output edge would have cut short.
    auto release = [&](double when) {
        held_ = false;
        gate_ = false;
        fifo_close_s_ = std::max(when, last_clock_fall_s_ + inputs_.fifo.hold_s);
    };

    if (dqs_.quiet(window.start, window.end)) {
        if (held_ && !pad_high && hold_end_s_ <= window.end + receiver_rise) release(hold_end_s_);
        return;
    }

    double time = window.start;
    double before = dqs_.at(time) - threshold;
    while (time < window.end) {
        double next = std::min(time + scan_step_s, window.end);
        double after = dqs_.at(next) - threshold;
        if ((before > 0) != (after > 0)) {
            double crossing = time + (next - time) * before / (before - after);
            if (after > 0) {
                if (held_ && crossing + receiver_rise >= hold_end_s_) {
                    release(hold_end_s_);
                    return;
                }
                hold_end_s_ = 1e30;
                // The delay line swallows a receiver output pulse narrower than its minimum, and
                // neither slicer clock moves. The first preamble pulse after the long low is the one at risk.
                double fall = falling_crossing(dqs_, crossing, threshold);
                double width = (fall + receiver_fall) - (crossing + receiver_rise);
                if (width < min_width) lost_until_s_ = fall;
                else emit(crossing, true);
            } else {
                last_output_fall_s_ = crossing + receiver_fall;
                if (held_) hold_end_s_ = last_output_fall_s_ + receiver.hold_s;
                if (crossing > lost_until_s_ + scan_step_s)  // look-ahead and scan interpolate apart
                    emit(crossing, false);
            }
        }
        time = next;
        before = after;
    }
    if (held_ && before <= 0 && hold_end_s_ <= window.end + receiver_rise) release(hold_end_s_);
}

// DQ bit u of a burst crosses the pad from start + u UI + the channel's delay, and a DQS crossing
// belongs to the edge sent nearest that instant.
void ReadLane::measure_lag(const Clock& clock, double sample_s)
{
    auto later = std::upper_bound(starts_.begin(), starts_.end(), clock.pad_s);
    if (later == starts_.begin()) return;
    double ui = inputs_.responses.ui_s;
    double origin = *std::prev(later) + channel_delay();
    long edge = std::lround((clock.pad_s - origin) / ui);
    if (edge != preamble_low_ui) return;
    lag_ui_ = static_cast<int>(std::floor((sample_s - origin) / ui)) - preamble_low_ui;
    lag_found_ = true;
}

bool ReadLane::sample_lag(int& lag_ui) const
{
    if (lag_found_) lag_ui = lag_ui_;
    return lag_found_;
}

bool ReadLane::reset_at(double time) const
{
    auto found = std::upper_bound(windows_.begin(), windows_.end(), time,
                                  [](double instant, const Window& window) { return instant < window.start; });
    if (found == windows_.begin()) return true;
    return time >= std::prev(found)->reset_from;
}

std::uint8_t ReadLane::slice(int line, bool rise, double time)
{
    std::size_t index = static_cast<std::size_t>(line);
    int code = rise ? codes_.vref_rise[index] : codes_.vref_fall[index];
    double offset = rise ? inputs_.slicers.rise_offset_v[index] : inputs_.slicers.fall_offset_v[index];
    double sample = dq_[index].at(time) + assumptions_.slicer_noise_v * slicer_noise_.normal();
    return sample > tap(code) + offset ? 1 : 0;
}

// The ring counter steps on each rise slicer clock and sits at its last position while reset,
// so the first clock after reset selects position 0. Both bits of a position go to storage
// at the fall slicer clock.
void ReadLane::run_clocks(double before)
{
    std::size_t done = 0;
    for (; done < clocks_.size() && clocks_[done].time < before; ++done) {
        const Clock& clock = clocks_[done];
        ++clocks_run_[clock.rise ? 1 : 0];
        if (reset_at(clock.time)) {
            position_ = fifo_positions - 1;
            open_position_ = -1;
            continue;
        }
        double sample = clock.time + inputs_.slicers.aperture_s;
        if (clock.rise) {
            measure_lag(clock, sample);
            position_ = (position_ + 1) % fifo_positions;
            open_position_ = position_;
            for (int line = 0; line < lane_width; ++line)
                rise_bits_[static_cast<std::size_t>(line)] = slice(line, true, sample);
            continue;
        }
        if (open_position_ < 0) continue;
        double valid = clock.time + inputs_.fifo.write_delay_s;
        for (int line = 0; line < lane_width; ++line) {
            std::size_t index = static_cast<std::size_t>(line);
            std::uint8_t values[2] = {rise_bits_[index], slice(line, false, sample)};
            for (int half = 0; half < 2; ++half) {
                Cell& cell = storage_[index][static_cast<std::size_t>(2 * open_position_ + half)];
                cell.previous = cell.value;
                cell.value = values[half];
                cell.valid_s = valid;
            }
        }
        open_position_ = -1;
    }
    clocks_.erase(clocks_.begin(), clocks_.begin() + static_cast<long>(done));
}

ReadData ReadLane::clock(const ReadControls& controls)
{
    if (controls.read_word < 0 || controls.read_word > 3)
        throw ModelError("read_word " + std::to_string(controls.read_word) + " outside 0 to 3");
    double opening = edge_time(cycle_);
    double closing = edge_time(cycle_ + 1);
    double delay = inputs_.fifo.gate_delay_s;
    Window window{opening + delay, closing + delay, 1e30};
    receiver_edges(window, controls.dqs_gate);
    if (controls.fifo_reset) window.reset_from = window.start;
    else if (!controls.dqs_gate && !held_) window.reset_from = std::max(window.start, fifo_close_s_);
    windows_.push_back(window);

    // Every clock before this window has run, so a reset takes the counter back at its start.
    if (window.reset_from <= window.start) {
        position_ = fifo_positions - 1;
        open_position_ = -1;
    }

    run_clocks(window.end);

    // read_data flip-flops at the closing edge
    ReadData data{};
    for (int line = 0; line < lane_width; ++line) {
        std::uint8_t word = 0;
        for (int bit = 0; bit < word_bits; ++bit) {
            const Cell& cell = storage_[static_cast<std::size_t>(line)]
                                       [static_cast<std::size_t>(2 * fifo_positions / 4 * controls.read_word + bit)];
            std::uint8_t value = cell.valid_s + inputs_.fifo.setup_s <= closing ? cell.value : cell.previous;
            word = static_cast<std::uint8_t>(word | (value << bit));
        }
        data[static_cast<std::size_t>(line)] = word;
    }

    // dqs_level
    double threshold = tap(codes_.vref_dqs) + inputs_.receiver.level_offset_v;
    level_ = dqs_.at(closing) > threshold + assumptions_.level_noise_v * level_noise_.normal();
    ++cycle_;
    return data;
}
