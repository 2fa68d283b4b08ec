#include "link.hpp"
#include "numbers.hpp"
#include "procedures.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <ostream>
#include <sstream>

namespace {

constexpr int status_calibration_failed = 1 << 2;
constexpr int line_status_code0_stronger = 1 << 1;
constexpr int line_status_no_plateau = 1 << 3;
constexpr long check_bits = 16L * 128 * lane_width;  // bits of the 16 PRBS bursts of a read check

struct CornerSet {
    std::string name;
    std::string folder;
};

struct Tally {
    std::ostringstream cases;
    int misses = 0;
    long train_errors = 0;
    double code_error = 0;
    int short_line_flagged = 0;
    double idle_error_v = 0;
    long position_errors = 0;
    long emphasis_comparisons = 0;
    std::ostringstream open_lines;   // the open-line sweep, a line per load and corner
    int open_misses = 0;

    void record(const std::string& name, bool pass, const std::string& detail)
    {
        cases << (pass ? "pass " : "miss ") << name << ": " << detail << '\n';
        if (!pass) ++misses;
    }
};

// Lines of constant impedance, one per DQ
std::vector<Line> constant_lines(const std::vector<double>& ohms)
{
    std::vector<Line> lines;
    for (double ohm : ohms) lines.emplace_back("long", std::vector<double>{0, 20e-9}, std::vector<double>{ohm, ohm});
    return lines;
}

// A short line left open at its end: the reflection is back 100 ps after the edge.
Line open_line()
{
    return Line("short", {0, 100e-12, 110e-12, 20e-9}, {50, 50, 1e5, 1e5});
}

// A lumped load seen through the driver's own 50 ohm: the pad follows 1 - exp(-t / RC), so the
// line that gives the same pad level at each instant is 50 (exp(t / RC) - 1).
Line lumped_line(double farad)
{
    std::vector<double> delay;
    std::vector<double> ohm;
    double tau = 50 * farad;
    for (double t = 10e-12; t <= 2e-9; t += 10e-12) {
        delay.push_back(t);
        ohm.push_back(50 * std::expm1(t / tau));
    }
    return Line("long", delay, ohm);
}

// MODEL'S BEST CODE
// The code, between whole legs, at which the plateau meets vref_half with no offset and no noise,
// and the plateau's step per code there.
struct BestCode {
    double code = -1;
    double volts_per_code = 0;
};

BestCode best_code(const DriverTable& driver, Side side, double line_ohm, double vref)
{
    auto distance = [&](int code) {
        double level = driver.plateau(side, code, false, line_ohm);
        return side == Side::pullup ? level - vref : vref - level;
    };
    BestCode best;
    if (distance(0) > 0) return best;
    for (int code = 0; code + 1 < code_count; ++code) {
        double low = distance(code);
        double high = distance(code + 1);
        if (low <= 0 && high > 0) {
            best.code = code - low / (high - low);
            best.volts_per_code = high - low;
            return best;
        }
    }
    best.code = code_count;
    return best;
}

// Line impedance at which the pull-up's best code is the target
double line_for_code(const DriverTable& driver, double target, double vref)
{
    double low = 5;
    double high = 1000;
    for (int step = 0; step < 60; ++step) {
        double middle = std::sqrt(low * high);
        if (best_code(driver, Side::pullup, middle, vref).code > target) low = middle;
        else high = middle;
    }
    return std::sqrt(low * high);
}

std::string text(double value)
{
    std::ostringstream output;
    output.precision(4);
    output << value;
    return output.str();
}

// CASES

// One wake-up on a corner's set with its read check recorded
struct Outcome {
    Wakeup wakeup;
    TrainedCodes codes;
    long errors = check_bits;   // every checked bit of an untrained lane
    bool write_emphasis = false;
    long refused = 0;
    bool lag_found = false;
    int lag_ui = 0;
    ReadTiming timing;
    double idle_v = 0;
    double idle_tap_v = 0;
    double flip_v = 0;          // pad level at which dqs_level flips, from the model
    double tap_step_v = 0;      // largest tap spacing of the ladder
};

Outcome wake_and_read(const CornerSet& set, const std::string& channel, const Assumptions& assumptions,
                      double dram_delay, int emphasis, double receiver_later_s = 0)
{
    CalibrationSet calibration = CalibrationSet::load(set.folder, channel);
    ReadSet read = ReadSet::load(set.folder, channel);
    read.receiver.later_s = receiver_later_s;
    PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, calibration.line), calibration.comparator,
                         assumptions);
    Link link(plateau, &read, assumptions, dram_delay);
    Outcome outcome;
    outcome.wakeup = wake_up(link, emphasis);
    outcome.write_emphasis = link.dq_emphasis();
    outcome.codes = link.codes();
    if (outcome.wakeup.trained) {
        link.record(true);
        outcome.errors = read_check(link).errors;
        link.record(false);
        outcome.timing = read_timing(link, dram_delay, outcome.codes.gate);
        outcome.lag_found = link.lane().sample_lag(outcome.lag_ui);
    }
    outcome.refused = link.emphasis_comparisons();
    const ReadLane& lane = link.lane();
    outcome.idle_v = lane.idle_level();
    outcome.idle_tap_v = lane.tap(outcome.codes.idle & 0x3F);
    outcome.flip_v = outcome.idle_v - read.receiver.level_offset_v;
    for (int code = 1; code < delay_codes; ++code)
        outcome.tap_step_v = std::max(outcome.tap_step_v, lane.tap(code) - lane.tap(code - 1));
    return outcome;
}

std::string wakeup_text(const Outcome& outcome)
{
    return std::string(outcome.wakeup.trained ? "trained" : "not trained") + " in " +
           text(static_cast<double>(outcome.wakeup.cycles) * core_cycle_s * 1e6) + " us, status " +
           std::to_string(outcome.wakeup.status);
}

// The logic's alignment must put burst bit 0 where the model's own sample lag puts it, and the
// recorded raw words must hold the burst there.
bool in_position(const Outcome& outcome)
{
    return outcome.wakeup.trained && outcome.lag_found && outcome.timing.position_errors == 0
           && outcome.timing.alignment == preamble_raw_bits - outcome.lag_ui;
}

std::string read_text(const Outcome& outcome)
{
    if (!outcome.wakeup.trained) return "every checked bit counted";
    return std::to_string(outcome.errors) + " read errors, " + std::to_string(outcome.timing.position_errors)
           + " bits out of position, gate slot " + std::to_string(outcome.codes.gate & 0x1F) + ", latency "
           + std::to_string((outcome.codes.gate >> 8) & 0x7) + ", alignment " + std::to_string(outcome.timing.alignment)
           + ", model lag " + (outcome.lag_found ? std::to_string(outcome.lag_ui) + " UI" : "not found");
}

Outcome corner_case(Tally& tally, const CornerSet& set, const std::string& channel, const Assumptions& assumptions,
                    double dram_delay, const std::string& name)
{
    Outcome outcome = wake_and_read(set, channel, assumptions, dram_delay, channel == "long" ? 1 : 0);
    tally.train_errors += outcome.errors;
    tally.position_errors += outcome.timing.position_errors;
    tally.emphasis_comparisons += outcome.refused;
    tally.record(name, outcome.wakeup.trained && outcome.errors == 0 && in_position(outcome) && outcome.refused == 0,
                 wakeup_text(outcome) + ", " + read_text(outcome) + ", " + std::to_string(outcome.refused)
                     + " comparisons with dq_emphasis high");
    return outcome;
}

// IDLE is left at its reset value, so the code is the logic's own. It must lie within one tap of
// the level at which the model's dqs_level flips.
void idle_case(Tally& tally, const CornerSet& set, const std::string& channel, const Outcome& outcome)
{
    double error = outcome.idle_tap_v - outcome.flip_v;
    tally.idle_error_v = std::max(tally.idle_error_v, std::fabs(error));
    tally.record("idle_level_" + set.name + "_" + channel,
                 outcome.wakeup.trained && std::fabs(error) <= outcome.tap_step_v,
                 "idle code " + std::to_string(outcome.codes.idle & 0x3F) + " (" + text(outcome.idle_tap_v * 1e3)
                     + " mV) against the model's idle level " + text(outcome.idle_v * 1e3) + " mV, flip at "
                     + text(outcome.flip_v * 1e3) + " mV, error " + text(error * 1e3) + " mV, " + wakeup_text(outcome));
}

// The write mode asked for before wake-up must leave calibration as it is with the mode off.
void emphasis_case(Tally& tally, const CornerSet& set, const std::string& channel, const Assumptions& assumptions)
{
    Outcome off = wake_and_read(set, channel, assumptions, 20e-9, 0);
    Outcome on = wake_and_read(set, channel, assumptions, 20e-9, 1);
    tally.emphasis_comparisons += on.refused + off.refused;
    bool same = true;
    for (std::size_t line = 0; line < lane_width; ++line)
        same = same && on.codes.pullup_reg[line] == off.codes.pullup_reg[line]
               && on.codes.pulldown_reg[line] == off.codes.pulldown_reg[line]
               && on.codes.pullup_status[line] == off.codes.pullup_status[line]
               && on.codes.pulldown_status[line] == off.codes.pulldown_status[line];
    tally.record("write_mode_" + set.name + "_" + channel,
                 same && on.refused == 0 && !on.wakeup.cal_emphasis && on.write_emphasis && !off.write_emphasis
                     && on.wakeup.trained,
                 std::string(same ? "calibration as with the mode off" : "calibration differs from the mode off")
                     + ", " + std::to_string(on.refused) + " comparisons with dq_emphasis high, dq_emphasis "
                     + std::to_string(on.write_emphasis) + " after wake-up (" + std::to_string(off.write_emphasis)
                     + " with the mode off), " + wakeup_text(on));
}

// A later DRAM moves the burst against the ck4 edges, and a slower DQS receiver moves the sample
// point against the bits. Each read is checked in position.
void alignment_case(Tally& tally, const CornerSet& set, const Assumptions& assumptions, double dram_delay,
                    double receiver_later_s, const std::string& name)
{
    Outcome outcome = wake_and_read(set, "long", assumptions, dram_delay, 1, receiver_later_s);
    tally.train_errors += outcome.errors;
    tally.position_errors += outcome.timing.position_errors;
    tally.emphasis_comparisons += outcome.refused;
    tally.record(name, outcome.errors == 0 && in_position(outcome),
                 "DRAM at " + text(dram_delay * 1e9) + " ns, receiver " + text(receiver_later_s * 1e12)
                     + " ps later, " + wakeup_text(outcome) + ", " + read_text(outcome));
}

void short_line_case(Tally& tally, const CornerSet& set, const Assumptions& assumptions)
{
    constexpr int open = 3;
    CalibrationSet calibration = CalibrationSet::load(set.folder, "long");
    ReadSet read = ReadSet::load(set.folder, "long");
    std::vector<Line> lines(lane_width, calibration.line);
    lines[open] = open_line();
    PlateauModel plateau(calibration.driver, lines, calibration.comparator, assumptions);
    Link link(plateau, &read, assumptions, 20e-9);
    Wakeup wakeup = wake_up(link, 1);
    int line_status = link.read_register(address::lines + 8 * open + address::cal_status);
    bool flagged = !wakeup.trained && (wakeup.status & status_calibration_failed)
                   && (line_status & line_status_code0_stronger);
    tally.short_line_flagged = flagged;
    tally.record("short_open_line_" + set.name, flagged,
                 "status " + std::to_string(wakeup.status) + ", DQ3 calibration status " + std::to_string(line_status));
}

void lumped_case(Tally& tally, const CornerSet& set, const Assumptions& assumptions)
{
    CalibrationSet calibration = CalibrationSet::load(set.folder, "long");
    ReadSet read = ReadSet::load(set.folder, "long");
    PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, lumped_line(6e-12)), calibration.comparator,
                         assumptions);
    Link link(plateau, &read, assumptions, 20e-9);
    Wakeup wakeup = wake_up(link, 1);
    int line_status = link.read_register(address::lines + address::cal_status);
    bool flagged = !wakeup.trained && (wakeup.status & status_calibration_failed)
                   && ((line_status | line_status >> 8) & (line_status_no_plateau | line_status_code0_stronger));
    tally.record("lumped_6pF_" + set.name, flagged,
                 "status " + std::to_string(wakeup.status) + ", DQ0 calibration status " + std::to_string(line_status));
}

// The pull-up target is swept across one code in tenths, each with a comparator offset, eight
// lines a wake-up. Both sides of every line are judged against the model's best code.
void sweep_case(Tally& tally, const CornerSet& set, const Assumptions& assumptions)
{
    CalibrationSet calibration = CalibrationSet::load(set.folder, "long");
    ReadSet read = ReadSet::load(set.folder, "long");
    const DriverTable& driver = calibration.driver;
    double vref = calibration.comparator.vref_half_v;
    LaneDraws draws = draw_lane(assumptions);
    double nominal = best_code(driver, Side::pullup, calibration.line.impedance(calibration.comparator.strobe_rise_s), vref).code;
    if (nominal < 1 || nominal >= code_count - 2)
        throw ModelError(set.folder + ": the long line's code " + text(nominal) + " leaves no room for the sweep");
    int base = static_cast<int>(std::floor(nominal));

    struct Trial {
        double target;
        double offset_v;
    };
    std::vector<Trial> trials;
    for (int tenth = 0; tenth <= 10; ++tenth)
        for (double offset : {-40e-3, -20e-3, 0.0, 20e-3, 40e-3})
            trials.push_back(Trial{base + tenth / 10.0, offset});

    for (std::size_t first = 0; first < trials.size(); first += lane_width) {
        std::vector<double> ohms(lane_width);
        ComparatorInput comparator = calibration.comparator;
        std::vector<std::size_t> used;
        for (int line = 0; line < lane_width; ++line) {
            std::size_t index = std::min(first + static_cast<std::size_t>(line), trials.size() - 1);
            used.push_back(index);
            std::size_t dq = static_cast<std::size_t>(line);
            ohms[dq] = line_for_code(driver, trials[index].target, vref) / draws.line_scale[dq];
            comparator.offset[dq] = ComparatorOffset::reversing(trials[index].offset_v);
        }
        PlateauModel plateau(driver, constant_lines(ohms), comparator, assumptions);
        Link link(plateau, &read, assumptions, 20e-9);
        wake_up(link, 1);
        for (int line = 0; line < lane_width; ++line) {
            std::size_t dq = static_cast<std::size_t>(line);
            if (line > 0 && used[dq] == used[dq - 1]) continue;
            double ohm = plateau.line(line).impedance(0);
            int status = link.read_register(address::lines + 8 * line + address::cal_status);
            for (Side side : {Side::pullup, Side::pulldown}) {
                BestCode best = best_code(driver, side, ohm, vref);
                int reg = link.read_register(address::lines + 8 * line + (side == Side::pullup ? address::pullup : address::pulldown));
                double half_codes = units_of(reg) / 2.0;
                double error = std::fabs(half_codes - best.code);
                double allowed = 0.5 + (best.volts_per_code > 0 ? 3 * assumptions.comparator_noise_v / best.volts_per_code : 0);
                int side_status = side == Side::pullup ? status & 0x1F : (status >> 8) & 0x1F;
                tally.code_error = std::max(tally.code_error, error);
                std::ostringstream name;
                name << "sweep_" << set.name << "_" << side_name(side) << "_x" << text(trials[used[dq]].target)
                     << "_offset" << text(trials[used[dq]].offset_v * 1e3) << "mV";
                tally.record(name.str(), error <= allowed && side_status == 1,
                             "m/2 " + text(half_codes) + ", best code " + text(best.code) + ", error " + text(error) +
                                 " of " + text(allowed) + " LSB, status " + std::to_string(side_status));
            }
        }
    }
}

// OPEN LINES
// Open 50 ohm lines of 1 to 3 cm in 1 mm steps and a 6 pF load from block runs at each corner (open_line.sp),
// eight DQ on the same load. A side whose line at the comparator's sampling instant lies more than
// 12% from its plateau, or has no impedance there, is too short and must end with a failure status
// and the default code. Any other side must calibrate with good status within 12% of its plateau.
// The plateau is the 3 cm line's, whose reflection returns more than 80 ps after the strobe at
// every corner.

constexpr double plateau_row = 0.12;
std::vector<std::pair<std::string, double>> open_load_list()
{
    std::vector<std::pair<std::string, double>> loads;
    for (int length = 10; length <= 30; ++length) loads.push_back({"open_" + std::to_string(length) + "mm", length});
    loads.push_back({"lumped_6pf", 0});
    return loads;
}
const std::vector<std::pair<std::string, double>> open_loads = open_load_list();

struct OpenSide {
    bool too_short = false;
    double deviation = 0;       // line against its plateau at the sampling instant
    int failed = 0;             // DQ lines with a failure status and the default code
    int passed = 0;             // DQ lines with good status within the row
    int misses = 0;
    double worst_code_error = 0;  // LSB, against the plateau's best code, DQ with good status
    double worst_error = 0;       // of the setting's impedance against the plateau
    std::string statuses;
};

OpenSide open_side(Link& link, const PlateauModel& plateau, const Line& reference, const LaneDraws& draws,
                   Side side, double vref)
{
    const DriverTable& driver = plateau.driver();
    const ComparatorInput& comparator = plateau.comparator();
    double sample = side == Side::pullup ? comparator.strobe_rise_s
                                         : comparator.strobe_fall_s - comparator.sample_before_fall_s;
    OpenSide result;
    for (int line = 0; line < lane_width; ++line) {
        double scale = draws.line_scale[static_cast<std::size_t>(line)];
        double driver_ohm = driver.impedance(side, 8, false);
        double flat = reference.impedance(side, driver_ohm, sample) * scale;
        double own = plateau.line(line).impedance(side, driver_ohm, sample);
        double deviation = own / flat - 1;
        if (line == 0) result.deviation = deviation;
        bool too_short = !(std::fabs(deviation) <= plateau_row);
        result.too_short = result.too_short || too_short;

        int reg = link.read_register(address::lines + 8 * line + (side == Side::pullup ? address::pullup : address::pulldown));
        int status = link.read_register(address::lines + 8 * line + address::cal_status);
        status = side == Side::pullup ? status & 0x1F : (status >> 8) & 0x1F;
        int units = units_of(reg);
        double ohm = driver.impedance(side, units / 2, units % 2 != 0);
        double error = ohm / flat - 1;
        BestCode best = best_code(driver, side, flat, vref);
        double code_error = units / 2.0 - best.code;
        bool failed = status != 1 && units == 16;
        bool good = status == 1 && std::fabs(error) <= plateau_row;
        result.failed += failed;
        result.passed += good;
        if (too_short ? !failed : !good) ++result.misses;
        if (status == 1) {
            result.worst_code_error = std::max(result.worst_code_error, std::fabs(code_error));
            result.worst_error = std::max(result.worst_error, std::fabs(error));
        }
        result.statuses += (line ? " " : "") + std::to_string(status) + (status == 1 ? "/" + text(code_error) : "");
    }
    return result;
}

void open_line_sweep(Tally& tally, const CornerSet& set, const std::string& folder, const Assumptions& assumptions)
{
    CalibrationSet calibration = CalibrationSet::load(set.folder, "long");
    const DriverTable& driver = calibration.driver;
    double vref = calibration.comparator.vref_half_v;
    LaneDraws draws = draw_lane(assumptions);
    auto load_line = [&](const std::string& name) {
        InputFile file = InputFile::read(folder + "/" + name + ".txt", "line");
        check_same_corner(driver.corner(), file, set.folder + "/driver.txt");
        return Line(file, driver);
    };
    Line reference = load_line("open_30mm");

    double boundary = -1;
    int misses = 0;
    for (const auto& load : open_loads) {
        Line line = load_line(load.first);
        PlateauModel plateau(driver, std::vector<Line>(lane_width, line), calibration.comparator, assumptions);
        Link link(plateau, nullptr, assumptions, 20e-9);
        calibrate(link, 1);
        OpenSide up = open_side(link, plateau, reference, draws, Side::pullup, vref);
        OpenSide down = open_side(link, plateau, reference, draws, Side::pulldown, vref);
        int load_misses = up.misses + down.misses;
        misses += load_misses;
        bool calibrates = up.passed == lane_width && down.passed == lane_width;
        if (load.second > 0 && calibrates && boundary < 0) boundary = load.second;
        if (load.second > 0 && !calibrates) boundary = -1;

        std::ostringstream detail;
        for (const OpenSide* side : {&up, &down})
            detail << (side == &up ? "pullup" : ", pulldown") << " at the strobe "
                   << (std::isnan(side->deviation) ? std::string("unsolved") : text(100 * side->deviation) + "%")
                   << (side->too_short ? " (too short)" : "") << ", " << side->failed << " failed, " << side->passed
                   << " within 12%, status/code error " << side->statuses;
        detail << ", " << link.unsolved_comparisons() << " unsolved comparisons";
        tally.open_lines << "open_line " << set.name << " " << load.first << ": " << detail.str() << '\n';
        tally.record("open_line_" + set.name + "_" + load.first, load_misses == 0,
                     std::to_string(load_misses) + " DQ sides missed");
    }
    tally.open_misses += misses;
    tally.open_lines << format_figure("open_line_misses_" + set.name, misses) << '\n'
                     << format_figure("open_line_boundary_mm_" + set.name, boundary) << '\n';
}

// The logic must drop the gate while DQS still toggles at the receiver, and the receiver holds it
// open until its output has stayed low for the hold. That close must come after the burst's last
// DQS edge has passed the receiver and before the released pad comes back up through vref_dqs,
// or the release clocks the slicers once more. Times are from the request edge, pad crossings at
// the DQS response's own 50% point.
void gate_close_case(Tally& tally, const CornerSet& set, const std::string& channel, const Outcome& outcome)
{
    std::string name = "gate_close_" + set.name + "_" + channel;
    if (!outcome.wakeup.trained) {
        tally.record(name, false, "not trained");
        return;
    }
    ReadSet read = ReadSet::load(set.folder, channel);
    const ReadResponses& responses = read.responses;
    double ui = responses.ui_s;
    double start = outcome.timing.dram_preamble_s + responses.rise.crossing(0.5);
    double tap = read.ladder.tap_v[static_cast<std::size_t>(outcome.codes.vref_dqs & 0x3F)];
    double first_rise = start + preamble_low_ui * ui + read.receiver.rise_at(tap);
    double last_fall = start + (preamble_ui + prbs_burst_words * word_bits - 1) * ui + read.receiver.fall_at(tap);
    double low = responses.enable.level_before() + responses.enable.final_change();
    double fraction = (tap - low) / -responses.enable.final_change();
    double release = fraction > 0 && fraction < 1
        ? outcome.timing.dram_preamble_s + (preamble_ui + prbs_burst_words * word_bits + postamble_ui) * ui
              + responses.release.crossing(fraction) + read.receiver.rise_at(tap)
        : std::numeric_limits<double>::infinity();
    double drop = outcome.timing.gate_close_s + read.fifo.gate_delay_s;
    double close = std::max(drop, last_fall + read.receiver.hold_s);
    bool inside = drop > first_rise && drop < last_fall;
    tally.record(name, inside && close > last_fall && close < release,
                 "logic drops the gate " + text(drop * 1e9) + " ns, DQS toggles at the receiver output from "
                     + text(first_rise * 1e9) + " to " + text(last_fall * 1e9) + " ns, held gate closes "
                     + text(close * 1e9) + " ns, released pad through vref_dqs there " + text(release * 1e9) + " ns");
}

// DRAM DELAY SWEEP
// The DRAM delay moves the burst against the ck4 edges, which sets the gate slot, the read
// latency and the FIFO's capture margin at each DQS delay code. The step (2.13 ns) is 8/15 of
// the 4 ns cycle, and 8 and 15 share no factor, so the 15 delays of a seed (4.8 to 34.7 ns)
// fall once each on the multiples of 4/15 ns within the cycle. Each seed starts 4/60 ns later
// than the one before, so the four seeds meet the cycle every 67 ps, finer than the 0.1 ns of
// the first sweep (about 5 delay codes at slow and 9 at fast).
constexpr int sweep_delays = 15;
constexpr int sweep_seeds = 4;
constexpr double sweep_cycle_s = 4e-9;
constexpr double sweep_first_s = 4.8e-9;
constexpr double sweep_step_s = sweep_cycle_s * 8 / sweep_delays;
constexpr double sweep_seed_offset_s = sweep_cycle_s / (sweep_delays * sweep_seeds);

struct SweepTally {
    std::ostringstream cases;
    long wakeups = 0;
    long misses = 0;
    long train_errors = 0;
    long position_errors = 0;
    long untrained = 0;
    double longest_us = 0;
    int least_margin = delay_codes;  // trained DQS delay code to the nearer edge of its window
};

// A window wider than one UI holds two eyes and the bit edge between them, which only a check
// that passes a burst read one bit late would accept.
void sweep_point(SweepTally& tally, const CornerSet& set, const std::string& channel, int seed, double dram_delay,
                 double receiver_later_s, const std::string& name)
{
    Assumptions assumptions;
    assumptions.seed = static_cast<std::uint64_t>(seed);
    Outcome outcome = wake_and_read(set, channel, assumptions, dram_delay, channel == "long" ? 1 : 0, receiver_later_s);
    ReadSet read = ReadSet::load(set.folder, channel);
    int delay = outcome.codes.dqs_delay & 0x3F;
    int low = outcome.codes.delay_edges & 0x3F;
    int high = (outcome.codes.delay_edges >> 8) & 0x3F;
    double span = read.dqs_path.rise_s[static_cast<std::size_t>(high)] - read.dqs_path.rise_s[static_cast<std::size_t>(low)];
    bool pass = outcome.wakeup.trained && outcome.errors == 0 && in_position(outcome) && outcome.refused == 0
                && span < read.responses.ui_s;
    ++tally.wakeups;
    if (!pass) ++tally.misses;
    tally.train_errors += outcome.errors;
    tally.position_errors += outcome.timing.position_errors;
    if (!outcome.wakeup.trained) ++tally.untrained;
    if (outcome.wakeup.trained) {
        tally.longest_us = std::max(tally.longest_us, static_cast<double>(outcome.wakeup.cycles) * core_cycle_s * 1e6);
        tally.least_margin = std::min(tally.least_margin, std::min(delay - low, high - delay));
    }
    tally.cases << (pass ? "pass " : "miss ") << name << ": " << wakeup_text(outcome) << ", DQS delay " << delay
                << " in " << low << " to " << high << " (" << text(span * 1e12) << " ps), " << read_text(outcome) << '\n';
}

std::string sweep_name(const CornerSet& set, const std::string& channel, const std::string& what, int seed,
                       double dram_delay)
{
    return "sweep_" + set.name + "_" + channel + what + "_seed" + std::to_string(seed) + "_" + text(dram_delay * 1e9)
           + "ns";
}

}

int sweep_bench(const std::map<std::string, std::string>& options, std::ostream& output)
{
    auto cases = options.find("cases");
    auto corner = options.find("corner");
    if (cases == options.end() || corner == options.end())
        throw UsageError("options --cases and --corner are needed");
    if (corner->second != "tt" && corner->second != "slow" && corner->second != "fast")
        throw UsageError("--corner must be tt, slow or fast");
    CornerSet set{corner->second, cases->second + "/model_lane_" + corner->second};

    SweepTally tally;
    for (std::string channel : {"short", "long"})
        for (int seed = 1; seed <= sweep_seeds; ++seed) {
            long misses = tally.misses;
            for (int index = 0; index < sweep_delays; ++index) {
                double dram_delay = sweep_first_s + (seed - 1) * sweep_seed_offset_s + index * sweep_step_s;
                sweep_point(tally, set, channel, seed, dram_delay, 0, sweep_name(set, channel, "", seed, dram_delay));
            }
            output << format_figure("sweep_" + set.name + "_" + channel + "_seed" + std::to_string(seed) + "_misses",
                                    static_cast<double>(tally.misses - misses)) << '\n';
        }

    // On the slow set the short channel's bands lie at codes 6 to 10 and 40 to 42, where the
    // coarse codes 8 and 40 meet them. With the receiver 90 ps later they lie at 0 to 3 and 34
    // to 37, between the coarse codes, and a scan that accepts the next eye joins the two.
    if (set.name == "slow") {
        constexpr double receiver_later_s = 90e-12;
        long misses = tally.misses;
        for (int seed = 1; seed <= sweep_seeds; ++seed)
            for (double dram_delay : {7e-9, 11.27e-9, 17.8e-9, 26.33e-9})
                sweep_point(tally, set, "short", seed, dram_delay, receiver_later_s,
                            sweep_name(set, "short", "_receiver_late", seed, dram_delay));
        output << format_figure("sweep_slow_short_receiver_late_misses", static_cast<double>(tally.misses - misses))
               << '\n';
    }

    output << tally.cases.str()
           << format_figure("sweep_" + set.name + "_wakeups", static_cast<double>(tally.wakeups)) << '\n'
           << format_figure("sweep_" + set.name + "_misses", static_cast<double>(tally.misses)) << '\n'
           << format_figure("sweep_" + set.name + "_untrained", static_cast<double>(tally.untrained)) << '\n'
           << format_figure("sweep_" + set.name + "_train_errors", static_cast<double>(tally.train_errors)) << '\n'
           << format_figure("sweep_" + set.name + "_position_errors", static_cast<double>(tally.position_errors)) << '\n'
           << format_figure("sweep_" + set.name + "_wakeup_max_us", tally.longest_us) << '\n'
           << format_figure("sweep_" + set.name + "_least_margin_codes", tally.least_margin) << '\n';
    return 0;
}

int logic_bench(const std::map<std::string, std::string>& options, std::ostream& output)
{
    auto found = options.find("cases");
    if (found == options.end())
        throw UsageError("option --cases is needed");
    Assumptions assumptions;
    auto seed = options.find("seed");
    if (seed != options.end()) assumptions.seed = static_cast<std::uint64_t>(parse_integer(seed->second));
    std::vector<CornerSet> sets;
    for (std::string corner : {"tt", "slow", "fast"})
        sets.push_back(CornerSet{corner, found->second + "/model_lane_" + corner});

    Tally tally;
    for (const CornerSet& set : sets)
        for (std::string channel : {"long", "short"}) {
            Outcome outcome = corner_case(tally, set, channel, assumptions, 20e-9, "wakeup_" + set.name + "_" + channel);
            idle_case(tally, set, channel, outcome);
            gate_close_case(tally, set, channel, outcome);
        }
    short_line_case(tally, sets[1], assumptions);
    for (const CornerSet& set : sets) open_line_sweep(tally, set, found->second + "/open_lines_" + set.name, assumptions);
    lumped_case(tally, sets[1], assumptions);
    sweep_case(tally, sets[1], assumptions);
    sweep_case(tally, sets[2], assumptions);
    for (const CornerSet& set : sets) emphasis_case(tally, set, "short", assumptions);

    // The DRAM answers early and late, so that gate training opens the gate on the idle DQS
    // both before and after the burst.
    corner_case(tally, sets[0], "long", assumptions, 8e-9, "idle_dqs_early_tt");
    corner_case(tally, sets[0], "long", assumptions, 36e-9, "idle_dqs_late_tt");

    // one UI and one word (4 ns) later than the wake-up cases, then the sample point one and two
    // UI later
    alignment_case(tally, sets[0], assumptions, 20.5e-9, 0, "read_bit_later_tt");
    alignment_case(tally, sets[0], assumptions, 24e-9, 0, "read_word_later_tt");
    alignment_case(tally, sets[1], assumptions, 20.5e-9, 0, "read_bit_later_slow");
    alignment_case(tally, sets[1], assumptions, 24e-9, 0, "read_word_later_slow");
    alignment_case(tally, sets[0], assumptions, 20e-9, 500e-12, "read_lag_one_ui_more_tt");
    alignment_case(tally, sets[2], assumptions, 20e-9, 1e-9, "read_lag_two_ui_more_fast");

    print_assumptions(output, assumptions);
    output << tally.cases.str() << tally.open_lines.str()
           << format_figure("open_line_misses", tally.open_misses) << '\n'
           << format_figure("cal_code_error_lsb", tally.code_error) << '\n'
           << format_figure("short_line_flagged", tally.short_line_flagged && tally.open_misses == 0) << '\n'
           << format_figure("train_errors", static_cast<double>(tally.train_errors)) << '\n'
           << format_figure("position_errors", static_cast<double>(tally.position_errors)) << '\n'
           << format_figure("idle_code_error_mv", tally.idle_error_v * 1e3) << '\n'
           << format_figure("emphasis_comparisons", static_cast<double>(tally.emphasis_comparisons)) << '\n'
           << format_figure("misses", tally.misses) << '\n';
    return 0;
}
