#include "calibration.hpp"
#include "commands.hpp"
#include "inputs.hpp"
#include "numbers.hpp"
#include "procedures.hpp"
#include "random.hpp"
#include "read.hpp"
#include "sequence.hpp"
#include "write.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

// HARNESS

int passed = 0;
int failed = 0;
fs::path cases;
fs::path work;

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

// Collects what went wrong in one case; the first miss is reported.
class Check {
public:
    void close(const std::string& what, double got, double want, double tolerance)
    {
        if (!(std::fabs(got - want) <= tolerance))
            miss(what + " " + text(got) + ", expected " + text(want) + " within " + text(tolerance));
    }

    void equal(const std::string& what, long got, long want)
    {
        if (got != want) miss(what + " " + std::to_string(got) + ", expected " + std::to_string(want));
    }

    void problem(const std::string& found)
    {
        if (!found.empty()) miss(found);
    }

    void miss(const std::string& found)
    {
        if (first_.empty()) first_ = found;
    }

    const std::string& first() const { return first_; }

private:
    std::string first_;
};

void tally(const std::string& name, const std::string& problem)
{
    std::cout << (problem.empty() ? "pass " : "FAIL ") << name << (problem.empty() ? "" : ": " + problem) << '\n';
    ++(problem.empty() ? passed : failed);
}

void run_case(const std::string& name, const std::function<void(Check&)>& body)
{
    Check check;
    try {
        body(check);
    } catch (const std::exception& error) {
        check.miss(std::string("unexpected error: ") + error.what());
    }
    tally(name, check.first());
}

// Input that must be refused, with the fragment in the message
void refusal_case(const std::string& name, const std::string& fragment, const std::function<void()>& body)
{
    try {
        body();
        tally(name, "no error raised");
    } catch (const ModelError& error) {
        bool named = std::string(error.what()).find(fragment) != std::string::npos;
        tally(name, named ? "" : std::string("refused for another reason: ") + error.what());
    } catch (const std::exception& error) {
        tally(name, std::string("wrong kind of error: ") + error.what());
    }
}

double normal_tail(double sigmas)
{
    return 0.5 * std::erfc(sigmas / std::sqrt(2.0));
}

// Assumptions with no noise, jitter, skew or spread, so that results are exact
Assumptions quiet()
{
    Assumptions assumptions;
    assumptions.clock_jitter_s = 0;
    assumptions.slicer_noise_v = 0;
    assumptions.comparator_noise_v = 0;
    assumptions.level_noise_v = 0;
    assumptions.lane_skew_s = 0;
    assumptions.line_spread = 0;
    return assumptions;
}

// INPUT TEXTS

const double vdd = 1.2;

std::string corner_lines(double supply = vdd, double temp = 27)
{
    return "vdd_v = " + text(supply) + "\ntemp_c = " + text(temp) + "\n";
}

// Piecewise-linear waveform as a column table, with every breakpoint and a 10 ps grid
struct Wave {
    std::vector<std::pair<double, double>> points;

    double at(double time) const
    {
        if (time <= points.front().first) return points.front().second;
        for (std::size_t index = 1; index < points.size(); ++index)
            if (time <= points[index].first) {
                const auto& low = points[index - 1];
                const auto& high = points[index];
                return low.second + (time - low.first) / (high.first - low.first) * (high.second - low.second);
            }
        return points.back().second;
    }
};

std::string wave_table(const std::string& name, const std::string& column, const Wave& wave, double end)
{
    std::vector<double> times;
    for (double time = 0; time < end; time += 10e-12) times.push_back(time);
    for (const auto& point : wave.points)
        if (point.first > 0 && point.first < end) times.push_back(point.first);
    times.push_back(end);
    std::sort(times.begin(), times.end());
    std::string table = "table " + name + "\n time " + column + "\n";
    double last = -1;
    char row[80];
    for (double time : times) {
        if (time - last < 1e-16) continue;
        std::snprintf(row, sizeof row, " %.15e %.15e\n", time, wave.at(time));
        table += row;
        last = time;
    }
    return table;
}

// Ideal legs: the pull-up sources (vdd - V) G and the pull-down sinks V G, with
// G = on + code lsb + half lsb / 2.
struct Legs {
    double pullup_on = 11e-3;
    double pullup_lsb = 1.5e-3;
    double pulldown_on = 10e-3;
    double pulldown_lsb = 1.3e-3;

    double conductance(Side side, int code, bool half) const
    {
        double on = side == Side::pullup ? pullup_on : pulldown_on;
        double lsb = side == Side::pullup ? pullup_lsb : pulldown_lsb;
        return on + code * lsb + (half ? lsb / 2 : 0);
    }
};

std::string driver_text(const Legs& legs, double sign = 1, const std::string& skip = "")
{
    std::string file = "kind = driver\n" + corner_lines();
    for (Side side : {Side::pullup, Side::pulldown})
        for (int half = 0; half < 2; ++half)
            for (int code = 0; code < code_count; ++code) {
                std::string name = std::string(side_name(side)) + "_h" + std::to_string(half) + "_c"
                                   + std::to_string(code);
                if (name == skip) continue;
                file += "table " + name + "\n v-sweep pad_v current_a\n";
                double conductance = legs.conductance(side, code, half != 0);
                for (int step = 0; step <= 12; ++step) {
                    double pad = vdd * step / 12;
                    double current = side == Side::pullup ? (vdd - pad) * conductance : -pad * conductance;
                    file += " " + text(step / 12.0) + " " + text(pad) + " " + text(sign * current) + "\n";
                }
            }
    return file;
}

std::string line_text(const std::string& channel, const std::vector<std::pair<double, double>>& rows)
{
    std::string file = "kind = line\nchannel = " + channel + "\n" + corner_lines() + "source_ohm = 50\n"
                       + "table impedance\n delay_s impedance_ohm\n";
    for (const auto& row : rows) file += " " + text(row.first) + " " + text(row.second) + "\n";
    return file;
}

// A line file as line.sp writes it, tables at codes 4 and 12 of each side, with the pad and the
// driver's current from the ideal legs into a line of ohm(code, delay); a negative ohm stands for
// a pad driven past its rail, where the driver's current is reversed.
std::string driver_line_text(const Legs& legs, const std::function<double(int, double)>& ohm)
{
    std::string file = "kind = line\nchannel = long\n" + corner_lines();
    for (Side side : {Side::pullup, Side::pulldown})
        for (int code : {4, 12}) {
            file += "table " + std::string(side_name(side)) + "_c" + std::to_string(code) + "\n delay_s pad_v current_a\n";
            double conductance = legs.conductance(side, code, false);
            for (int row = 0; row <= 40; ++row) {
                double delay = row * 10e-12;
                double line = ohm(code, delay);
                double across = line > 0 ? vdd * line * conductance / (1 + line * conductance) : vdd * 1.02;
                double pad = side == Side::pullup ? across : vdd - across;
                double current = line > 0 ? (vdd - across) * conductance : -1e-4;
                file += " " + text(delay) + " " + text(pad) + " " + text(current) + "\n";
            }
        }
    return file;
}

std::string comparator_text(double offset, double temp = 27, double before_fall = 0)
{
    std::string file = "kind = comparator\n" + corner_lines(vdd, temp) + "vref_half_v = 0.6\n"
                       + "strobe_rise_s = 200e-12\nstrobe_fall_s = 200e-12\nearly_advance_s = 100e-12\n"
                       + "sample_before_fall_s = " + text(before_fall) + "\n"
                       + "table offset\n dq offset_v\n";
    for (int line = 0; line < lane_width; ++line) file += " " + std::to_string(line) + " " + text(offset) + "\n";
    return file;
}

// DQ0's offsets by edge and order, the other lines at 0
std::string comparator_text_by_order(const std::array<double, 4>& dq0)
{
    std::string file = "kind = comparator\n" + corner_lines(vdd, 27) + "vref_half_v = 0.6\n"
                       + "strobe_rise_s = 200e-12\nstrobe_fall_s = 200e-12\nearly_advance_s = 100e-12\n"
                       + "sample_before_fall_s = 0\n"
                       + "table offset\n dq rise_order0_v rise_order1_v fall_order0_v fall_order1_v\n";
    for (int line = 0; line < lane_width; ++line) {
        file += " " + std::to_string(line);
        for (double value : dq0) file += " " + text(line == 0 ? value : 0);
        file += "\n";
    }
    return file;
}

Line flat_line(double ohm)
{
    return Line("long", {0, 500e-12}, {ohm, ohm});
}

// Write edges: a step of the given swing, a fraction of it in a ramp after delay, the rest
// one UI later (the post-cursor of a two-tap channel)
Wave write_edges(double delay, double rise_ramp, double fall_ramp, double main_part)
{
    double ui = 500e-12;
    Wave wave;
    double rise = 2e-9;
    double fall = 14e-9;
    wave.points = {{0, 0},
                   {rise + delay, 0},
                   {rise + delay + rise_ramp, main_part * vdd},
                   {rise + delay + ui, main_part * vdd},
                   {rise + delay + ui + rise_ramp, vdd},
                   {fall + delay, vdd},
                   {fall + delay + fall_ramp, (1 - main_part) * vdd},
                   {fall + delay + ui, (1 - main_part) * vdd},
                   {fall + delay + ui + fall_ramp, 0}};
    return wave;
}

std::string write_text(const Wave& wave, int pullup, int pulldown)
{
    return "kind = write\nchannel = long\nemphasis = 0\n" + corner_lines() + "ui_s = 500e-12\nrise_time_s = 2e-9\n"
           + "fall_time_s = 14e-9\n"
           + wave_table("pu" + std::to_string(pullup) + "_pd" + std::to_string(pulldown), "pin_v", wave, 26e-9);
}

// Read set: ideal 50 ps ramps 1 ns after each DRAM event, idle 0.6 V, low 0.3 V, high 0.9 V.
// The slicers sample 20 ps after a clock that comes 300 ps (receiver) and 680 + 20 code ps
// (delay line) after its DQS crossing.
struct ReadFiles {
    double fall_extra = 100e-12;  // fall clock later than the rise clock
    double receiver_s = 300e-12;
    double receiver_fall_extra = 0;  // receiver fall delay less its rise delay
    double level_offset_v = 0;
    double receiver_hold_s = 1.2e-9;
    std::vector<double> taps;
    std::string min_width = " 0 100e-12\n 63 100e-12\n";
    std::string fifo = "gate_delay_s = 100e-12\nwrite_delay_s = 100e-12\nsetup_s = 50e-12\nhold_s = 1.2e-9\n";
};

void write_read_set(const fs::path& folder, const ReadFiles& files)
{
    fs::create_directories(folder);
    double delay = 1e-9;
    double ramp = 50e-12;
    Wave pad;
    pad.points = {{0, 0.6},
                  {1e-9 + delay, 0.6}, {1e-9 + delay + ramp, 0.3},
                  {11e-9 + delay, 0.3}, {11e-9 + delay + ramp, 0.9},
                  {21e-9 + delay, 0.9}, {21e-9 + delay + ramp, 0.3},
                  {31e-9 + delay, 0.3}, {31e-9 + delay + ramp, 0.6}};
    std::ofstream(folder / "read_long.txt")
        << "kind = read\nchannel = long\n" << corner_lines() << "ui_s = 500e-12\nterm_pu = 13\nterm_pd = 13\n"
        << "enable_time_s = 1e-9\nrise_time_s = 11e-9\nfall_time_s = 21e-9\nrelease_time_s = 31e-9\n"
        << wave_table("response", "pad_v", pad, 41e-9);

    std::ofstream receiver(folder / "receiver_long.txt");
    receiver << "kind = receiver\nchannel = long\n" << corner_lines()
             << "term_pu = 13\nterm_pd = 13\nvref_v = 0.6\nlevel_offset_v = " << text(files.level_offset_v)
             << "\nhold_s = " << text(files.receiver_hold_s) << "\ntable delay\n vref_v rise_s fall_s\n";
    for (double tap : {0.5, 0.6, 0.7})
        receiver << ' ' << tap << ' ' << text(files.receiver_s) << ' '
                 << text(files.receiver_s + files.receiver_fall_extra) << '\n';
    receiver.close();
    std::ofstream path(folder / "dqs_path.txt");
    path << "kind = dqs_path\n" << corner_lines() << "table delay\n code rise_s fall_s\n";
    for (int code = 0; code < delay_codes; ++code)
        path << ' ' << code << ' ' << text(680e-12 + 20e-12 * code) << ' '
             << text(680e-12 + 20e-12 * code + files.fall_extra) << '\n';
    path.close();
    std::ofstream(folder / "dqs_pulse.txt")
        << "kind = dqs_pulse\n" << corner_lines() << "table min_width\n code rx_width_s\n" << files.min_width;

    std::ofstream slicer(folder / "slicer.txt");
    slicer << "kind = slicer\n" << corner_lines() << "aperture_s = 20e-12\ntable offset\n dq rise_v fall_v\n";
    for (int line = 0; line < lane_width; ++line) slicer << ' ' << line << " 0 0\n";
    slicer.close();

    std::ofstream ladder(folder / "ladder.txt");
    ladder << "kind = ladder\n" << corner_lines() << "table taps\n code tap_v\n";
    for (int code = 0; code < delay_codes; ++code)
        ladder << ' ' << code << ' '
               << text(files.taps.empty() ? 0.3 + code * 0.6 / 63 : files.taps[static_cast<std::size_t>(code)]) << '\n';
    ladder.close();

    std::ofstream(folder / "fifo.txt") << "kind = fifo\n" << corner_lines() << files.fifo;
}

ReadCodes middle_codes(int delay)
{
    ReadCodes codes;
    codes.vref_rise.fill(32);
    codes.vref_fall.fill(32);
    codes.vref_dqs = 32;
    codes.dqs_delay = delay;
    return codes;
}

// READER

void test_reader()
{
    run_case("reader_scalars_and_table", [](Check& check) {
        InputFile file = InputFile::parse("# comment\nkind = ladder\nvdd_v = 1.2\ntemp_c = 27\n"
                                          "table taps\n code tap_v\n 0 0.3\n * comment inside\n 1 0.31\n",
                                          "inline", "ladder");
        std::vector<double> taps = file.column("taps", "tap_v");
        check.close("vdd_v", file.number("vdd_v"), 1.2, 0);
        check.equal("rows", taps.size(), 2);
        check.close("second tap", taps.at(1), 0.31, 0);
    });
    refusal_case("reader_missing_file", "cannot open", [] { InputFile::read((work / "no_such_file.txt").string(), "driver"); });
    refusal_case("reader_garbled_number_in_table", "not a number",
                 [] { DriverTable(InputFile::read((cases / "model_garbled_driver.txt").string(), "driver")); });
    refusal_case("reader_garbled_scalar", "is not a number", [] {
        InputFile::parse("kind = ladder\nvdd_v = 1.2q\ntemp_c = 27\n", "inline", "ladder").number("vdd_v");
    });
    refusal_case("reader_missing_scalar", "no 'vdd_v = ...' line", [] {
        std::string file = driver_text(Legs());
        file.replace(file.find("vdd_v = "), file.find('\n', file.find("vdd_v = ")) - file.find("vdd_v = ") + 1, "");
        DriverTable(InputFile::parse(file, "inline", "driver"));
    });
    refusal_case("reader_missing_table", "no 'table pulldown_h1_c15'",
                 [] { DriverTable(InputFile::parse(driver_text(Legs(), 1, "pulldown_h1_c15"), "inline", "driver")); });
    refusal_case("reader_wrong_kind", "a ladder file is needed", [] { InputFile::parse(driver_text(Legs()), "inline", "ladder"); });
    refusal_case("reader_unknown_name", "unknown name 'vref_v'", [] {
        std::string file = "kind = ladder\nvdd_v = 1.2\ntemp_c = 27\nvref_v = 0.6\ntable taps\n code tap_v\n";
        for (int code = 0; code < delay_codes; ++code) file += " " + std::to_string(code) + " " + text(0.3 + code * 0.009) + "\n";
        Ladder(InputFile::parse(file, "inline", "ladder"));
    });
    refusal_case("reader_short_row", "1 fields", [] {
        InputFile::parse("kind = ladder\nvdd_v = 1.2\ntemp_c = 27\ntable taps\n code tap_v\n 0 0.3\n 1\n", "inline",
                         "ladder");
    });
    refusal_case("reader_duplicate_name", "given twice",
                 [] { InputFile::parse("kind = ladder\nvdd_v = 1.2\nvdd_v = 1.2\n", "inline", "ladder"); });
    refusal_case("reader_empty_file", "empty", [] { InputFile::parse("\n# nothing\n", "inline", "ladder"); });
    refusal_case("reader_mixed_corners", "inputs from two corners", [] {
        fs::path folder = work / "mixed";
        fs::create_directories(folder);
        std::ofstream(folder / "driver.txt") << driver_text(Legs());
        std::ofstream(folder / "line_long.txt") << line_text("long", {{0, 50}, {500e-12, 50}});
        std::ofstream(folder / "comparator.txt") << comparator_text(0, 125);
        CalibrationSet::load(folder.string(), "long");
    });
    refusal_case("reader_read_set_missing_file", "fifo.txt", [] {
        fs::path folder = work / "read_missing";
        write_read_set(folder, ReadFiles());
        fs::remove(folder / "fifo.txt");
        ReadSet::load(folder.string(), "long");
    });
    refusal_case("reader_read_set_missing_pulse_file", "dqs_pulse.txt", [] {
        fs::path folder = work / "read_missing_pulse";
        write_read_set(folder, ReadFiles());
        fs::remove(folder / "dqs_pulse.txt");
        ReadSet::load(folder.string(), "long");
    });
    refusal_case("reader_pulse_garbled_width", "dqs_pulse.txt:7", [] {
        fs::path folder = work / "read_garbled_pulse";
        ReadFiles files;
        files.min_width = " 0 100e-12\n 63 1OOe-12\n";
        write_read_set(folder, files);
        ReadSet::load(folder.string(), "long");
    });
    refusal_case("reader_pulse_missing_table", "no 'table min_width'", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines(), "inline", "dqs_pulse"));
    });
    refusal_case("reader_pulse_missing_column", "rx_width_s", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines() + "table min_width\n code width_s\n 0 1e-10\n 63 1e-10\n",
                                  "inline", "dqs_pulse"));
    });
    refusal_case("reader_pulse_short_table", "must run from code 0 to code 63", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines() + "table min_width\n code rx_width_s\n 0 1e-10\n 32 2e-10\n",
                                  "inline", "dqs_pulse"));
    });
    refusal_case("reader_pulse_codes_out_of_order", "does not increase", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines()
                                  + "table min_width\n code rx_width_s\n 0 1e-10\n 40 3e-10\n 32 2e-10\n 63 4e-10\n",
                                  "inline", "dqs_pulse"));
    });
    refusal_case("reader_pulse_fractional_code", "whole numbers", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines()
                                  + "table min_width\n code rx_width_s\n 0 1e-10\n 31.5 2e-10\n 63 4e-10\n",
                                  "inline", "dqs_pulse"));
    });
    refusal_case("reader_pulse_width_in_picoseconds", "not a pulse width", [] {
        DqsPulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines() + "table min_width\n code rx_width_s\n 0 209\n 63 456\n",
                                  "inline", "dqs_pulse"));
    });
    // 300, 280 and 250 ps rising and 200, 230 and 260 ps falling at 0.5, 0.6 and 0.7 V
    auto receiver_text = [](const std::string& rows) {
        return "kind = receiver\nchannel = long\n" + corner_lines()
               + "term_pu = 13\nterm_pd = 13\nvref_v = 0.6\nlevel_offset_v = 0.01\nhold_s = 1.2e-9\ntable delay\n vref_v rise_s fall_s\n"
               + rows;
    };
    run_case("reader_receiver_delay_at_tap", [&](Check& check) {
        Receiver receiver(InputFile::parse(receiver_text(" 0.5 300e-12 200e-12\n 0.6 280e-12 230e-12\n 0.7 250e-12 260e-12\n"),
                                           "inline", "receiver"));
        check.close("rise at 0.55 V", receiver.rise_at(0.55), 290e-12, 1e-18);
        check.close("rise at 0.65 V", receiver.rise_at(0.65), 265e-12, 1e-18);
        check.close("fall at 0.55 V", receiver.fall_at(0.55), 215e-12, 1e-18);
        check.close("fall at 0.62 V", receiver.fall_at(0.62), 236e-12, 1e-18);
        check.close("rise below the table", receiver.rise_at(0.4), 300e-12, 1e-18);
        check.close("fall above the table", receiver.fall_at(0.8), 260e-12, 1e-18);
        receiver.later_s = 1e-9;
        check.close("rise 1 ns later", receiver.rise_at(0.6), 1280e-12, 1e-18);
    });
    refusal_case("reader_receiver_taps_out_of_order", "does not increase", [&] {
        Receiver(InputFile::parse(receiver_text(" 0.6 280e-12 230e-12\n 0.5 300e-12 200e-12\n"), "inline", "receiver"));
    });
    refusal_case("reader_receiver_one_tap", "fewer than two rows", [&] {
        Receiver(InputFile::parse(receiver_text(" 0.6 280e-12 230e-12\n"), "inline", "receiver"));
    });
    refusal_case("reader_receiver_without_taps", "delay", [&] {
        Receiver(InputFile::parse("kind = receiver\nchannel = long\n" + corner_lines()
                                  + "term_pu = 13\nterm_pd = 13\nvref_v = 0.6\nlevel_offset_v = 0.01\nhold_s = 1.2e-9\n", "inline",
                                  "receiver"));
    });
    refusal_case("reader_receiver_termination", "taken at another termination", [] {
        fs::path folder = work / "read_receiver";
        write_read_set(folder, ReadFiles());
        std::string text_of;
        {
            std::ifstream input(folder / "receiver_long.txt");
            std::ostringstream buffer;
            buffer << input.rdbuf();
            text_of = buffer.str();
        }
        text_of.replace(text_of.find("term_pu = 13"), 12, "term_pu = 15");
        std::ofstream(folder / "receiver_long.txt") << text_of;
        ReadSet::load(folder.string(), "long");
    });
    refusal_case("reader_driver_current_sign", "wrong sign", [] { DriverTable(InputFile::parse(driver_text(Legs(), -1), "inline", "driver")); });
}

// DRIVER AND PLATEAU

PlateauModel plateau_model(const Legs& legs, const Line& line, double offset, const Assumptions& assumptions)
{
    DriverTable driver(InputFile::parse(driver_text(legs), "inline", "driver"));
    ComparatorInput comparator(InputFile::parse(comparator_text(offset), "inline", "comparator"));
    return PlateauModel(driver, std::vector<Line>(lane_width, line), comparator, assumptions);
}

PlateauModel plateau_model_by_order(const Legs& legs, const Line& line, const std::array<double, 4>& dq0)
{
    DriverTable driver(InputFile::parse(driver_text(legs), "inline", "driver"));
    ComparatorInput comparator(InputFile::parse(comparator_text_by_order(dq0), "inline", "comparator"));
    return PlateauModel(driver, std::vector<Line>(lane_width, line), comparator, quiet());
}

void test_plateau()
{
    Legs legs;
    run_case("plateau_both_sides", [&](Check& check) {
        DriverTable driver(InputFile::parse(driver_text(legs), "inline", "driver"));
        double up = legs.conductance(Side::pullup, 5, false) * 50;
        double down = legs.conductance(Side::pulldown, 5, true) * 50;
        check.close("pull-up plateau", driver.plateau(Side::pullup, 5, false, 50), vdd * up / (1 + up), 1e-4);
        check.close("pull-down plateau", driver.plateau(Side::pulldown, 5, true, 50), vdd / (1 + down), 1e-4);
        check.close("pull-up ohm", driver.impedance(Side::pullup, 9, true), 1 / legs.conductance(Side::pullup, 9, true),
                    1e-3);
        check.close("pull-down ohm", driver.impedance(Side::pulldown, 9, false),
                    1 / legs.conductance(Side::pulldown, 9, false), 1e-3);
    });

    // Code 6 pull-up into a line whose plateau lands 10 mV above vref_half
    double conductance = legs.conductance(Side::pullup, 6, false);
    double above = 0.61;
    double ohm = above / ((vdd - above) * conductance);
    run_case("comparator_orders_and_offset", [&](Check& check) {
        for (double offset : {0.0, 15e-3, -15e-3}) {
            PlateauModel model = plateau_model(legs, flat_line(ohm), offset, quiet());
            for (bool swap : {false, true}) {
                PlateauResult result = model.decide(PlateauTrial{0, Side::pullup, 6, false, swap, false});
                double difference = swap ? -0.01 : 0.01;
                bool want = difference > offset;
                check.close("plateau", result.plateau_v, above, 1e-4);
                check.equal("decision, offset " + text(offset) + " swap " + std::to_string(swap),
                            result.decision, want);
            }
        }
        // with no offset both orders read the code stronger, and a pull-down above vref reads weaker
        PlateauModel model = plateau_model(legs, flat_line(ohm), 0, quiet());
        for (bool swap : {false, true}) {
            bool decision = model.decide(PlateauTrial{0, Side::pullup, 6, false, swap, false}).decision;
            check.equal("pull-up stronger", PlateauModel::stronger(Side::pullup, swap, decision), 1);
            check.equal("pull-down stronger", PlateauModel::stronger(Side::pulldown, swap, decision), 0);
        }
    });

    // The offsets are pad levels at which the decision turns, one for each edge and order. A pull-up
    // plateau 10 mV above vref_half lies above the turn at +5 mV (order 0) and below the one at
    // +12 mV (order 1); the pull-down's own offsets at -20 and +20 mV put it above both.
    run_case("comparator_offsets_by_order_and_edge", [&](Check& check) {
        PlateauModel model = plateau_model_by_order(legs, flat_line(ohm), {5e-3, 12e-3, -20e-3, 20e-3});
        PlateauResult order0 = model.decide(PlateauTrial{0, Side::pullup, 6, false, false, false});
        PlateauResult order1 = model.decide(PlateauTrial{0, Side::pullup, 6, false, true, false});
        check.close("plateau", order0.plateau_v, above, 1e-4);
        check.equal("rising, order 0: above the turn", order0.decision, 1);
        check.equal("rising, order 1: below the turn", order1.decision, 1);
        double down_ohm = (vdd - above) / (above * legs.conductance(Side::pulldown, 6, false));
        PlateauModel falling = plateau_model_by_order(legs, flat_line(down_ohm), {5e-3, 12e-3, -20e-3, 20e-3});
        PlateauResult fall0 = falling.decide(PlateauTrial{0, Side::pulldown, 6, false, false, false});
        PlateauResult fall1 = falling.decide(PlateauTrial{0, Side::pulldown, 6, false, true, false});
        check.close("falling plateau", fall0.plateau_v, above, 1e-4);
        check.equal("falling, order 0: above -20 mV", fall0.decision, 1);
        check.equal("falling, order 1: below +20 mV", fall1.decision, 1);
        PlateauResult other = model.decide(PlateauTrial{1, Side::pullup, 6, false, true, false});
        check.equal("DQ1 has no offset, order 1 reads the plateau above", other.decision, 0);
    });

    run_case("reader_comparator_older_offset", [&](Check& check) {
        ComparatorInput older(InputFile::parse(comparator_text(15e-3), "inline", "comparator"));
        for (int line = 0; line < lane_width; ++line) {
            const ComparatorOffset& offset = older.offset[static_cast<std::size_t>(line)];
            check.close("rise, order 0", offset.at(true, false), 15e-3, 0);
            check.close("rise, order 1", offset.at(true, true), -15e-3, 0);
            check.close("fall, order 0", offset.at(false, false), 15e-3, 0);
            check.close("fall, order 1", offset.at(false, true), -15e-3, 0);
        }
    });
    refusal_case("reader_comparator_offset_columns", "rise_order0_v", [] {
        std::string file = comparator_text_by_order({0, 0, 0, 0});
        file.replace(file.find("fall_order1_v"), 13, "fall_order2_v");
        ComparatorInput(InputFile::parse(file, "inline", "comparator"));
    });
    refusal_case("reader_comparator_offset_size", "not below 100 mV", [] {
        ComparatorInput(InputFile::parse(comparator_text_by_order({0, 0.2, 0, 0}), "inline", "comparator"));
    });

    run_case("comparator_noise_1mv", [&](Check& check) {
        // plateau 0.5 mV above the reference: P(decision) = P(noise < 0.5 mV) = 0.691
        double target = 0.6005;
        double line = target / ((vdd - target) * conductance);
        Assumptions assumptions = quiet();
        assumptions.comparator_noise_v = 1e-3;
        PlateauModel model = plateau_model(legs, flat_line(line), 0, assumptions);
        int ones = 0;
        int trials = 4000;
        for (int trial = 0; trial < trials; ++trial)
            ones += model.decide(PlateauTrial{0, Side::pullup, 6, false, false, false}).decision;
        check.close("fraction deciding high", static_cast<double>(ones) / trials, 1 - normal_tail(0.5), 0.03);
    });

    run_case("early_strobe", [&](Check& check) {
        Line line("long", {0, 100e-12, 200e-12, 300e-12, 400e-12}, {40, 40, 50, 60, 60});
        PlateauModel model = plateau_model(legs, line, 0, quiet());
        double normal = model.decide(PlateauTrial{0, Side::pulldown, 3, false, false, false}).line_ohm;
        double early = model.decide(PlateauTrial{0, Side::pulldown, 3, false, false, true}).line_ohm;
        check.close("line at the strobe", normal, 50, 1e-9);
        check.close("line at the early tap", early, 40, 1e-9);
    });

    // On a falling test edge the comparator decides on the pad 60 ps before its strobe, which puts
    // the strobe at 200 ps on 44 ohm and the early tap at 100 ps on 40; a rising edge stays at 50.
    run_case("sample_before_strobe", [&](Check& check) {
        Line line("long", {0, 100e-12, 200e-12, 300e-12, 400e-12}, {40, 40, 50, 60, 60});
        DriverTable driver(InputFile::parse(driver_text(legs), "inline", "driver"));
        ComparatorInput comparator(InputFile::parse(comparator_text(0, 27, 60e-12), "inline", "comparator"));
        PlateauModel model(driver, std::vector<Line>(lane_width, line), comparator, quiet());
        PlateauResult up = model.decide(PlateauTrial{0, Side::pullup, 3, false, false, false});
        PlateauResult down = model.decide(PlateauTrial{0, Side::pulldown, 3, false, false, false});
        PlateauResult early = model.decide(PlateauTrial{0, Side::pulldown, 3, false, false, true});
        check.close("pull-up sample", up.sample_s, 200e-12, 1e-18);
        check.close("pull-up line", up.line_ohm, 50, 1e-9);
        check.close("pull-down sample", down.sample_s, 140e-12, 1e-18);
        check.close("pull-down line", down.line_ohm, 44, 1e-9);
        check.close("early pull-down line", early.line_ohm, 40, 1e-9);
        check.close("strobe kept", down.strobe_s, 200e-12, 1e-18);
    });
    refusal_case("reader_comparator_sample_before_edge", "early sample must come after the edge", [] {
        ComparatorInput(InputFile::parse(comparator_text(0, 27, 100e-12), "inline", "comparator"));
    });

    run_case("lane_spread", [&](Check& check) {
        Assumptions assumptions = quiet();
        assumptions.line_spread = 0.02;
        PlateauModel model = plateau_model(legs, flat_line(50), 0, assumptions);
        LaneDraws draws = draw_lane(assumptions);
        double lowest = 1e9;
        double highest = 0;
        for (int line = 0; line < lane_width; ++line) {
            double value = model.line(line).impedance(250e-12);
            lowest = std::min(lowest, value);
            highest = std::max(highest, value);
            check.close("line " + std::to_string(line), value,
                        50 * draws.line_scale[static_cast<std::size_t>(line)], 1e-9);
        }
        check.problem(lowest >= 49 && highest <= 51 && highest - lowest > 0.2
                      ? ""
                      : "spread " + text(lowest) + " to " + text(highest) + " ohm, expected within 2% and not flat");
    });

    // DQ0 is held at the nominal line and DQS timing, and the other lines keep the draws that the
    // seed gives them with DQ0 drawn first.
    run_case("dq0_nominal", [&](Check& check) {
        Assumptions assumptions = quiet();
        assumptions.lane_skew_s = 10e-12;
        assumptions.line_spread = 0.02;
        LaneDraws draws = draw_lane(assumptions);
        check.close("DQ0 skew", draws.skew_s[0], 0, 0);
        check.close("DQ0 line scale", draws.line_scale[0], 1, 0);
        Random skew(assumptions.seed, static_cast<std::uint64_t>(Stream::lane_skew));
        Random spread(assumptions.seed, static_cast<std::uint64_t>(Stream::line_spread));
        skew.uniform(-10e-12, 10e-12);
        spread.uniform(-0.02, 0.02);
        bool spread_out = false;
        for (int line = 1; line < lane_width; ++line) {
            std::size_t index = static_cast<std::size_t>(line);
            check.close("skew of DQ" + std::to_string(line), draws.skew_s[index], skew.uniform(-10e-12, 10e-12), 1e-18);
            check.close("scale of DQ" + std::to_string(line), draws.line_scale[index], 1 + spread.uniform(-0.02, 0.02), 1e-12);
            spread_out = spread_out || std::fabs(draws.skew_s[index]) > 1e-12;
        }
        check.problem(spread_out ? "" : "no line other than DQ0 has a skew");
    });
}

// SEARCH

// UNSOLVED LINES
// An open line whose reflection holds the pad past the rail, or whose impedance, taken between the
// tables of two codes, leaves the positive range, has no impedance at that instant. A trial there
// gives no decision and the search ends with the failure setting.

void test_unsolved()
{
    Legs legs;
    DriverTable driver(InputFile::parse(driver_text(legs), "inline", "driver"));
    // 50 ohm until 150 ps, then past the rail at both codes
    auto open = [](int, double delay) { return delay < 150e-12 ? 50.0 : -1.0; };
    // 50 ohm until 150 ps, then 100 ohm at code 4 and 400 ohm at code 12, which, taken along the
    // drivers' impedance, is negative for the weakest codes
    auto diverging = [](int code, double delay) { return delay < 150e-12 ? 50.0 : code == 4 ? 100.0 : 400.0; };

    run_case("unsolved_rows_kept", [&](Check& check) {
        Line line(InputFile::parse(driver_line_text(legs, open), "inline", "line"), driver);
        double ohm = driver.impedance(Side::pullup, 8, false);
        check.close("before the reflection", line.impedance(Side::pullup, ohm, 100e-12), 50, 0.5);
        check.problem(std::isnan(line.impedance(Side::pullup, ohm, 200e-12)) ? "" : "a row past the rail is not NaN");
        check.problem(std::isnan(line.impedance(Side::pulldown, ohm, 300e-12)) ? "" : "a pull-down row past the rail is not NaN");
    });

    run_case("unsolved_trial_no_decision", [&](Check& check) {
        Line line(InputFile::parse(driver_line_text(legs, open), "inline", "line"), driver);
        PlateauModel model = plateau_model(legs, line, 0, quiet());
        PlateauResult late = model.decide(PlateauTrial{0, Side::pullup, 8, false, false, false});
        PlateauResult early = model.decide(PlateauTrial{0, Side::pullup, 8, false, false, true});
        check.equal("solved at the strobe", late.solved, 0);
        check.equal("decision at the strobe", late.decision, 0);
        check.equal("solved at the early tap", early.solved, 1);
    });

    run_case("unsolved_search_fails", [&](Check& check) {
        std::vector<std::pair<std::string, std::function<double(int, double)>>> shapes = {
            {"past the rail", open}, {"diverging tables", diverging}};
        for (const auto& shape : shapes) {
            Line line(InputFile::parse(driver_line_text(legs, shape.second), "inline", "line"), driver);
            for (Side side : {Side::pullup, Side::pulldown}) {
                PlateauModel model = plateau_model(legs, line, 0, quiet());
                SearchResult result = reference_search(model, 0, side);
                check.equal(shape.first + " " + side_name(side) + " unsolved", result.unsolved, 1);
                check.equal(shape.first + " " + side_name(side) + " default units", result.units, 16);
            }
        }
        Line line(InputFile::parse(driver_line_text(legs, diverging), "inline", "line"), driver);
        double weakest = driver.impedance(Side::pullup, 0, false);
        check.problem(std::isnan(line.impedance(Side::pullup, weakest, 200e-12)) ? ""
                      : "diverging tables: code 0 has an impedance");
    });

    refusal_case("reader_line_no_row", "no row with a positive current_a",
                 [&] { Line(InputFile::parse(driver_line_text(legs, [](int, double) { return -1.0; }), "inline", "line"), driver); });
    refusal_case("reader_line_table_all_nan", "no row has an impedance",
                 [] { Line("long", {0, 500e-12}, {std::nan(""), std::nan("")}); });
}

// The plateau check compares c + 2 and c - 2 on the early strobe: a line that reads two codes or
// more weaker at the early tap than at the strobe fails, and a flat line, one up to 0.8 codes
// weaker or one up to 1.6 codes stronger (the package's reflection) passes.
void test_plateau_check()
{
    Legs legs;
    for (double shift : {2.1, 2.5, 0.0, 0.8, -0.3, -1.0, -1.6}) {
        run_case("plateau_check_early_shift_" + text(shift), [&](Check& check) {
            for (int tenth = 25; tenth <= 125; ++tenth) {
                double code = tenth / 10.0 + 0.013;
                double strobe = 1 / (legs.pullup_on + code * legs.pullup_lsb);
                double early = 1 / (legs.pullup_on + (code + shift) * legs.pullup_lsb);
                Line line("long", {0, 120e-12, 130e-12, 500e-12}, {early, early, strobe, strobe});
                PlateauModel model = plateau_model(legs, line, 0, quiet());
                SearchResult result = reference_search(model, 0, Side::pullup);
                check.equal("line at code " + text(code) + " flagged", result.no_plateau, shift > 2);
                check.equal("line at code " + text(code) + " units", result.units,
                            shift > 2 ? 16 : 2 * static_cast<int>(code) + 1);
            }
        });
    }

    // A search that ends at code 14 compares code 15 on the early strobe.
    run_case("plateau_check_end_of_range", [&](Check& check) {
        double strobe = 1 / (legs.pullup_on + 14.3 * legs.pullup_lsb);
        double early = 1 / (legs.pullup_on + 15.8 * legs.pullup_lsb);
        Line line("long", {0, 120e-12, 130e-12, 500e-12}, {early, early, strobe, strobe});
        PlateauModel model = plateau_model(legs, line, 0, quiet());
        SearchResult result = reference_search(model, 0, Side::pullup);
        check.equal("order 0", result.found[0], 14);
        check.equal("flagged", result.no_plateau, 1);
        check.equal("units", result.units, 16);
    });
}

void test_search()
{
    Legs legs;
    // a line at code 6.3 of the pull-up: the search in half-LSB units gives 13
    double line_ohm = 1 / (legs.pullup_on + 6.3 * legs.pullup_lsb);
    run_case("search_offset_both_signs", [&](Check& check) {
        std::map<double, SearchResult> results;
        for (double offset : {0.0, 20e-3, -20e-3}) {
            PlateauModel model = plateau_model(legs, flat_line(line_ohm), offset, quiet());
            SearchResult result = reference_search(model, 0, Side::pullup);
            results[offset] = result;
            check.equal("units at offset " + text(offset), result.units, 13);
            check.equal("bracket failed", result.bracket_failed, 0);
            check.equal("no plateau", result.no_plateau, 0);
        }
        // each order moves the other way with the offset's sign
        check.problem(results[20e-3].found[0] > results[20e-3].found[1] ? ""
                      : "positive offset: order 0 should find the higher code");
        check.problem(results[-20e-3].found[0] < results[-20e-3].found[1] ? ""
                      : "negative offset: order 1 should find the higher code");
        check.equal("no offset, order 0", results[0.0].found[0], 6);
        check.equal("no offset, order 1", results[0.0].found[1], 6);
    });

    // An offset that reverses with the swap cancels in the mean; one that does not moves both
    // searches the same way, by about a code for 20 mV.
    run_case("search_offset_not_reversing", [&](Check& check) {
        PlateauModel reversing = plateau_model_by_order(legs, flat_line(line_ohm), {20e-3, -20e-3, 0, 0});
        PlateauModel alike = plateau_model_by_order(legs, flat_line(line_ohm), {20e-3, 20e-3, 0, 0});
        SearchResult cancelled = reference_search(reversing, 0, Side::pullup);
        SearchResult moved = reference_search(alike, 0, Side::pullup);
        check.equal("reversing offset, units", cancelled.units, 13);
        check.equal("offset alike in both orders, order 0 against order 1", moved.found[0], moved.found[1]);
        check.problem(moved.units > 13 ? "" : "an offset alike in both orders should raise the code, units "
                                              + std::to_string(moved.units));
    });

    run_case("search_pulldown_half_bit", [&](Check& check) {
        // pull-down at code 9.8: the two orders find 9, the half bit is set
        double ohm = 1 / (legs.pulldown_on + 9.8 * legs.pulldown_lsb);
        PlateauModel model = plateau_model(legs, flat_line(ohm), 0, quiet());
        SearchResult result = reference_search(model, 0, Side::pulldown);
        check.equal("units", result.units, 19);
    });

    run_case("search_bracket_fails", [&](Check& check) {
        PlateauModel model = plateau_model(legs, flat_line(20), 0, quiet());
        SearchResult result = reference_search(model, 0, Side::pullup);
        check.equal("bracket failed", result.bracket_failed, 1);
        check.equal("default units", result.units, 16);
    });

    run_case("search_no_plateau", [&](Check& check) {
        // a lumped load reads 30 ohm at the early tap and 50 ohm at the strobe
        Line lumped("long", {0, 100e-12, 200e-12, 400e-12}, {20, 30, 50, 70});
        PlateauModel model = plateau_model(legs, lumped, 0, quiet());
        SearchResult result = reference_search(model, 0, Side::pullup);
        PlateauModel healthy = plateau_model(legs, flat_line(50), 0, quiet());
        SearchResult good = reference_search(healthy, 0, Side::pullup);
        check.equal("lumped load flagged", result.no_plateau, 1);
        check.equal("flat line flagged", good.no_plateau, 0);
    });
}

// WRITE

void test_write()
{
    double ui = 500e-12;
    run_case("write_two_tap_eye", [&](Check& check) {
        // main cursor 0.8 in a 400 ps ramp, post-cursor 0.2: height 0.6 swing, width UI - R/8
        WriteModel model(InputFile::parse(write_text(write_edges(1e-9, 400e-12, 400e-12, 0.8), 13, 13), "inline", "write"));
        WriteResult result = model.evaluate(13, 13, {0.0}, quiet());
        check.close("delay", result.delay_s, 1e-9 + 250e-12, 1e-12);
        check.close("eye height", result.eye_height_v, 0.6 * vdd, 2e-3);
        check.close("eye width", result.eye_width_ui, 0.9, 0.01);
        check.close("eye centre", result.eye_centre_ui, 0.45, 0.01);
        check.equal("eye errors", result.eye_errors, 0);
        // a channel of one UI of memory gives the same eye after a quiet start
        WriteResult quiet_start = model.evaluate(13, 13, {0.0}, quiet(), 1e-12, 16);
        check.close("eye height after 16 zeros", quiet_start.eye_height_v, 0.6 * vdd, 2e-3);
        check.close("eye width after 16 zeros", quiet_start.eye_width_ui, 0.9, 0.01);
        check.equal("eye errors after 16 zeros", quiet_start.eye_errors, 0);
    });

    run_case("write_unequal_tails", [&](Check& check) {
        // The falling edge creeps from 10 mV to 6 mV over its window and is cut off there.
        // Unless the two finals are made equal, the level climbs by 6 mV for each pair of
        // edges, about 0.75 V by the measured period. The creep of the falls of the last
        // 11 ns still lifts the levels by up to about 0.1 V.
        Wave wave;
        wave.points = {{0, 0}, {3e-9, 0}, {3.1e-9, vdd}, {15e-9, vdd}, {15.1e-9, 0.01}, {26e-9, 0.006}};
        WriteModel model(InputFile::parse(write_text(wave, 13, 13), "inline", "write"));
        WriteResult result = model.evaluate(13, 13, {0.0}, quiet());
        double lowest = *std::min_element(result.pin_v.begin(), result.pin_v.end());
        double highest = *std::max_element(result.pin_v.begin(), result.pin_v.end());
        check.problem(lowest > -0.01 && lowest < 0.12 ? "" : "lowest level " + text(lowest) + " V");
        check.problem(highest > vdd - 0.01 && highest < vdd + 0.12 ? "" : "highest level " + text(highest) + " V");
    });

    run_case("write_rate_height", [&](Check& check) {
        // 32 of 127 zeros sit at 0.24 V and 32 ones at 0.96 V: solve 32/127 Q((t - 0.24)/s) = 1e-12
        WriteModel model(InputFile::parse(write_text(write_edges(1e-9, 400e-12, 400e-12, 0.8), 13, 13), "inline", "write"));
        Assumptions assumptions = quiet();
        assumptions.slicer_noise_v = 2e-3;
        WriteResult result = model.evaluate(13, 13, {0.0}, assumptions);
        double low = 0;
        double high = 20;
        for (int step = 0; step < 80; ++step) {
            double middle = (low + high) / 2;
            (32.0 / 127 * normal_tail(middle) > 1e-12 ? low : high) = middle;
        }
        double expected = 0.6 * vdd - 2 * low * 2e-3;
        check.close("height at 1e-12", result.rate_height_v, expected, 0.5e-3);
    });

    run_case("write_dqs_edges_both_orders", [&](Check& check) {
        // rise ramp 100 ps and fall ramp 300 ps, then the reverse: the DQS edges split by 100 ps
        // and the margins from the earlier and the later edge are both 150 ps. A second line
        // is sampled 160 ps later.
        for (bool slow_fall : {true, false}) {
            double rise = slow_fall ? 100e-12 : 300e-12;
            double fall = slow_fall ? 300e-12 : 100e-12;
            WriteModel model(InputFile::parse(write_text(write_edges(1e-9, rise, fall, 1.0), 9, 11), "inline", "write"));
            WriteResult result = model.evaluate(9, 11, {0.0, -160e-12}, quiet());
            std::string order = slow_fall ? "slow fall: " : "slow rise: ";
            check.close(order + "dqs rise", result.dqs_rise_ui * ui, 250e-12, 1e-12);
            check.close(order + "dqs fall", result.dqs_fall_ui * ui, 250e-12 + (fall - rise) / 2, 1e-12);
            check.close(order + "setup", result.lines.at(0).setup_margin_s, 150e-12, 2e-12);
            check.close(order + "hold", result.lines.at(0).hold_margin_s, 150e-12, 2e-12);
            // 160 ps later the later DQS edge lies past the rate width and the earlier one inside
            check.close(order + "rate at DQS", result.lines.at(0).rate_at_dqs, 0, 1e-15);
            check.problem(result.lines.at(1).rate_at_dqs > 0.1 ? "" : order + "rate of the late-sampled line at DQS "
                                                                          + text(result.lines.at(1).rate_at_dqs));
        }
    });

    run_case("write_skew_moves_margins", [&](Check& check) {
        WriteModel model(InputFile::parse(write_text(write_edges(1e-9, 100e-12, 100e-12, 1.0), 13, 13), "inline", "write"));
        WriteResult result = model.evaluate(13, 13, {0.0, 20e-12}, quiet());
        const WriteLine& late = result.lines.at(1);
        const WriteLine& even = result.lines.at(0);
        check.close("setup of the late DQ", late.setup_margin_s, even.setup_margin_s - 20e-12, 1e-12);
        check.close("hold of the late DQ", late.hold_margin_s, even.hold_margin_s + 20e-12, 1e-12);
    });

    run_case("write_rate_width_jitter", [&](Check& check) {
        // 64 of 127 bits follow a change and 64 precede one. With the sample jittering against
        // the data by two 3 ps edges, the width is UI - 2 x s, where 64/127 Q(x) = 1e-12.
        WriteModel model(InputFile::parse(write_text(write_edges(1e-9, 100e-12, 100e-12, 1.0), 13, 13), "inline", "write"));
        Assumptions assumptions = quiet();
        assumptions.clock_jitter_s = 3e-12;
        WriteResult result = model.evaluate(13, 13, {0.0}, assumptions);
        double low = 0;
        double high = 20;
        for (int step = 0; step < 80; ++step) {
            double middle = (low + high) / 2;
            (64.0 / 127 * normal_tail(middle) > 1e-12 ? low : high) = middle;
        }
        double expected = (ui - 2 * low * std::sqrt(2.0) * 3e-12) / ui;
        check.close("width at 1e-12", result.rate_width_ui, expected, 0.004);
    });

    run_case("passing_span_both_orders", [](Check& check) {
        // from a failing index the widest span wins, from a passing one its own span
        std::vector<double> narrow_first{1, 0, 0, 1, 0, 0, 0, 0, 1};
        std::vector<double> wide_first{1, 0, 0, 0, 0, 1, 0, 0, 1};
        RateSpan one = passing_span(narrow_first, 0, 1e-12);
        RateSpan other = passing_span(wide_first, 8, 1e-12);
        RateSpan own = passing_span(narrow_first, 1, 1e-12);
        check.close("wide span low, narrow first", one.low, 3.04, 1e-9);
        check.close("wide span high, narrow first", one.high, 7.96, 1e-9);
        check.close("wide span low, wide first", other.low, 0.04, 1e-9);
        check.close("wide span high, wide first", other.high, 4.96, 1e-9);
        check.close("own span low", own.low, 0.04, 1e-9);
        check.close("own span high", own.high, 2.96, 1e-9);
    });

    run_case("rate_noise", [](Check& check) {
        std::vector<double> samples(100, 0.6);
        RateEstimate estimate(samples, 1e-12, 10, 10, {1, 1, 1}, 2e-3, 0);
        check.close("rate", estimate.rate(5, 0.596), normal_tail(2), 1e-9);
    });

    run_case("rate_jitter", [](Check& check) {
        // a one that is high from sample 100 on, sampled 20 grid points late, jitter 10 grid points
        std::vector<double> samples(300, 0.0);
        for (std::size_t index = 100; index < samples.size(); ++index) samples[index] = 1.0;
        RateEstimate estimate(samples, 1e-12, 0, 1, {1}, 0, 10e-12);
        double discrete = 0;
        double total = 0;
        for (int offset = -80; offset <= 80; ++offset) {
            double weight = std::exp(-0.5 * offset * offset / 100.0);
            total += weight;
            if (120 + offset < 100) discrete += weight;
        }
        check.close("rate", estimate.rate(120, 0.5), discrete / total, 1e-6);
        check.close("rate against the normal tail", estimate.rate(120, 0.5), normal_tail(2.05), 0.003);
    });

    refusal_case("write_unsettled", "has not settled", [] {
        Wave creeping;
        creeping.points = {{0, 0}, {2e-9, 0}, {3e-9, 0.8}, {14e-9, 1.1}, {15e-9, 0.3}, {26e-9, 0.0}};
        WriteModel(InputFile::parse(write_text(creeping, 13, 13), "inline", "write"));
    });
    refusal_case("write_missing_setting", "no edge responses at pull-up 13 and pull-down 14", [] {
        WriteModel model(InputFile::parse(write_text(write_edges(1e-9, 100e-12, 100e-12, 1.0), 13, 13), "inline", "write"));
        model.evaluate(13, 14, {0.0}, quiet());
    });
}

// READ

struct CodeErrors {
    std::vector<long> failing;  // codes with an error on either slicer
    std::vector<long> rise;     // errors of each code
    std::vector<long> fall;
};

CodeErrors code_errors(const ReadSet& set)
{
    CodeErrors result;
    std::vector<std::vector<int>> bits = burst_bits(128);
    for (int code = 0; code < delay_codes; ++code) {
        ReadErrors errors = run_read(set, quiet(), 1.3e-9, middle_codes(code), bits);
        long rise = 0;
        long fall = 0;
        for (int line = 0; line < lane_width; ++line) {
            rise += errors.rise[static_cast<std::size_t>(line)];
            fall += errors.fall[static_cast<std::size_t>(line)];
        }
        result.rise.push_back(rise);
        result.fall.push_back(fall);
        if (rise + fall > 0) result.failing.push_back(code);
    }
    return result;
}

std::string same_codes(const std::string& what, const std::vector<long>& got, const std::vector<long>& want)
{
    if (got == want) return "";
    std::string list;
    for (long code : got) list += " " + std::to_string(code);
    return what + " fail at" + list;
}

// The raw stream of DQ0 over the 17 words from the planned first read
std::vector<int> raw_stream(ReadLane& lane, const ReadPlan& plan, long cycles)
{
    std::vector<int> raw;
    for (long cycle = 0; cycle < cycles; ++cycle) {
        ReadControls controls;
        controls.dqs_gate = cycle >= plan.gate_open && cycle < plan.gate_close;
        long word = cycle - plan.first_read;
        controls.read_word = word >= 0 ? static_cast<int>(word % 4) : 0;
        ReadData data = lane.clock(controls);
        if (word < 0 || word > 16) continue;
        for (int bit = 0; bit < word_bits; ++bit) raw.push_back((data[0] >> bit) & 1);
    }
    return raw;
}

// Burst bits k that differ from bit k - distance, low outside the burst: the errors of a read
// whose bits land distance places later than its alignment expects
long moved_errors(const std::vector<int>& burst, int distance)
{
    long errors = 0;
    long count = static_cast<long>(burst.size());
    for (long bit = 0; bit < count; ++bit) {
        long source = bit - distance;
        int seen = source >= 0 && source < count ? burst[static_cast<std::size_t>(source)] : 0;
        errors += seen != burst[static_cast<std::size_t>(bit)];
    }
    return errors;
}

void test_read()
{
    run_case("read_burst_is_prbs7_seed_0x40", [](Check& check) {
        std::string want = "10000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001";
        std::vector<std::vector<int>> bits = burst_bits(128);
        check.equal("lines", bits.size(), lane_width);
        for (const std::vector<int>& line : bits) check.problem(bit_string(line) == want ? "" : "burst " + bit_string(line));
    });

    // The rise slicer samples 1000 + 20 code ps after its DQS crossing and the fall slicer
    // 100 ps later (or earlier), and DQ crosses the reference every 500 ps from the DQS
    // crossing on. A code fails where a sample lands on a crossing, and where the two clocks
    // fall in different UIs after their edges, so that one bit is sampled twice and one never.
    run_case("read_failing_codes_both_orders", [](Check& check) {
        for (double extra : {100e-12, -100e-12}) {
            ReadFiles files;
            files.fall_extra = extra;
            fs::path folder = work / (extra > 0 ? "read_late_fall" : "read_early_fall");
            write_read_set(folder, files);
            ReadSet set = ReadSet::load(folder.string(), "long");
            CodeErrors errors = code_errors(set);
            std::string order = extra > 0 ? "late fall clock: " : "early fall clock: ";
            check.problem(same_codes(order + "codes", errors.failing,
                          extra > 0 ? std::vector<long>{0, 20, 21, 22, 23, 24, 25, 45, 46, 47, 48, 49, 50}
                          : std::vector<long>{0, 1, 2, 3, 4, 5, 25, 26, 27, 28, 29, 30, 50,
                          51, 52, 53, 54, 55}));
            // one code in each order where a single slicer samples on a crossing
            std::size_t clean = extra > 0 ? 25 : 55;
            bool rise_fails = errors.rise[clean] > 0;
            bool fall_fails = errors.fall[clean] > 0;
            if (rise_fails == fall_fails || rise_fails != (extra > 0))
                check.problem(order + "code " + std::to_string(clean) + " should fail on the "
                              + (extra > 0 ? "rise" : "fall") + " slicer alone, has "
                              + std::to_string(errors.rise[clean]) + " rise and "
                              + std::to_string(errors.fall[clean]) + " fall errors");
        }
    });

    // 1000 + 20 code ps is a lag of floor(2 + code / 25) UI, and burst bit k lands at raw bit
    // k + 4 - lag, behind two preamble positions.
    run_case("read_in_position_by_lag", [](Check& check) {
        fs::path folder = work / "read_lag";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        for (int code : {12, 40, 63}) {
            ReadErrors errors = run_read(set, quiet(), 1.3e-9, middle_codes(code), burst_bits(128));
            std::string at = " at code " + std::to_string(code);
            int lag = 2 + code / 25;
            check.equal("errors" + at, errors.total(), 0);
            check.equal("compared bits" + at, errors.compared_bits, 128);
            check.equal("lag found" + at, errors.lag_found, 1);
            check.equal("lag" + at, errors.lag_ui, lag);
            check.equal("alignment" + at, errors.alignment, 4 - lag);
        }
    });

    run_case("read_raw_word_holds_preamble", [](Check& check) {
        // At a lag of 2 raw bits 0 and 1 are the preamble's last two UI of low DQ and raw bit 2
        // is burst bit 0, so raw word 0 of 1000 0011 ... is 0000 0100 read from bit 7 down.
        fs::path folder = work / "read_raw";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        ReadCodes codes = middle_codes(12);
        ReadLane lane(set, quiet(), 1.3e-9);
        lane.set_codes(codes);
        ReadPlan plan = plan_read(lane, set, codes, 128);
        lane.send_burst(plan.burst_cycle, burst_bits(128));
        std::vector<int> raw = raw_stream(lane, plan, plan.first_read + 20);
        std::vector<int> burst = burst_bits(128)[0];
        std::vector<int> want = {0, 0};
        want.insert(want.end(), burst.begin(), burst.end());
        check.equal("raw bits", raw.size(), 136);
        raw.resize(130);
        check.problem(raw == want ? "" : "raw stream " + bit_string(raw));
    });

    run_case("read_lag_5_loses_bit_0", [](Check& check) {
        // 600 ps in the receiver: code 63 samples 2560 ps after its edge, so burst bit 0 would
        // sit at raw bit -1 and is lost on every line, whatever its value.
        ReadFiles files;
        files.receiver_s = 600e-12;
        fs::path folder = work / "read_lag5";
        write_read_set(folder, files);
        ReadSet set = ReadSet::load(folder.string(), "long");
        ReadErrors errors = run_read(set, quiet(), 1.3e-9, middle_codes(63), burst_bits(128));
        check.equal("lag", errors.lag_ui, 5);
        check.equal("alignment", errors.alignment, -1);
        check.equal("errors", errors.total(), lane_width);
    });

    run_case("read_given_alignment", [](Check& check) {
        // an alignment one bit off compares each bit with its neighbour
        fs::path folder = work / "read_given";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        std::vector<std::vector<int>> bits = burst_bits(128);
        ReadCodes codes = middle_codes(12);
        ReadLane probe(set, quiet(), 1.3e-9);
        for (int alignment : {1, 2, 3}) {
            ReadPlan plan = plan_read(probe, set, codes, 128);
            plan.alignment = alignment;
            plan.measured_alignment = false;
            ReadErrors errors = run_read(set, quiet(), 1.3e-9, codes, bits, &plan);
            check.equal("errors at alignment " + std::to_string(alignment), errors.total(),
                        lane_width * moved_errors(bits[0], 2 - alignment));
        }
    });

    run_case("read_gate_opened_on_idle", [](Check& check) {
        // A tap below the idle level: a gate that opens on the released line passes one
        // extra edge, and the burst lands one FIFO position (two bits) later than its lag says.
        fs::path folder = work / "read_gate";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        ReadCodes codes = middle_codes(12);
        codes.vref_dqs = 20;
        std::vector<std::vector<int>> bits = burst_bits(128);
        ReadLane probe(set, quiet(), 1.3e-9);
        ReadPlan plan = plan_read(probe, set, codes, 128);
        ReadErrors good = run_read(set, quiet(), 1.3e-9, codes, bits, &plan);
        ReadPlan early = plan;
        early.gate_open = 1;
        ReadErrors slipped = run_read(set, quiet(), 1.3e-9, codes, bits, &early);
        check.equal("errors with the gate in the preamble", good.total(), 0);
        check.equal("alignment with the gate in the preamble", good.alignment, 2);
        check.equal("alignment with the gate on the idle line", slipped.alignment, 2);
        check.equal("errors with the gate on the idle line", slipped.total(), lane_width * moved_errors(bits[0], 2));
    });

    run_case("read_two_bursts", [](Check& check) {
        // The gate closes between bursts and resets the ring counter, so both land alike. The
        // first burst of 68 DQS cycles leaves the counter six positions on.
        fs::path folder = work / "read_two";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        ReadCodes codes = middle_codes(12);
        ReadLane lane(set, quiet(), 1.3e-9);
        lane.set_codes(codes);
        ReadPlan plan = plan_read(lane, set, codes, 128);
        long gap = 40;
        std::vector<std::vector<int>> first(lane_width, prbs7(136));
        std::vector<std::vector<int>> second = burst_bits(128);
        lane.send_burst(plan.burst_cycle, first);
        lane.send_burst(plan.burst_cycle + gap, second);
        std::vector<int> received[2];
        for (long cycle = 0; cycle < plan.gate_close + gap + 4; ++cycle) {
            long local = cycle % gap;
            ReadControls controls;
            controls.dqs_gate = local >= plan.gate_open && local < plan.gate_close;
            long word = local - plan.first_read;
            controls.read_word = word >= 0 ? static_cast<int>(word % 4) : 0;
            ReadData data = lane.clock(controls);
            if (word < 0 || word > 16) continue;
            for (int bit = 0; bit < word_bits; ++bit) received[cycle / gap].push_back((data[0] >> bit) & 1);
        }
        for (int burst = 0; burst < 2; ++burst) {
            const std::vector<int>& sent = (burst == 0 ? first : second)[0];
            long errors = 0;
            for (std::size_t index = 0; index < 128; ++index) errors += received[burst][index + 2] != sent[index];
            check.equal("errors in burst " + std::to_string(burst + 1) + " at alignment 2", errors, 0);
        }
    });

    run_case("read_postamble_length", [](Check& check) {
        // A burst of 128 bits releases its lines 159 UI (79.5 ns) after its preamble begins,
        // so the next may start 20 cycles later and not 19.
        fs::path folder = work / "read_postamble";
        write_read_set(folder, ReadFiles());
        ReadSet set = ReadSet::load(folder.string(), "long");
        for (long gap : {19, 20}) {
            ReadLane lane(set, quiet(), 1.3e-9);
            lane.send_burst(2, burst_bits(128));
            bool refused = false;
            try {
                lane.send_burst(2 + gap, burst_bits(128));
            } catch (const ModelError&) {
                refused = true;
            }
            check.equal("second burst refused " + std::to_string(gap) + " cycles later", refused, gap == 19);
        }
    });

    run_case("read_fifo_setup", [](Check& check) {
        // With 4.5 ns of setup, reading two cycles before the planned cycle puts the
        // capturing edge after the last write of each word but inside its setup time, so
        // every word reads as the storage held it before.
        ReadFiles files;
        files.fifo = "gate_delay_s = 100e-12\nwrite_delay_s = 100e-12\nsetup_s = 4.5e-9\nhold_s = 1.2e-9\n";
        fs::path folder = work / "read_setup";
        write_read_set(folder, files);
        ReadSet set = ReadSet::load(folder.string(), "long");
        ReadCodes codes = middle_codes(12);
        ReadLane probe(set, quiet(), 1.3e-9);
        ReadPlan plan = plan_read(probe, set, codes, 128);
        ReadErrors planned = run_read(set, quiet(), 1.3e-9, codes, burst_bits(128), &plan);
        plan.first_read -= 2;
        ReadErrors early = run_read(set, quiet(), 1.3e-9, codes, burst_bits(128), &plan);
        check.equal("errors as planned", planned.total(), 0);
        check.problem(early.total() > 100 ? "" : "reading inside the setup time gave only "
                      + std::to_string(early.total()) + " errors");
    });

    run_case("read_slicer_noise_2mv", [](Check& check) {
        // rise tap 2 mV below the high level: each one reads low with probability Q(1)
        ReadFiles files;
        for (int code = 0; code < delay_codes; ++code)
            files.taps.push_back(code < 62 ? 0.3 + code * 0.598 / 62 : code == 62 ? 0.898 : 0.95);
        fs::path folder = work / "read_noise";
        write_read_set(folder, files);
        ReadSet set = ReadSet::load(folder.string(), "long");
        Assumptions assumptions = quiet();
        assumptions.slicer_noise_v = 2e-3;
        ReadCodes codes = middle_codes(12);
        codes.vref_rise.fill(62);
        codes.vref_fall.fill(31);
        std::vector<std::vector<int>> bits = burst_bits(128);
        ReadErrors errors = run_read(set, assumptions, 1.3e-9, codes, bits);
        long ones = 0;
        long rise_errors = 0;
        for (int line = 0; line < lane_width; ++line) {
            for (long index = 0; index < 128; index += 2) ones += bits[static_cast<std::size_t>(line)][static_cast<std::size_t>(index)];
            rise_errors += errors.rise[static_cast<std::size_t>(line)];
        }
        double expected = normal_tail(1) * static_cast<double>(ones);
        long fall_errors = errors.total() - rise_errors;
        check.equal("alignment", errors.alignment, 2);
        check.equal("fall errors", fall_errors, 0);
        check.close("rise errors", static_cast<double>(rise_errors), expected, 4 * std::sqrt(expected));
    });

    run_case("dqs_level_against_tap_and_offset", [](Check& check) {
        // idle pad 600 mV, taps 595.2 (31) and 604.8 mV (32); the pad is low from the preamble on
        struct Trial {
            double offset_v;
            int code;
            bool idle;
        };
        for (Trial trial : {Trial{0, 31, true}, Trial{0, 32, false}, Trial{-10e-3, 32, true}, Trial{10e-3, 31, false}}) {
            ReadFiles files;
            files.level_offset_v = trial.offset_v;
            fs::path folder = work / "read_level";
            write_read_set(folder, files);
            ReadSet set = ReadSet::load(folder.string(), "long");
            ReadLane lane(set, quiet(), 1.3e-9);
            ReadCodes codes = middle_codes(12);
            codes.vref_dqs = trial.code;
            lane.set_codes(codes);
            lane.send_burst(4, burst_bits(128));
            std::string at = " at code " + std::to_string(trial.code) + ", offset " + text(trial.offset_v * 1e3) + " mV";
            lane.clock(ReadControls());
            check.equal("idle level" + at, lane.dqs_level(), trial.idle);
            while (lane.cycle() < 6) lane.clock(ReadControls());  // pad driven low from 18.3 ns
            check.equal("driven low" + at, lane.dqs_level(), 0);
        }
    });

    run_case("dqs_level_noise_2mv", [](Check& check) {
        // threshold 2 mV under the idle pad: low with probability Q(1)
        ReadFiles files;
        for (int code = 0; code < delay_codes; ++code) files.taps.push_back(0.3 + code * 0.6 / 63);
        files.taps[32] = 0.598;
        fs::path folder = work / "read_level_noise";
        write_read_set(folder, files);
        ReadSet set = ReadSet::load(folder.string(), "long");
        Assumptions assumptions = quiet();
        assumptions.level_noise_v = 2e-3;
        ReadLane lane(set, assumptions, 1.3e-9);
        lane.set_codes(middle_codes(12));
        const long cycles = 20000;
        long low = 0;
        for (long cycle = 0; cycle < cycles; ++cycle) {
            lane.clock(ReadControls());
            low += !lane.dqs_level();
        }
        double expected = normal_tail(1) * cycles;
        check.close("cycles reading low", static_cast<double>(low), expected, 4 * std::sqrt(expected));
    });

    run_case("pulse_width_linear_between_codes", [](Check& check) {
        DqsPulse pulse(InputFile::parse("kind = dqs_pulse\n" + corner_lines()
                                        + "table min_width\n code rx_width_s\n 0 200e-12\n 32 330e-12\n 63 460e-12\n",
                                        "inline", "dqs_pulse"));
        check.close("code 0", pulse.min_width_s[0], 200e-12, 1e-18);
        check.close("code 16", pulse.min_width_s[16], 265e-12, 1e-18);
        check.close("code 32", pulse.min_width_s[32], 330e-12, 1e-18);
        check.close("code 48", pulse.min_width_s[48], 330e-12 + 16.0 / 31 * 130e-12, 1e-18);
        check.close("code 63", pulse.min_width_s[63], 460e-12, 1e-18);
    });

    // At tap 32 (604.76 mV) every DQS pulse is above the tap from 25.397 ps into its rising
    // ramp to 24.603 ps into its falling ramp, 499.206 ps, and the receiver adds 40 ps on the
    // fall. A minimum 2 ps over that width loses every pulse, 2 ps under it passes them all.
    // From a DRAM delay of 1.3 ns each 4 ns window starts with the pad low, from 1.8 ns it
    // starts inside a pulse, whose fall then lies in the next window.
    run_case("pulse_lost_under_minimum_width", [](Check& check) {
        double width = 499.206e-12 + 40e-12;
        for (double dram_delay : {1.3e-9, 1.8e-9}) {
            for (double margin : {2e-12, -2e-12}) {
                ReadFiles files;
                files.receiver_fall_extra = 40e-12;
                files.min_width = " 0 " + text(width + margin) + "\n 63 " + text(width + margin) + "\n";
                fs::path folder = work / "read_pulse";
                write_read_set(folder, files);
                ReadSet set = ReadSet::load(folder.string(), "long");
                ReadCodes codes = middle_codes(12);
                ReadLane lane(set, quiet(), dram_delay);
                lane.set_codes(codes);
                ReadPlan plan = plan_read(lane, set, codes, 128);
                lane.send_burst(plan.burst_cycle, burst_bits(128));
                raw_stream(lane, plan, plan.gate_close + 4);
                std::string at = " at a DRAM delay of " + text(dram_delay * 1e9) + " ns, minimum "
                                 + text((width + margin) * 1e12) + " ps";
                long want = margin > 0 ? 0 : 66;
                check.equal("rise clocks" + at, lane.slicer_clocks(true), want);
                check.equal("fall clocks" + at, lane.slicer_clocks(false), want);
                if (margin < 0)
                    check.equal("errors" + at, run_read(set, quiet(), dram_delay, codes, burst_bits(128)).total(), 0);
            }
        }
    });

    // The plan drops the gate one burst length after it opens, while DQS still toggles. A hold
    // longer than a DQS low phase keeps every pulse of the burst, and a shorter one closes the
    // gate in the first low phase after the drop.
    run_case("read_gate_held_past_last_fall", [](Check& check) {
        for (double hold : {1.2e-9, 0.3e-9}) {
            ReadFiles files;
            files.receiver_hold_s = hold;
            fs::path folder = work / "read_hold";
            write_read_set(folder, files);
            ReadSet set = ReadSet::load(folder.string(), "long");
            ReadCodes codes = middle_codes(12);
            ReadLane lane(set, quiet(), 1.3e-9);
            lane.set_codes(codes);
            ReadPlan plan = plan_read(lane, set, codes, 128);
            double last_edge = lane.burst_start(plan.burst_cycle) + lane.channel_delay() + (preamble_ui + 127) * 500e-12;
            check.equal("drop before the last DQS edge", plan.gate_close * lane.cycle_s() + 100e-12 < last_edge, true);
            lane.send_burst(plan.burst_cycle, burst_bits(128));
            raw_stream(lane, plan, plan.gate_close + 4);
            std::string at = " with a hold of " + text(hold * 1e9) + " ns";
            if (hold > 1e-9) {
                check.equal("rise clocks" + at, lane.slicer_clocks(true), 66);
                check.equal("fall clocks" + at, lane.slicer_clocks(false), 66);
                check.equal("errors" + at, run_read(set, quiet(), 1.3e-9, codes, burst_bits(128)).total(), 0);
            } else {
                check.equal("rise clocks cut short" + at, lane.slicer_clocks(true) < 66, true);
            }
        }
    });

    run_case("passing_runs_both_orders", [](Check& check) {
        std::vector<long> early_rise(20, 0);
        std::vector<long> late_rise(20, 0);
        for (int code : {0, 1, 9, 10, 19}) early_rise[static_cast<std::size_t>(code)] = 3;
        for (int code : {0, 5, 6, 15, 16}) late_rise[static_cast<std::size_t>(code)] = 1;
        std::vector<CodeRun> one = overlap(passing_runs(early_rise), passing_runs(late_rise));
        std::vector<CodeRun> other = overlap(passing_runs(late_rise), passing_runs(early_rise));
        CodeRun best = widest(one);
        CodeRun best_other = widest(other);
        check.equal("runs", one.size(), 4);
        check.equal("runs the other way", other.size(), 4);
        check.equal("widest first", best.first, 11);
        check.equal("widest last", best.last, 14);
        check.equal("other widest first", best_other.first, 11);
        check.equal("other widest last", best_other.last, 14);
    });
}

// PROGRAM

struct Run {
    int status = 0;
    std::string output;
    std::map<std::string, double> figures;
};

Run run(const std::vector<std::string>& words)
{
    Run result;
    std::ostringstream output;
    std::ostringstream messages;
    result.status = run_command(words, output, messages);
    result.output = output.str();
    std::istringstream lines(result.output);
    for (std::string line; std::getline(lines, line);) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    return result;
}

void check_figure(Check& check, const Run& result, const std::string& name, double want, double tolerance)
{
    auto found = result.figures.find(name);
    if (result.status != 0) check.miss("exit status " + std::to_string(result.status));
    else if (found == result.figures.end()) check.miss("no figure " + name);
    else check.close(name, found->second, want, tolerance);
}

void test_program()
{
    // The slow-corner block runs of the long channel: the transistor lane at slow also
    // calibrated both sides to code 8 with the half segment, 50.4 and 51.0 ohm.
    run_case("program_calibrate_slow_blocks", [](Check& check) {
        Run result = run({"calibrate", "--inputs", (cases / "model_slow").string(), "--channel", "long"});
        check_figure(check, result, "dq0_pullup_units", 17, 0);
        check_figure(check, result, "dq0_pullup_ohm", 50.42, 0.05);
        check_figure(check, result, "assumed_comparator_noise_mv_rms", 1, 0);
        check_figure(check, result, "assumed_clock_jitter_ps_rms", 3, 0);
        check_figure(check, result, "assumed_slicer_noise_mv_rms", 2, 0);
        check_figure(check, result, "assumed_lane_skew_ps", 10, 0);
    });

    run_case("program_read_in_position", [](Check& check) {
        // the ramp set of the read tests at code 12: a lag of 2, so alignment 2, and one bit
        // off in the given alignment compares each bit with the one after it
        fs::path folder = work / "program_read";
        write_read_set(folder, ReadFiles());
        std::vector<std::string> words = {"read", "--inputs", folder.string(), "--channel", "long", "--delay", "12"};
        Run result = run(words);
        check_figure(check, result, "errors", 0, 0);
        check_figure(check, result, "compared_bits_per_dq", 128, 0);
        check_figure(check, result, "sample_lag_ui", 2, 0);
        check_figure(check, result, "read_alignment", 2, 0);
        check_figure(check, result, "assumed_level_noise_mv_rms", 2, 0);
        words.insert(words.end(), {"--alignment", "3"});
        Run moved = run(words);
        check_figure(check, moved, "read_alignment", 3, 0);
        check_figure(check, moved, "errors", static_cast<double>(lane_width * moved_errors(burst_bits(128)[0], -1)), 0);
    });

    run_case("program_refuses_garbled_input", [](Check& check) {
        fs::path folder = work / "garbled";
        fs::create_directories(folder);
        fs::copy_file(cases / "model_garbled_driver.txt", folder / "driver.txt");
        std::ofstream(folder / "line_long.txt") << line_text("long", {{0, 50}, {500e-12, 50}});
        std::ofstream(folder / "comparator.txt") << comparator_text(0);
        Run result = run({"calibrate", "--inputs", folder.string(), "--channel", "long"});
        check.equal("exit status", result.status, 1);
        check.problem(result.output.empty() ? "" : "figures printed");
    });

    run_case("program_refuses_missing_folder", [](Check& check) {
        Run result = run({"write", "--inputs", (work / "absent").string(), "--channel", "long", "--pullup", "13",
                          "--pulldown", "13"});
        check.equal("exit status", result.status, 1);
        check.problem(result.output.empty() ? "" : "figures printed");
    });

    run_case("program_refuses_unknown_option", [](Check& check) {
        Run result = run({"calibrate", "--inputs", (cases / "model_slow").string(), "--channel", "long", "--cornr", "x"});
        check.equal("exit status", result.status, 2);
    });
}

}

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::cerr << "usage: test_model CASES_FOLDER\n";
        return 2;
    }
    cases = argv[1];

    // scratch files go to the temporary folder, never into the work tree
    auto stamp = std::chrono::steady_clock::now().time_since_epoch().count();
    work = fs::temp_directory_path() / ("sucal_model_test_" + std::to_string(stamp));
    fs::create_directories(work);

    test_reader();
    test_plateau();
    test_unsolved();
    test_plateau_check();
    test_search();
    test_write();
    test_read();
    test_program();

    fs::remove_all(work);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
