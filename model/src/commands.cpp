#include "commands.hpp"

#include "calibration.hpp"
#include "numbers.hpp"
#include "procedures.hpp"
#include "sequence.hpp"
#include "write.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <ostream>
#include <sstream>

namespace {

// OPTIONS

class Options {
public:
    Options(const std::vector<std::string>& words, const std::vector<std::string>& allowed)
    {
        for (std::size_t index = 1; index < words.size(); index += 2) {
            const std::string& name = words[index];
            if (name.rfind("--", 0) != 0)
                throw UsageError("expected an option, got '" + name + "'");
            std::string key = name.substr(2);
            if (std::find(allowed.begin(), allowed.end(), key) == allowed.end())
                throw UsageError("unknown option " + name);
            if (index + 1 >= words.size())
                throw UsageError("option " + name + " needs a value");
            if (values_.count(key))
                throw UsageError("option " + name + " given twice");
            values_[key] = words[index + 1];
        }
    }

    bool has(const std::string& key) const { return values_.count(key) != 0; }

    std::string text(const std::string& key) const
    {
        auto found = values_.find(key);
        if (found == values_.end())
            throw UsageError("option --" + key + " is needed");
        return found->second;
    }

    std::string text(const std::string& key, const std::string& fallback) const
    {
        return has(key) ? text(key) : fallback;
    }

    double number(const std::string& key, double fallback) const
    {
        return has(key) ? parse_number(text(key)) : fallback;
    }

    long integer(const std::string& key, long low, long high) const
    {
        long value = parse_integer(text(key));
        if (value < low || value > high)
            throw UsageError("--" + key + " must lie between " + std::to_string(low) + " and " + std::to_string(high));
        return value;
    }

    long integer(const std::string& key, long low, long high, long fallback) const
    {
        return has(key) ? integer(key, low, high) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

Assumptions assumptions_of(const Options& options)
{
    Assumptions assumptions;
    assumptions.seed = static_cast<std::uint64_t>(options.integer("seed", 1, 999999999, 1));
    return assumptions;
}

Side side_of(const std::string& text)
{
    if (text == "pullup") return Side::pullup;
    if (text == "pulldown") return Side::pulldown;
    throw UsageError("--side must be pullup or pulldown, not '" + text + "'");
}

std::string channel_of(const Options& options)
{
    std::string channel = options.text("channel");
    if (channel != "long" && channel != "short")
        throw UsageError("--channel must be long or short, not '" + channel + "'");
    return channel;
}

const std::vector<std::string> common = {"inputs", "channel", "seed"};

std::vector<std::string> with_common(std::vector<std::string> keys)
{
    keys.insert(keys.end(), common.begin(), common.end());
    return keys;
}

// PLATEAU

void plateau(const Options& options, std::ostream& output)
{
    CalibrationSet set = CalibrationSet::load(options.text("inputs"), channel_of(options));
    Assumptions assumptions = assumptions_of(options);
    PlateauModel model(set.driver, std::vector<Line>(lane_width, set.line), set.comparator, assumptions);
    PlateauTrial trial;
    trial.line = static_cast<int>(options.integer("line", 0, lane_width - 1, 0));
    trial.side = side_of(options.text("side"));
    trial.code = static_cast<int>(options.integer("code", 0, code_count - 1));
    trial.half = options.integer("half", 0, 1, 0) != 0;
    trial.swap = options.integer("swap", 0, 1, 0) != 0;
    trial.early = options.integer("early", 0, 1, 0) != 0;
    PlateauResult result = model.decide(trial);

    print_assumptions(output, assumptions);
    output << format_figure("decision", result.decision) << '\n'
           << format_figure("stronger", PlateauModel::stronger(trial.side, trial.swap, result.decision)) << '\n'
           << format_figure("plateau_v", result.plateau_v) << '\n'
           << format_figure("line_ohm", result.line_ohm) << '\n'
           << format_figure("strobe_ps", result.strobe_s * 1e12) << '\n'
           << format_figure("sample_ps", result.sample_s * 1e12) << '\n';
}

// CALIBRATION

void calibrate(const Options& options, std::ostream& output)
{
    CalibrationSet set = CalibrationSet::load(options.text("inputs"), channel_of(options));
    Assumptions assumptions = assumptions_of(options);
    PlateauModel model(set.driver, std::vector<Line>(lane_width, set.line), set.comparator, assumptions);

    std::ostringstream figures;
    double worst = 0;
    long comparisons = 0;
    int bracket_failures = 0;
    int no_plateau = 0;
    for (int line = 0; line < lane_width; ++line) {
        std::string dq = "dq" + std::to_string(line);
        double target = model.line(line).impedance(target_delay_s);
        figures << format_figure(dq + "_target_ohm", target) << '\n';
        for (Side side : {Side::pullup, Side::pulldown}) {
            SearchResult search = reference_search(model, line, side);
            std::string name = dq + "_" + side_name(side);
            double ohm = set.driver.impedance(side, search.units / 2, search.units % 2 != 0);
            double error = 100 * (ohm - target) / target;
            comparisons += search.comparisons;
            bracket_failures += search.bracket_failed;
            no_plateau += search.no_plateau;
            if (!search.bracket_failed) worst = std::max(worst, std::fabs(error));
            figures << format_figure(name + "_bracket_failed", search.bracket_failed) << '\n'
                    << format_figure(name + "_no_plateau", search.no_plateau) << '\n'
                    << format_figure(name + "_code_swap0", search.found[0]) << '\n'
                    << format_figure(name + "_code_swap1", search.found[1]) << '\n'
                    << format_figure(name + "_units", search.units) << '\n'
                    << format_figure(name + "_ohm", ohm) << '\n'
                    << format_figure(name + "_error_percent", error) << '\n';
        }
    }
    print_assumptions(output, assumptions);
    print_draws(output, draw_lane(assumptions));
    output << figures.str() << format_figure("bracket_failed_sides", bracket_failures) << '\n'
           << format_figure("no_plateau_sides", no_plateau) << '\n'
           << format_figure("worst_error_percent", worst) << '\n'
           << format_figure("comparisons", static_cast<double>(comparisons)) << '\n';
}

// WRITE

void write(const Options& options, std::ostream& output)
{
    std::string channel = channel_of(options);
    WriteModel model(InputFile::read(options.text("inputs") + "/write_" + channel + ".txt", "write"));
    if (model.channel() != channel)
        throw ModelError("write inputs are for the " + model.channel() + " channel, " + channel + " was asked for");
    Assumptions assumptions = assumptions_of(options);
    int pullup = static_cast<int>(options.integer("pullup", 0, 31));
    int pulldown = static_cast<int>(options.integer("pulldown", 0, 31));
    double rate = options.number("rate", 1e-12);
    if (!(rate > 0 && rate < 0.1))
        throw UsageError("--rate must lie between 0 and 0.1");
    LaneDraws draws = draw_lane(assumptions);
    std::vector<double> skews(draws.skew_s.begin(), draws.skew_s.end());
    long lead = options.integer("lead-zeros", 0, 1000, 0);
    WriteResult result = model.evaluate(pullup, pulldown, skews, assumptions, rate, lead);

    std::ostringstream figures;
    double setup = 1e9;
    double hold = 1e9;
    double worst_rate = 0;
    for (int line = 0; line < lane_width; ++line) {
        const WriteLine& sampled = result.lines[static_cast<std::size_t>(line)];
        std::string dq = "dq" + std::to_string(line);
        figures << format_figure(dq + "_setup_margin_ps", sampled.setup_margin_s * 1e12) << '\n'
                << format_figure(dq + "_hold_margin_ps", sampled.hold_margin_s * 1e12) << '\n';
        setup = std::min(setup, sampled.setup_margin_s);
        hold = std::min(hold, sampled.hold_margin_s);
        worst_rate = std::max(worst_rate, sampled.rate_at_dqs);
    }
    print_assumptions(output, assumptions);
    print_draws(output, draws);
    output << format_figure("rate_target", rate) << '\n'
           << format_figure("lead_zeros", static_cast<double>(lead)) << '\n'
           << format_figure("emphasis", model.emphasis() ? 1 : 0) << '\n'
           << format_figure("bits", prbs7_period) << '\n'
           << format_figure("delay_ps", result.delay_s * 1e12) << '\n'
           << format_figure("eye_height_mv", result.eye_height_v * 1e3) << '\n'
           << format_figure("eye_width_ui", result.eye_width_ui) << '\n'
           << format_figure("eye_centre_ui", result.eye_centre_ui) << '\n'
           << format_figure("eye_errors", static_cast<double>(result.eye_errors)) << '\n'
           << format_figure("dqs_rise_ui", result.dqs_rise_ui) << '\n'
           << format_figure("dqs_fall_ui", result.dqs_fall_ui) << '\n'
           << format_figure("margin_height_mv", result.rate_height_v * 1e3) << '\n'
           << format_figure("margin_width_ui", result.rate_width_ui) << '\n'
           << format_figure("margin_low_ui", result.rate_low_ui) << '\n'
           << format_figure("margin_high_ui", result.rate_high_ui) << '\n'
           << figures.str()
           << format_figure("setup_margin_ps", setup * 1e12) << '\n'
           << format_figure("hold_margin_ps", hold * 1e12) << '\n'
           << format_figure("worst_rate_at_dqs", worst_rate) << '\n';
}

// READ

ReadCodes read_codes(const Options& options, const ReadLane& lane)
{
    int middle = nearest_tap(lane, (lane.low_level() + lane.high_level()) / 2);
    ReadCodes codes;
    codes.vref_rise.fill(static_cast<int>(options.integer("vref-rise", 0, delay_codes - 1, middle)));
    codes.vref_fall.fill(static_cast<int>(options.integer("vref-fall", 0, delay_codes - 1, middle)));
    codes.vref_dqs = static_cast<int>(options.integer("vref-dqs", 0, delay_codes - 1, middle));
    codes.dqs_delay = static_cast<int>(options.integer("delay", 0, delay_codes - 1, 0));
    return codes;
}

void print_levels(std::ostream& output, const ReadLane& lane, const ReadCodes& codes, const ReadSet& set)
{
    output << format_figure("idle_v", lane.idle_level()) << '\n'
           << format_figure("low_v", lane.low_level()) << '\n'
           << format_figure("high_v", lane.high_level()) << '\n'
           << format_figure("channel_delay_ps", lane.channel_delay() * 1e12) << '\n'
           << format_figure("term_pullup_units", set.responses.term_pullup) << '\n'
           << format_figure("term_pulldown_units", set.responses.term_pulldown) << '\n'
           << format_figure("vref_rise_code", codes.vref_rise[0]) << '\n'
           << format_figure("vref_fall_code", codes.vref_fall[0]) << '\n'
           << format_figure("vref_dqs_code", codes.vref_dqs) << '\n';
}

void read(const Options& options, std::ostream& output)
{
    ReadSet set = ReadSet::load(options.text("inputs"), channel_of(options));
    Assumptions assumptions = assumptions_of(options);
    double dram_delay = options.number("dram-delay", 1.3e-9);
    long count = options.integer("bits", word_bits, 4096, 128);
    if (count % word_bits != 0)
        throw UsageError("--bits must be a whole number of 8-bit words");
    ReadLane probe(set, assumptions, dram_delay);
    ReadCodes codes = read_codes(options, probe);
    std::vector<std::vector<int>> bits = burst_bits(count);

    std::ostringstream figures;
    if (options.has("delay")) {
        ReadPlan plan = plan_read(probe, set, codes, count);
        if (options.has("latency")) plan.first_read = plan.gate_open + options.integer("latency", 0, 7);
        if (options.has("alignment")) {
            plan.alignment = static_cast<int>(options.integer("alignment", 0, word_bits - 1));
            plan.measured_alignment = false;
        }
        ReadErrors errors = run_read(set, assumptions, dram_delay, codes, bits, &plan);
        for (int line = 0; line < lane_width; ++line) {
            std::string dq = "dq" + std::to_string(line);
            figures << format_figure(dq + "_rise_errors", static_cast<double>(errors.rise[static_cast<std::size_t>(line)]))
                    << '\n'
                    << format_figure(dq + "_fall_errors", static_cast<double>(errors.fall[static_cast<std::size_t>(line)]))
                    << '\n';
        }
        figures << format_figure("errors", static_cast<double>(errors.total())) << '\n'
                << format_figure("compared_bits_per_dq", static_cast<double>(errors.compared_bits)) << '\n'
                << format_figure("gate_open_cycle", static_cast<double>(plan.gate_open)) << '\n'
                << format_figure("gate_close_cycle", static_cast<double>(plan.gate_close)) << '\n'
                << format_figure("read_latency", static_cast<double>(plan.first_read - plan.gate_open)) << '\n'
                << format_figure("read_alignment", errors.alignment) << '\n';
        if (errors.lag_found) figures << format_figure("sample_lag_ui", errors.lag_ui) << '\n';
        figures << format_figure("rise_slicer_clocks", static_cast<double>(errors.rise_clocks)) << '\n'
                << format_figure("fall_slicer_clocks", static_cast<double>(errors.fall_clocks)) << '\n';
    } else {
        // every delay code, with the runs of codes that pass on each slicer edge over the lane
        std::vector<long> rise_errors;
        std::vector<long> fall_errors;
        for (int code = 0; code < delay_codes; ++code) {
            codes.dqs_delay = code;
            ReadErrors errors = run_read(set, assumptions, dram_delay, codes, bits);
            long rise = 0;
            long fall = 0;
            for (int line = 0; line < lane_width; ++line) {
                rise += errors.rise[static_cast<std::size_t>(line)];
                fall += errors.fall[static_cast<std::size_t>(line)];
            }
            rise_errors.push_back(rise);
            fall_errors.push_back(fall);
            std::string name = "code" + std::to_string(code);
            figures << format_figure(name + "_rise_errors", static_cast<double>(rise)) << '\n'
                    << format_figure(name + "_fall_errors", static_cast<double>(fall)) << '\n'
                    << format_figure(name + "_sample_lag_ui", errors.lag_ui) << '\n';
        }
        std::vector<CodeRun> both = overlap(passing_runs(rise_errors), passing_runs(fall_errors));
        if (both.empty())
            throw ModelError("no delay code reads the burst without errors on both slicer edges");
        for (std::size_t index = 0; index < both.size(); ++index) {
            std::string name = "pass" + std::to_string(index + 1);
            figures << format_figure(name + "_first", both[index].first) << '\n'
                    << format_figure(name + "_last", both[index].last) << '\n';
        }
        CodeRun best = widest(both);
        figures << format_figure("widest_pass_codes", best.last - best.first + 1) << '\n'
                << format_figure("centre_code", (best.first + best.last) / 2.0) << '\n';
    }
    print_assumptions(output, assumptions);
    print_draws(output, draw_lane(assumptions));
    output << format_figure("burst_bits", static_cast<double>(count)) << '\n'
           << format_figure("dram_delay_ps", dram_delay * 1e12) << '\n';
    print_levels(output, probe, codes, set);
    output << figures.str();
}

// DQS PATH AT A DRIFT END
// The model bench runs the delay line at a drift end at code 63 alone. Each edge of the end's
// table is the corner's, scaled by the ratio of the two runs at code 63:
//   d_end(c) = d_corner(c) * d_end(63) / d_corner(63)
// The narrowest pulse that the line passes scales with the path's two edges at code 63:
//   w_end(c) = w_corner(c) * (rise_end(63) + fall_end(63)) / (rise_corner(63) + fall_corner(63))

void drift_path(const Options& options, std::ostream& output)
{
    std::string corner_folder = options.text("inputs");
    InputFile end = InputFile::read(options.text("end"), "dqs_path_end");
    end.allow_only({"vdd_v", "temp_c", "code", "rise_s", "fall_s"}, {});
    Corner condition = file_corner(end);
    constexpr int last = delay_codes - 1;
    if (end.integer("code") != last)
        throw ModelError(end.origin() + ": the end's run must be at code " + std::to_string(last));
    double end_rise = end.number("rise_s");
    double end_fall = end.number("fall_s");
    if (!(end_rise > 0) || !(end_fall > 0))
        throw ModelError(end.origin() + ": delay at code " + std::to_string(last) + " is not positive");

    DqsPath corner(InputFile::read(corner_folder + "/dqs_path.txt", "dqs_path"));
    DqsPulse corner_pulse(InputFile::read(corner_folder + "/dqs_pulse.txt", "dqs_pulse"));
    double rise_ratio = end_rise / corner.rise_s[last];
    double fall_ratio = end_fall / corner.fall_s[last];
    double width_ratio = (end_rise + end_fall) / (corner.rise_s[last] + corner.fall_s[last]);

    std::ostringstream path;
    std::ostringstream pulse;
    path << "kind = dqs_path\n" << format_figure("vdd_v", condition.vdd) << '\n'
         << format_figure("temp_c", condition.temp_c) << "\ntable delay\ncode rise_s fall_s\n";
    pulse << "kind = dqs_pulse\n" << format_figure("vdd_v", condition.vdd) << '\n'
          << format_figure("temp_c", condition.temp_c) << "\ntable min_width\ncode rx_width_s\n";
    for (int code = 0; code < delay_codes; ++code) {
        std::size_t at = static_cast<std::size_t>(code);
        path << code << ' ' << format_number(corner.rise_s[at] * rise_ratio) << ' '
             << format_number(corner.fall_s[at] * fall_ratio) << '\n';
        pulse << code << ' ' << format_number(corner_pulse.min_width_s[at] * width_ratio) << '\n';
    }
    auto save = [](const std::string& file_path, const std::ostringstream& text) {
        std::ofstream file(file_path);
        if (!(file << text.str())) throw ModelError("cannot write " + file_path);
    };
    save(options.text("out") + "/dqs_path.txt", path);
    save(options.text("out") + "/dqs_pulse.txt", pulse);

    output << format_figure("vdd_v", condition.vdd) << '\n'
           << format_figure("temp_c", condition.temp_c) << '\n'
           << format_figure("rise_ratio", rise_ratio) << '\n'
           << format_figure("fall_ratio", fall_ratio) << '\n'
           << format_figure("width_ratio", width_ratio) << '\n'
           << format_figure("rise_shift_code63_ps", (end_rise - corner.rise_s[last]) * 1e12) << '\n'
           << format_figure("fall_shift_code63_ps", (end_fall - corner.fall_s[last]) * 1e12) << '\n';
}

}

// DISPATCH

int run_command(const std::vector<std::string>& words, std::ostream& output, std::ostream& messages)
{
    const std::string usage = "usage: sucal_model plateau|calibrate|write|read --inputs FOLDER --channel long|short ...\n"
        "       sucal_model drift-path --inputs FOLDER --end FILE --out FOLDER";
    try {
        if (words.empty())
            throw UsageError(usage);
        const std::string& command = words.front();
        std::ostringstream figures;
        if (command == "plateau")
            plateau(Options(words, with_common({"line", "side", "code", "half", "swap", "early"})), figures);
        else if (command == "calibrate")
            calibrate(Options(words, common), figures);
        else if (command == "write")
            write(Options(words, with_common({"pullup", "pulldown", "rate", "lead-zeros"})), figures);
        else if (command == "drift-path")
            drift_path(Options(words, {"inputs", "end", "out"}), figures);
        else if (command == "read")
            read(Options(words, with_common({"delay", "vref-rise", "vref-fall", "vref-dqs", "dram-delay", "bits", "latency",
                                             "alignment"})),
                 figures);
        else
            throw UsageError("unknown command '" + command + "'\n" + usage);
        output << figures.str();
        return 0;
    } catch (const UsageError& error) {
        messages << "sucal_model: " << error.what() << '\n';
        return 2;
    } catch (const ModelError& error) {
        messages << "sucal_model: " << error.what() << '\n';
        return 1;
    } catch (const MeasureError& error) {
        messages << "sucal_model: " << error.what() << '\n';
        return 1;
    }
}
