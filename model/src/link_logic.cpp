#include "link.hpp"
#include "numbers.hpp"

#include <algorithm>
#include <cmath>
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

void corner_case(Tally& tally, const CornerSet& set, const std::string& channel, const Assumptions& assumptions,
                 double dram_delay, const std::string& name)
{
    CalibrationSet calibration = CalibrationSet::load(set.folder, channel);
    ReadSet read = ReadSet::load(set.folder, channel);
    PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, calibration.line), calibration.comparator,
                         assumptions);
    Link link(plateau, read, assumptions, dram_delay);
    Wakeup wakeup = wake_up(link);
    long errors = check_bits;
    if (wakeup.trained) errors = read_check(link).errors;
    tally.train_errors += errors;
    tally.record(name, wakeup.trained && errors == 0,
                 std::string(wakeup.trained ? "trained" : "not trained") + " in " +
                 text(static_cast<double>(wakeup.cycles) * core_cycle_s * 1e6) + " us, status " +
                 std::to_string(wakeup.status) + ", " + std::to_string(errors) + " read errors" +
                 (wakeup.trained ? "" : " (every checked bit counted)"));
}

void short_line_case(Tally& tally, const CornerSet& set, const Assumptions& assumptions)
{
    constexpr int open = 3;
    CalibrationSet calibration = CalibrationSet::load(set.folder, "long");
    ReadSet read = ReadSet::load(set.folder, "long");
    std::vector<Line> lines(lane_width, calibration.line);
    lines[open] = open_line();
    PlateauModel plateau(calibration.driver, lines, calibration.comparator, assumptions);
    Link link(plateau, read, assumptions, 20e-9);
    Wakeup wakeup = wake_up(link);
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
    Link link(plateau, read, assumptions, 20e-9);
    Wakeup wakeup = wake_up(link);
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
            comparator.offset_v[dq] = trials[index].offset_v;
        }
        PlateauModel plateau(driver, constant_lines(ohms), comparator, assumptions);
        Link link(plateau, read, assumptions, 20e-9);
        wake_up(link);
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
        for (std::string channel : {"long", "short"})
            corner_case(tally, set, channel, assumptions, 20e-9, "wakeup_" + set.name + "_" + channel);
    short_line_case(tally, sets[1], assumptions);
    lumped_case(tally, sets[1], assumptions);
    sweep_case(tally, sets[1], assumptions);
    sweep_case(tally, sets[2], assumptions);

    // The DRAM answers early and late, so that gate training opens the gate on the idle DQS
    // both before and after the burst.
    corner_case(tally, sets[0], "long", assumptions, 8e-9, "idle_dqs_early_tt");
    corner_case(tally, sets[0], "long", assumptions, 36e-9, "idle_dqs_late_tt");

    print_assumptions(output, assumptions);
    output << tally.cases.str()
           << format_figure("cal_code_error_lsb", tally.code_error) << '\n'
           << format_figure("short_line_flagged", tally.short_line_flagged) << '\n'
           << format_figure("train_errors", static_cast<double>(tally.train_errors)) << '\n'
           << format_figure("misses", tally.misses) << '\n';
    return 0;
}
