#include "link.hpp"
#include "numbers.hpp"
#include "procedures.hpp"

#include <map>
#include <iostream>
#include <ostream>
#include <sstream>
#include <string>
#include <vector>

namespace {

void print_conditions(std::ostream& output, const std::string& prefix, const std::string& folder,
                      const std::string& channel)
{
    // kind and file of each input
    const std::vector<std::pair<std::string, std::string>> files = {
        {"driver", "driver"}, {"line", "line_" + channel}, {"comparator", "comparator"},
        {"read", "read_" + channel}, {"receiver", "receiver_" + channel}, {"dqs_path", "dqs_path"},
        {"dqs_pulse", "dqs_pulse"}, {"slicer", "slicer"}, {"ladder", "ladder"}, {"fifo", "fifo"}};
    for (const auto& [name, file] : files) {
        InputFile input = InputFile::read(folder + "/" + file + ".txt", name);
        Corner corner = file_corner(input);
        output << format_figure(prefix + name + "_vdd_v", corner.vdd) << '\n'
               << format_figure(prefix + name + "_temp_c", corner.temp_c) << '\n';
    }
}

// A read check at the present settings, recorded, with the logic's in-position counts over its
// sixteen bursts and the link's own count over the first burst's raw words
struct DriftRead {
    long errors = 0;
    long position_errors = 0;
    bool finished = false;
};

DriftRead drift_read(Link& link, double dram_delay_s)
{
    DriftRead result;
    link.record(true);
    ReadCheck check = read_check(link);
    link.record(false);
    result.errors = check.errors;
    result.finished = check.finished;
    TrainedCodes codes = link.codes();
    result.position_errors = read_timing(link, dram_delay_s, codes.gate).position_errors;
    return result;
}

void print_read(std::ostream& output, const std::string& prefix, const DriftRead& read)
{
    output << format_figure(prefix + "check_finished", read.finished) << '\n'
           << format_figure(prefix + "errors", static_cast<double>(read.errors)) << '\n'
           << format_figure(prefix + "position_errors", static_cast<double>(read.position_errors)) << '\n';
}

void print_delay(std::ostream& output, const std::string& prefix, const TrainedCodes& codes)
{
    output << format_figure(prefix + "dqs_delay", codes.dqs_delay & 0x3F) << '\n'
           << format_figure(prefix + "delay_low", codes.delay_edges & 0x3F) << '\n'
           << format_figure(prefix + "delay_high", (codes.delay_edges >> 8) & 0x3F) << '\n'
           << format_figure(prefix + "read_alignment", (codes.gate >> 12) & 0x7) << '\n'
           << format_figure(prefix + "gate_slot", codes.gate & 0x1F) << '\n'
           << format_figure(prefix + "read_latency", (codes.gate >> 8) & 0x7) << '\n'
           << format_figure(prefix + "vref_dqs", codes.vref_dqs & 0x3F) << '\n';
}

}

// TRAINING ON ONE SET, READS AND RETRAINING ON ANOTHER
// The lane wakes up on the inputs folder, its codes are retained across a reset of the logic as
// a host would keep them, and the read check, the retraining and the read check again run on the
// drifted folder. Calibration tracking in the retraining uses the drifted folder's driver, line
// and comparator.
int drift_command(const std::map<std::string, std::string>& options, std::ostream& output)
{
    auto get = [&](const std::string& key, const std::string& fallback) {
        auto found = options.find(key);
        if (found != options.end()) return found->second;
        if (fallback.empty()) throw UsageError("option --" + key + " is needed");
        return fallback;
    };
    std::string trained_folder = get("inputs", "");
    std::string drifted_folder = get("drifted", "");
    std::string channel = get("channel", "long");
    if (channel != "long" && channel != "short")
        throw UsageError("--channel must be long or short");
    std::string emphasis_text = get("emphasis", channel == "long" ? "1" : "0");
    if (emphasis_text != "0" && emphasis_text != "1")
        throw UsageError("--emphasis must be 0 or 1");
    int emphasis = emphasis_text == "1";
    Assumptions assumptions;
    long seed = parse_integer(get("seed", "1"));
    if (seed < 1)
        throw UsageError("--seed must be a positive integer");
    assumptions.seed = static_cast<std::uint64_t>(seed);
    double dram_delay = parse_number(get("dram-delay", "4.8e-9"));

    // TRAINING
    // One Verilated logic at a time: a second context beside a live one hangs on its lock, so
    // the trained link is gone before the drifted one is built.
    std::ostringstream figures;
    TrainedCodes codes;
    Wakeup first;
    {
        CalibrationSet calibration = CalibrationSet::load(trained_folder, channel);
        ReadSet read = ReadSet::load(trained_folder, channel, true);
        PlateauModel plateau(calibration.driver, std::vector<Line>(lane_width, calibration.line),
                             calibration.comparator, assumptions);
        Link trained_link(plateau, &read, assumptions, dram_delay);
        first = wake_up(trained_link, emphasis);
        codes = trained_link.codes();
        figures << format_figure("trained", first.trained) << '\n'
                << format_figure("status", first.status) << '\n'
                << format_figure("wakeup_us", static_cast<double>(first.cycles) * core_cycle_s * 1e6) << '\n';
        print_delay(figures, "trained_", codes);
        if (first.trained) print_read(figures, "trained_", drift_read(trained_link, dram_delay));
    }
    bool usable = first.trained;

    // DRIFT
    CalibrationSet drifted_calibration = CalibrationSet::load(drifted_folder, channel);
    ReadSet drifted_read = ReadSet::load(drifted_folder, channel, true);
    PlateauModel drifted_plateau(drifted_calibration.driver, std::vector<Line>(lane_width, drifted_calibration.line),
                                 drifted_calibration.comparator, assumptions);
    Link link(drifted_plateau, &drifted_read, assumptions, dram_delay);
    if (usable) {
        link.reset();
        link.write_register(address::mode, emphasis);
        link.restore(codes);
        print_read(figures, "before_", drift_read(link, dram_delay));

        link.clear_phases();
        long cycles = link.run(command_retrain, wakeup_limit);
        bool retrained = cycles >= 0 && link.trained();
        int status = link.read_register(address::status);
        int centring = link.read_register(address::centring);
        TrainedCodes after_codes = link.codes();
        figures << format_figure("retrained", retrained) << '\n'
                << format_figure("retrain_status", status) << '\n'
                << format_figure("retrain_centring_status", centring & 0x7F) << '\n'
                << format_figure("retrain_us", static_cast<double>(cycles < 0 ? wakeup_limit : cycles) * core_cycle_s * 1e6)
                << '\n'
                << format_figure("retrain_tracking_us", static_cast<double>(link.phases().tracking) * core_cycle_s * 1e6)
                << '\n'
                << format_figure("retrain_gate_us", static_cast<double>(link.phases().gate) * core_cycle_s * 1e6) << '\n'
                << format_figure("retrain_full_centring", link.phases().gate > 0) << '\n';
        print_delay(figures, "retrain_", after_codes);
        DriftRead after = drift_read(link, dram_delay);
        print_read(figures, "after_", after);
        figures << format_figure("trained_with_errors", retrained && (after.errors > 0 || after.position_errors > 0))
                << '\n';
    }

    print_assumptions(output, assumptions);
    output << format_figure("dram_delay_ps", dram_delay * 1e12) << '\n'
           << format_figure("emphasis_requested", emphasis) << '\n';
    print_conditions(output, "trained_", trained_folder, channel);
    print_conditions(output, "drifted_", drifted_folder, channel);
    output << figures.str();
    if (!usable) {
        std::cerr << "sucal_link: the wake-up on " << trained_folder << " ended untrained, status 0x" << std::hex
                  << first.status << std::dec << ", so nothing was retained to retrain from\n";
        return 1;
    }
    return 0;
}
