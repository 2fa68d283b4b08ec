#include "link.hpp"
#include "numbers.hpp"
#include "procedures.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

namespace {


// OPTIONS

std::map<std::string, std::string> options_of(const std::vector<std::string>& words,
                                              const std::vector<std::string>& allowed)
{
    std::map<std::string, std::string> options;
    for (std::size_t index = 1; index < words.size(); index += 2) {
        std::string key = words[index].rfind("--", 0) == 0 ? words[index].substr(2) : "";
        if (std::find(allowed.begin(), allowed.end(), key) == allowed.end())
            throw UsageError("unknown option '" + words[index] + "'");
        if (index + 1 >= words.size())
            throw UsageError("option " + words[index] + " needs a value");
        options[key] = words[index + 1];
    }
    return options;
}

std::string option(const std::map<std::string, std::string>& options, const std::string& key)
{
    auto found = options.find(key);
    if (found == options.end())
        throw UsageError("option --" + key + " is needed");
    return found->second;
}

std::string option(const std::map<std::string, std::string>& options, const std::string& key,
                   const std::string& fallback)
{
    auto found = options.find(key);
    return found == options.end() ? fallback : found->second;
}

Assumptions assumptions_of(const std::map<std::string, std::string>& options)
{
    Assumptions assumptions;
    long seed = parse_integer(option(options, "seed", "1"));
    if (seed < 1)
        throw UsageError("--seed must be a positive integer");
    assumptions.seed = static_cast<std::uint64_t>(seed);
    return assumptions;
}

void print_phases(std::ostream& output, const std::string& prefix, const PhaseCycles& phases, long total)
{
    auto share = [&](const std::string& name, long cycles) {
        output << format_figure(prefix + name + "_us", static_cast<double>(cycles) * core_cycle_s * 1e6) << '\n'
               << format_figure(prefix + name + "_percent", total > 0 ? 100.0 * static_cast<double>(cycles) / static_cast<double>(total) : 0)
               << '\n';
    };
    for (int line = 0; line < lane_width; ++line)
        share("calibration_dq" + std::to_string(line), phases.calibration[static_cast<std::size_t>(line)]);
    share("idle_level", phases.level);
    share("gate", phases.gate);
    share("read_latency", phases.latency);
    share("delay", phases.delay);
    share("vref", phases.vref);
    share("read_alignment", phases.alignment);
    share("duty_cycle", phases.duty);
    share("check", phases.check);
    share("tracking", phases.tracking);
    share("other", phases.other);
}

// Codes in the form that the lane bench reads: kind = codes, then one "name = value" a line.
void print_calibration_codes(std::ostream& output, const TrainedCodes& codes)
{
    for (int line = 0; line < lane_width; ++line) {
        std::size_t index = static_cast<std::size_t>(line);
        std::string dq = "dq" + std::to_string(line) + "_";
        int pullup = units_of(codes.pullup_reg[index]);
        int pulldown = units_of(codes.pulldown_reg[index]);
        output << format_figure(dq + "pullup_m", pullup) << '\n'
               << format_figure(dq + "pullup_legs", pullup / 2) << '\n'
               << format_figure(dq + "pullup_half", pullup % 2) << '\n'
               << format_figure(dq + "pulldown_m", pulldown) << '\n'
               << format_figure(dq + "pulldown_legs", pulldown / 2) << '\n'
               << format_figure(dq + "pulldown_half", pulldown % 2) << '\n'
               << format_figure(dq + "pullup_code_order0", codes.pullup_reg[index] & 0xF) << '\n'
               << format_figure(dq + "pullup_code_order1", (codes.pullup_reg[index] >> 4) & 0xF) << '\n'
               << format_figure(dq + "pulldown_code_order0", codes.pulldown_reg[index] & 0xF) << '\n'
               << format_figure(dq + "pulldown_code_order1", (codes.pulldown_reg[index] >> 4) & 0xF) << '\n'
               << format_figure(dq + "pullup_status", codes.pullup_status[index]) << '\n'
               << format_figure(dq + "pulldown_status", codes.pulldown_status[index]) << '\n'
               << format_figure(dq + "term_pullup_legs", codes.term_pullup[index] / 2) << '\n'
               << format_figure(dq + "term_pullup_half", codes.term_pullup[index] % 2) << '\n'
               << format_figure(dq + "term_pulldown_legs", codes.term_pulldown[index] / 2) << '\n'
               << format_figure(dq + "term_pulldown_half", codes.term_pulldown[index] % 2) << '\n';
    }
}

void print_read_codes(std::ostream& output, const TrainedCodes& codes)
{
    for (int line = 0; line < lane_width; ++line) {
        std::string dq = "dq" + std::to_string(line) + "_";
        output << format_figure(dq + "vref_rise", codes.vref[static_cast<std::size_t>(line)] & 0x3F) << '\n'
               << format_figure(dq + "vref_fall", (codes.vref[static_cast<std::size_t>(line)] >> 8) & 0x3F) << '\n';
    }
    output << format_figure("gate_slot", codes.gate & 0x1F) << '\n'
           << format_figure("read_latency", (codes.gate >> 8) & 0x7) << '\n'
           << format_figure("read_alignment", (codes.gate >> 12) & 0x7) << '\n'
           << format_figure("dqs_delay", codes.dqs_delay & 0x3F) << '\n'
           << format_figure("vref_dqs", codes.vref_dqs & 0x3F) << '\n'
           << format_figure("delay_low", codes.delay_edges & 0x3F) << '\n'
           << format_figure("delay_high", (codes.delay_edges >> 8) & 0x3F) << '\n';
}

struct Run {
    std::string folder;
    std::string channel;
    int emphasis = 0;
    Assumptions assumptions;
};

Run run_of(const std::map<std::string, std::string>& options)
{
    Run run;
    run.folder = option(options, "inputs");
    run.channel = option(options, "channel");
    if (run.channel != "long" && run.channel != "short")
        throw UsageError("--channel must be long or short");
    // The lanes' write modes: de-emphasis on the long channel, none on the short one
    std::string emphasis = option(options, "emphasis", run.channel == "long" ? "1" : "0");
    if (emphasis != "0" && emphasis != "1")
        throw UsageError("--emphasis must be 0 or 1");
    run.emphasis = emphasis == "1";
    run.assumptions = assumptions_of(options);
    return run;
}

// The lane's read timing of a recorded burst, names under a prefix
void print_read_timing(std::ostream& output, const std::string& prefix, const ReadTiming& timing)
{
    output << format_figure(prefix + "gate_open_s", timing.gate_open_s) << '\n'
           << format_figure(prefix + "gate_close_s", timing.gate_close_s) << '\n';
    if (timing.fifo_released)
        output << format_figure(prefix + "fifo_reset_release_s", timing.fifo_release_s) << '\n';
    output << format_figure(prefix + "read_first_s", timing.read_first_s) << '\n'
           << format_figure(prefix + "read_word_first", timing.read_word_first) << '\n'
           << format_figure(prefix + "read_words", timing.read_words) << '\n';
}

void write_codes(const std::string& path, const std::string& text)
{
    std::ofstream file(path);
    file << text;
    if (!file)
        throw ModelError("cannot write " + path);
}

std::string codes_head(const Run& run, const CalibrationSet& calibration)
{
    std::ostringstream head;
    head << "kind = codes\nchannel = " << run.channel << '\n'
         << format_figure("vdd_v", calibration.driver.vdd()) << '\n'
         << format_figure("temp_c", calibration.driver.corner().temp_c) << '\n';
    return head.str();
}

// A comparison with the taps on is outside the driver table, so a run that asked for one fails.
int emphasis_status(const Link& link)
{
    if (link.emphasis_comparisons() == 0) return 0;
    std::cerr << "sucal_link: " << link.emphasis_comparisons()
              << " comparisons came with dq_emphasis high and were refused; the model has no driver table with "
                 "the de-emphasis taps\n";
    return 1;
}

// CALIBRATION ONLY

int calibrate_command(const std::map<std::string, std::string>& options, std::ostream& output)
{
    Run run = run_of(options);
    std::string codes_path = option(options, "codes");
    CalibrationSet calibration = CalibrationSet::load(run.folder, run.channel);
    PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, calibration.line), calibration.comparator,
                         run.assumptions);
    Link link(plateau, nullptr, run.assumptions, 0);
    Wakeup result = calibrate(link, run.emphasis);
    TrainedCodes codes = link.codes();

    std::ostringstream figures;
    figures << format_figure("calibrated", result.trained) << '\n'
            << format_figure("status", result.status) << '\n'
            << format_figure("cal_emphasis", result.cal_emphasis) << '\n'
            << format_figure("calibration_us", static_cast<double>(result.cycles) * core_cycle_s * 1e6) << '\n'
            << format_figure("comparisons", static_cast<double>(link.comparisons())) << '\n'
            << format_figure("comparisons_with_wrong_settings", static_cast<double>(link.wrong_settings())) << '\n';
    print_calibration_codes(figures, codes);
    write_codes(codes_path, codes_head(run, calibration) + figures.str());

    print_assumptions(output, run.assumptions);
    print_draws(output, draw_lane(run.assumptions));
    output << format_figure("emphasis_requested", run.emphasis) << '\n' << figures.str();
    return emphasis_status(link);
}

// WAKE-UP, READ CHECK AND RETRAINING ON ONE CHANNEL

int wakeup(const std::map<std::string, std::string>& options, std::ostream& output)
{
    Run run = run_of(options);
    double dram_delay = parse_number(option(options, "dram-delay", "20e-9"));
    CalibrationSet calibration = CalibrationSet::load(run.folder, run.channel);
    ReadSet read = ReadSet::load(run.folder, run.channel);
    check_same_corner(calibration.driver.corner(), InputFile::read(run.folder + "/read_" + run.channel + ".txt", "read"),
                      run.folder + "/driver.txt");
    PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, calibration.line), calibration.comparator,
                         run.assumptions);
    Link link(plateau, &read, run.assumptions, dram_delay);
    std::ofstream trace;
    if (!option(options, "trace", "").empty()) {
        trace.open(option(options, "trace"));
        link.trace(&trace);
    }

    std::ostringstream figures;
    std::ostringstream codes_lines;
    bool lost_lag = false;
    Wakeup first = wake_up(link, run.emphasis);
    bool write_emphasis = link.dq_emphasis();
    figures << format_figure("trained", first.trained) << '\n'
            << format_figure("status", first.status) << '\n'
            << format_figure("centring_status", link.read_register(address::centring)) << '\n';
    if (first.trained) {
        figures << format_figure("wakeup_us", static_cast<double>(first.cycles) * core_cycle_s * 1e6) << '\n';
    } else {
        // The sequence ended without training, so the time to trained is longer than the whole run.
        std::cerr << "sucal_link: wake-up on the " << run.channel << " channel ended untrained, status 0x" << std::hex
                  << first.status << std::dec << "; wakeup_us is the simulated span\n";
        figures << format_figure("wakeup_us", static_cast<double>(wakeup_limit) * core_cycle_s * 1e6) << '\n';
    }
    print_phases(figures, "wakeup_", first.phases, first.cycles);
    figures << format_figure("comparisons", static_cast<double>(link.comparisons())) << '\n'
            << format_figure("comparisons_with_wrong_settings", static_cast<double>(link.wrong_settings())) << '\n';
    TrainedCodes codes = link.codes();
    int idle_code = codes.idle & 0x3F;
    codes_lines << format_figure("write_emphasis", write_emphasis) << '\n'
                << format_figure("cal_emphasis", first.cal_emphasis) << '\n'
                << format_figure("idle_code", idle_code) << '\n'
                << format_figure("idle_v", link.lane().idle_level()) << '\n';
    print_calibration_codes(codes_lines, codes);
    print_read_codes(codes_lines, codes);
    figures << format_figure("idle_tap_v", link.lane().tap(idle_code)) << '\n'
            << format_figure("level_offset_v", read.receiver.level_offset_v) << '\n';

    if (first.trained) {
        link.record(true);
        ReadCheck check = read_check(link);
        link.record(false);
        int lag = 0;
        bool lag_found = link.lane().sample_lag(lag);
        ReadTiming timing = read_timing(link, dram_delay, codes.gate);
        figures << format_figure("read_check_finished", check.finished) << '\n'
                << format_figure("train_errors", static_cast<double>(check.errors)) << '\n'
                << format_figure("read_position_errors", static_cast<double>(timing.position_errors)) << '\n';
        if (lag_found) codes_lines << format_figure("sample_lag_ui", lag) << '\n';
        else lost_lag = true;
        codes_lines << format_figure("dram_preamble_s", timing.dram_preamble_s) << '\n';
        print_read_timing(codes_lines, "", timing);

        // FIRST DELAY SCAN
        // The settings the centring held in its first DQS delay scan, at the coarse code of the
        // trained eye, read again through a check after a reset. The lane reads them on transistors.
        FirstScan scan = link.first_scan();
        if (!scan.seen)
            throw ModelError("the wake-up trained without a first DQS delay scan");
        TrainedCodes first = codes;
        first.vref_dqs = scan.vref_dqs;
        first.vref = scan.vref;
        first.gate = scan.gate;
        first.dqs_delay = std::min(56, 8 * static_cast<int>(std::lround((codes.dqs_delay & 0x3F) / 8.0)));
        link.reset();
        link.write_register(address::mode, run.emphasis);
        link.restore(first);
        link.record(true);
        ReadCheck first_check = read_check(link);
        link.record(false);
        ReadTiming first_timing = read_timing(link, dram_delay, first.gate);
        figures << format_figure("first_scan_check_finished", first_check.finished) << '\n'
                << format_figure("first_scan_errors", static_cast<double>(first_check.errors)) << '\n'
                << format_figure("first_scan_position_errors", static_cast<double>(first_timing.position_errors)) << '\n';
        codes_lines << format_figure("first_vref_dqs", first.vref_dqs & 0x3F) << '\n'
                    << format_figure("first_dq0_vref_rise", first.vref[0] & 0x3F) << '\n'
                    << format_figure("first_dq0_vref_fall", (first.vref[0] >> 8) & 0x3F) << '\n'
                    << format_figure("first_gate_slot", first.gate & 0x1F) << '\n'
                    << format_figure("first_read_latency", (first.gate >> 8) & 0x7) << '\n'
                    << format_figure("first_read_alignment", (first.gate >> 12) & 0x7) << '\n'
                    << format_figure("first_dqs_delay", first.dqs_delay) << '\n';
        print_read_timing(codes_lines, "first_", first_timing);

        // retained codes across a reset of the logic, with MODE written again as a host would
        link.reset();
        link.write_register(address::mode, run.emphasis);
        link.restore(codes);
        link.clear_phases();
        long cycles = link.run(command_retrain, wakeup_limit);
        bool retrained = cycles >= 0 && link.trained();
        figures << format_figure("retrained", retrained) << '\n'
                << format_figure("retrain_us", static_cast<double>(cycles < 0 ? wakeup_limit : cycles) * core_cycle_s * 1e6)
                << '\n'
                << format_figure("retrain_idle_code", link.read_register(address::idle) & 0x3F) << '\n'
                << format_figure("retrain_write_emphasis", link.dq_emphasis()) << '\n';
        print_phases(figures, "retrain_", link.phases(), cycles < 0 ? wakeup_limit : cycles);
        ReadCheck after = read_check(link);
        figures << format_figure("retrain_errors", static_cast<double>(after.errors)) << '\n';
    } else {
        // no retained codes to retrain from
        figures << format_figure("retrained", 0) << '\n'
                << format_figure("retrain_us", static_cast<double>(wakeup_limit) * core_cycle_s * 1e6) << '\n';
    }
    figures << format_figure("bursts", static_cast<double>(link.bursts())) << '\n'
            << format_figure("emphasis_comparisons", static_cast<double>(link.emphasis_comparisons())) << '\n';

    std::string codes_path = option(options, "codes", "");
    if (!codes_path.empty()) write_codes(codes_path, codes_head(run, calibration) + format_figure("trained", first.trained) + "\n"
                                                       + codes_lines.str());

    print_assumptions(output, run.assumptions);
    print_draws(output, draw_lane(run.assumptions));
    output << format_figure("dram_delay_ps", dram_delay * 1e12) << '\n'
           << format_figure("emphasis_requested", run.emphasis) << '\n'
           << figures.str() << codes_lines.str();
    if (lost_lag) {
        std::cerr << "sucal_link: no rise slicer clock of the read check came from the first preamble edge, so the "
                     "model has no sample lag\n";
        return 1;
    }
    return emphasis_status(link);
}

}

int logic_bench(const std::map<std::string, std::string>& options, std::ostream& output);
int sweep_bench(const std::map<std::string, std::string>& options, std::ostream& output);
int drift_command(const std::map<std::string, std::string>& options, std::ostream& output);

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    const std::string usage =
        "usage: sucal_link wakeup --inputs FOLDER --channel long|short [--emphasis 0|1] [--seed N] [--dram-delay S] "
        "[--codes FILE] [--trace FILE]\n"
        "       sucal_link calibrate --inputs FOLDER --channel long|short [--emphasis 0|1] [--seed N] --codes FILE\n"
        "       sucal_link logic --cases FOLDER [--seed N]\n"
        "       sucal_link sweep --cases FOLDER --corner tt|slow|fast\n"
        "       sucal_link drift --inputs FOLDER --drifted FOLDER [--channel long|short] [--emphasis 0|1] [--seed N] "
        "[--dram-delay S]";
    try {
        if (words.empty())
            throw UsageError(usage);
        std::ostringstream figures;
        int status = 0;
        if (words.front() == "wakeup")
            status = wakeup(options_of(words, {"inputs", "channel", "emphasis", "seed", "dram-delay", "codes", "trace"}),
                            figures);
        else if (words.front() == "calibrate")
            status = calibrate_command(options_of(words, {"inputs", "channel", "emphasis", "seed", "codes"}), figures);
        else if (words.front() == "drift")
            status = drift_command(options_of(words, {"inputs", "drifted", "channel", "emphasis", "seed", "dram-delay"}),
                                   figures);
        else if (words.front() == "logic")
            status = logic_bench(options_of(words, {"cases", "seed"}), figures);
        else if (words.front() == "sweep")
            status = sweep_bench(options_of(words, {"cases", "corner"}), figures);
        else
            throw UsageError(usage);
        std::cout << figures.str();
        return status;
    } catch (const UsageError& error) {
        std::cerr << "sucal_link: " << error.what() << '\n';
        return 2;
    } catch (const ModelError& error) {
        std::cerr << "sucal_link: " << error.what() << '\n';
        return 1;
    } catch (const MeasureError& error) {
        std::cerr << "sucal_link: " << error.what() << '\n';
        return 1;
    }
}
