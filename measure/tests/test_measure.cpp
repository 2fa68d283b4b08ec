#include "commands.hpp"
#include "measures.hpp"
#include "numbers.hpp"
#include "pwl.hpp"
#include "sequence.hpp"
#include "wave.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;

namespace {

// HARNESS

int passed = 0;
int failed = 0;
std::string program;
fs::path cases;
fs::path work;

void report(const std::string& name, const std::string& problem)
{
    if (problem.empty()) {
        std::cout << "pass " << name << '\n';
        ++passed;
    } else {
        std::cout << "FAIL " << name << ": " << problem << '\n';
        ++failed;
    }
}

// A case returns an empty string when it holds, otherwise what went wrong.
void run_case(const std::string& name, const std::function<std::string()>& body)
{
    std::string problem;
    try {
        problem = body();
    } catch (const std::exception& error) {
        problem = std::string("unexpected error: ") + error.what();
    }
    report(name, problem);
}

// A case that must be refused with an error
void failure_case(const std::string& name, const std::function<void()>& body)
{
    std::string problem;
    try {
        body();
        problem = "no error raised";
    } catch (const MeasureError&) {
    } catch (const UsageError&) {
    } catch (const std::exception& error) {
        problem = std::string("wrong kind of error: ") + error.what();
    }
    report(name, problem);
}

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string near(const std::string& what, double got, double want, double tolerance)
{
    if (std::fabs(got - want) <= tolerance) return "";
    return what + " " + text(got) + ", expected " + text(want) + " within " + text(tolerance);
}

std::string same(const std::string& what, long got, long want)
{
    if (got == want) return "";
    return what + " " + std::to_string(got) + ", expected " + std::to_string(want);
}

std::string first_problem(const std::vector<std::string>& problems)
{
    for (const std::string& problem : problems)
        if (!problem.empty()) return problem;
    return "";
}

// COMMAND LINE

struct Run {
    int status = 0;
    std::string output;
    std::string messages;
    std::map<std::string, double> figures;
    std::string format_problem;  // a stdout line that is not a figure
};

Run run(const std::vector<std::string>& words)
{
    Run result;
    std::ostringstream output;
    std::ostringstream messages;
    result.status = run_command(words, output, messages);
    result.output = output.str();
    result.messages = messages.str();

    std::istringstream lines(result.output);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals == std::string::npos || line.find('=', equals + 2) != std::string::npos) {
            result.format_problem = "not a figure line: '" + line + "'";
            continue;
        }
        result.figures[line.substr(0, equals)] = std::strtod(line.c_str() + equals + 3, nullptr);
    }
    return result;
}

std::string figure(const Run& result, const std::string& name, double want, double tolerance)
{
    if (result.status != 0)
        return "exit status " + std::to_string(result.status) + ": " + result.messages;
    if (!result.format_problem.empty()) return result.format_problem;
    auto found = result.figures.find(name);
    if (found == result.figures.end())
        return "no figure " + name + " in '" + result.output + "'";
    return near(name, found->second, want, tolerance);
}

std::string refused(const Run& result, int status)
{
    if (result.status != status)
        return "exit status " + std::to_string(result.status) + ", expected " + std::to_string(status);
    if (!result.output.empty()) return "figures printed on failure: " + result.output;
    if (result.messages.empty()) return "no message";
    return "";
}

// WAVEFORMS

using Points = std::vector<PwlPoint>;

double value_at(const Points& points, double instant)
{
    if (instant <= points.front().time) return points.front().volts;
    if (instant >= points.back().time) return points.back().volts;
    auto upper = std::upper_bound(points.begin(), points.end(), instant,
                                  [](double time, const PwlPoint& point) { return time < point.time; });
    auto lower = upper - 1;
    double fraction = (instant - lower->time) / (upper->time - lower->time);
    return lower->volts + fraction * (upper->volts - lower->volts);
}

// Bit levels joined by linear ramps that start at the boundary plus a delay
// chosen per boundary. Rise or fall time follows the direction of each step.
struct BitShape {
    double ui = 500e-12;
    double first_bit = 1e-9;
    double rise = 60e-12;
    double fall = 60e-12;
    std::function<double(long)> delay = [](long) { return 0.0; };
};

Points bit_wave(const std::vector<double>& levels, const BitShape& shape, double end)
{
    Points points{{0.0, levels.front()}};
    for (std::size_t index = 1; index < levels.size(); ++index) {
        if (levels[index] == levels[index - 1]) continue;
        double start = shape.first_bit + static_cast<double>(index) * shape.ui
                       + shape.delay(static_cast<long>(index));
        double duration = levels[index] > levels[index - 1] ? shape.rise : shape.fall;
        points.push_back({start, levels[index - 1]});
        points.push_back({start + duration, levels[index]});
    }
    points.push_back({end, levels.back()});
    return points;
}

std::vector<double> bit_levels(const std::vector<int>& bits, double low, double high)
{
    std::vector<double> levels;
    for (int bit : bits) levels.push_back(bit ? high : low);
    return levels;
}

std::vector<int> rotated_prbs7(long offset, long count)
{
    std::vector<int> period = prbs7(prbs7_period);
    std::vector<int> bits;
    for (long index = 0; index < count; ++index)
        bits.push_back(period[static_cast<std::size_t>((offset + index) % prbs7_period)]);
    return bits;
}

// Three bits ahead of prbs7 from offset, each the opposite of the bit that
// would precede it, so that the best alignment starts at the fourth sample
std::vector<int> junk_then_prbs7(long offset, long count)
{
    std::vector<int> bits = rotated_prbs7(offset - 3, 3);
    for (int& bit : bits) bit ^= 1;
    std::vector<int> data = rotated_prbs7(offset, count);
    bits.insert(bits.end(), data.begin(), data.end());
    return bits;
}

// Uneven steps of 1 to 9 ps with every breakpoint added, so that linear
// interpolation of the written file gives back the waveform exactly.
std::vector<double> time_grid(double end, const std::vector<Points>& waves, unsigned seed)
{
    std::mt19937 generator(seed);
    std::vector<double> times;
    for (double instant = 0; instant < end; instant += static_cast<double>(1 + generator() % 9) * 1e-12)
        times.push_back(instant);
    times.push_back(end);
    for (const Points& wave : waves)
        for (const PwlPoint& point : wave)
            if (point.time > 0 && point.time < end) times.push_back(point.time);
    std::sort(times.begin(), times.end());
    std::vector<double> grid;
    for (double instant : times)
        if (grid.empty() || instant - grid.back() > 1e-16) grid.push_back(instant);
    return grid;
}

using Columns = std::vector<std::pair<std::string, std::vector<double>>>;

fs::path write_table(const std::string& file_name, const std::string& scale_name, const std::vector<double>& scale,
                     const Columns& columns)
{
    fs::path path = work / file_name;
    std::ofstream file(path);
    file << ' ' << scale_name;
    for (const auto& column : columns) file << ' ' << column.first;
    file << '\n';
    char buffer[40];
    for (std::size_t row = 0; row < scale.size(); ++row) {
        std::snprintf(buffer, sizeof buffer, " %.15e", scale[row]);
        file << buffer;
        for (const auto& column : columns) {
            std::snprintf(buffer, sizeof buffer, " %.15e", column.second[row]);
            file << buffer;
        }
        file << '\n';
    }
    return path;
}

fs::path write_waves(const std::string& file_name, double end, const std::vector<std::pair<std::string, Points>>& waves)
{
    std::vector<Points> shapes;
    for (const auto& wave : waves) shapes.push_back(wave.second);
    std::vector<double> times = time_grid(end, shapes, 7);
    Columns columns;
    for (const auto& wave : waves) {
        std::vector<double> values;
        for (double instant : times) values.push_back(value_at(wave.second, instant));
        columns.push_back({wave.first, values});
    }
    return write_table(file_name, "time", times, columns);
}

// PRBS7

void test_prbs7()
{
    run_case("prbs7_first_bits_from_seed_7f", [] {
        std::string bits = bit_string(prbs7(14));
        return bits == "00000010000011" ? "" : "got " + bits;
    });

    run_case("prbs7_period_127", [] {
        std::vector<int> bits = prbs7(2 * prbs7_period);
        for (long index = 0; index < prbs7_period; ++index)
            if (bits[index] != bits[index + prbs7_period]) return std::string("does not repeat after 127 bits");
        for (long shift = 1; shift < prbs7_period; ++shift) {
            bool repeats = true;
            for (long index = 0; index < prbs7_period && repeats; ++index)
                repeats = bits[index] == bits[index + shift];
            if (repeats) return "repeats after " + std::to_string(shift) + " bits";
        }
        return std::string();
    });

    run_case("prbs7_recurrence_x7_x6_1", [] {
        std::vector<int> bits = prbs7(300);
        for (std::size_t index = 7; index < bits.size(); ++index)
            if (bits[index] != (bits[index - 6] ^ bits[index - 7]))
                return "bit " + std::to_string(index) + " breaks the recurrence";
        return std::string();
    });

    run_case("prbs7_balance_and_runs", [] {
        std::vector<int> bits = prbs7(2 * prbs7_period);
        long ones = std::count(bits.begin(), bits.begin() + prbs7_period, 1);
        long longest[2] = {0, 0};
        long run_length = 0;
        for (std::size_t index = 0; index < bits.size(); ++index) {
            run_length = index > 0 && bits[index] == bits[index - 1] ? run_length + 1 : 1;
            longest[bits[index]] = std::max(longest[bits[index]], run_length);
        }
        return first_problem({same("ones per period", ones, 64), same("longest run of ones", longest[1], 7),
                              same("longest run of zeros", longest[0], 6)});
    });

    run_case("prbs7_lanes_are_rotations", [] {
        // every eighth bit of the stream, as one lane of a 250 MHz word carries it
        std::vector<int> stream = bit_source("prbs7:8", prbs7_seed);
        std::vector<int> period = prbs7(prbs7_period);
        for (long lane = 0; lane < 8; ++lane) {
            std::vector<int> bits = select_bits(stream, 8, lane, -1);
            Alignment alignment = align(bits, period, prbs7_period);
            if (alignment.errors != 0) return "lane " + std::to_string(lane) + " is not a rotation";
        }
        return std::string();
    });

    failure_case("prbs7_seed_zero_refused", [] { prbs7(10, 0); });
    failure_case("prbs7_seed_too_large_refused", [] { prbs7(10, parse_seed("0x80")); });

    run_case("prbs7_command", [] {
        Run result = run({"prbs7"});
        std::string expected = bit_string(prbs7(prbs7_period)) + "\n";
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.output == expected ? "" : "output '" + result.output + "'";
    });
}

// PWL SOURCES

void test_pwl()
{
    PwlShape shape;
    shape.ui = 500e-12;
    shape.first_bit = 1e-9;
    shape.edge = 50e-12;
    shape.low = 0.1;
    shape.high = 1.1;
    std::vector<int> bits = bit_source("0110100", prbs7_seed);

    run_case("pwl_levels_and_edges", [=] {
        Points points = pwl_points(bits, shape);
        std::vector<std::string> problems;
        for (std::size_t index = 0; index < bits.size(); ++index) {
            double middle = shape.first_bit + (static_cast<double>(index) + 0.5) * shape.ui;
            problems.push_back(near("bit " + std::to_string(index), value_at(points, middle),
                                    bits[index] ? 1.1 : 0.1, 1e-12));
        }
        // 50% crossings on the boundaries, rising and falling
        std::vector<double> times, values;
        for (const PwlPoint& point : points) {
            times.push_back(point.time);
            values.push_back(point.volts);
        }
        std::vector<double> rising = crossings(times, values, 0.6, Direction::rising);
        std::vector<double> falling = crossings(times, values, 0.6, Direction::falling);
        problems.push_back(same("rising edges", static_cast<long>(rising.size()), 2));
        problems.push_back(same("falling edges", static_cast<long>(falling.size()), 2));
        if (rising.size() == 2 && falling.size() == 2) {
            problems.push_back(near("first rise", rising[0], 1.5e-9, 1e-15));
            problems.push_back(near("second rise", rising[1], 3.0e-9, 1e-15));
            problems.push_back(near("first fall", falling[0], 2.5e-9, 1e-15));
            problems.push_back(near("second fall", falling[1], 3.5e-9, 1e-15));
        }
        problems.push_back(near("ramp", points[2].time - points[1].time, 50e-12, 1e-18));
        return first_problem(problems);
    });

    run_case("pwl_idle_level_gives_first_edge", [=] {
        PwlShape idle_shape = shape;
        idle_shape.idle = 0;
        Points points = pwl_points(bit_source("1", prbs7_seed), idle_shape);
        return first_problem({same("points", static_cast<long>(points.size()), 3),
                              near("edge start", points[1].time, 975e-12, 1e-18),
                              near("edge end", points[2].time, 1025e-12, 1e-18),
                              near("before", points[0].volts, 0.1, 0), near("after", points[2].volts, 1.1, 0)});
    });

    run_case("pwl_lane_stride_and_offset", [] {
        std::vector<int> lane = select_bits(bit_source("prbs7:8", prbs7_seed), 8, 3, -1);
        std::vector<int> period = prbs7(prbs7_period);
        if (lane.size() != 127) return "lane has " + std::to_string(lane.size()) + " bits";
        for (std::size_t index = 0; index < lane.size(); ++index)
            if (lane[index] != period[(3 + 8 * index) % 127]) return "bit " + std::to_string(index) + " differs";
        return std::string();
    });

    run_case("pwl_command_text", [] {
        Run result = run({"pwl", "--bits", "prbs7:8", "--stride", "8", "--offset", "3", "--ui", "4n", "--t0", "2n",
                          "--edge", "100p", "--low", "0", "--high", "1.2", "--name", "Vwr3", "--node", "wr3",
                          "--rsource", "100"});
        if (result.status != 0) return "exit status " + std::to_string(result.status) + ": " + result.messages;
        if (result.output.find('=') != std::string::npos) return std::string("'=' in the source text");
        std::istringstream lines(result.output);
        std::string line;
        std::vector<std::string> all;
        while (std::getline(lines, line)) all.push_back(line);
        if (all.size() < 4) return std::string("too few lines");
        if (all[0].rfind("* ", 0) != 0) return "no comment line: " + all[0];
        if (all[1].rfind("Vwr3 wr3_src 0 pwl(0 ", 0) != 0) return "bad source line: " + all[1];
        for (std::size_t index = 2; index + 1 < all.size(); ++index)
            if (all[index][0] != '+') return "bad continuation: " + all[index];
        if (all.back() != "Rwr3 wr3_src wr3 100") return "bad resistor line: " + all.back();

        // read the points back and compare with the lane bits at mid-UI
        std::string numbers;
        for (std::size_t index = 1; index + 1 < all.size(); ++index) numbers += all[index] + ' ';
        for (char& letter : numbers)
            if (letter == '(' || letter == ')' || letter == '+') letter = ' ';
        std::istringstream words(numbers.substr(numbers.find("pwl") + 3));
        Points points;
        double time, volts;
        while (words >> time >> volts) points.push_back({time, volts});
        std::vector<int> lane = select_bits(bit_source("prbs7:8", prbs7_seed), 8, 3, -1);
        for (std::size_t index = 0; index < lane.size(); ++index) {
            double level = value_at(points, 2e-9 + (static_cast<double>(index) + 0.5) * 4e-9);
            if (level != (lane[index] ? 1.2 : 0.0)) return "bit " + std::to_string(index) + " reads " + text(level);
        }
        return std::string();
    });

    run_case("pwl_round_trip_through_bits", [] {
        Run source = run({"pwl", "--bits", "prbs7", "--offset", "5", "--ui", "500p", "--t0", "1n", "--edge", "50p",
                          "--low", "0", "--high", "1.2", "--name", "Vd", "--node", "d"});
        if (source.status != 0) return "pwl exit status " + std::to_string(source.status);
        std::string numbers = source.output.substr(source.output.find("pwl(") + 4);
        for (char& letter : numbers)
            if (letter == ')' || letter == '+') letter = ' ';
        std::istringstream words(numbers);
        Points points;
        double time, volts;
        while (words >> time >> volts) points.push_back({time, volts});
        points.push_back({1e-9 + 122 * 500e-12, points.back().volts});
        fs::path path = write_waves("pwl_round_trip.txt", points.back().time, {{"v(d)", points}});
        Run result = run({"bits", path.string(), "--signal", "d", "--threshold", "0.6", "--t0", "1.25n", "--ui",
                          "500p", "--expect", "prbs7", "--count", "100"});
        return first_problem({figure(result, "errors", 0, 0), figure(result, "bits", 100, 0),
                              figure(result, "expect_offset", 5, 0)});
    });

    failure_case("pwl_edge_as_long_as_ui_refused", [=] {
        PwlShape wide = shape;
        wide.edge = wide.ui;
        pwl_points(bits, wide);
    });
    failure_case("pwl_first_edge_before_zero_refused", [=] {
        PwlShape early = shape;
        early.first_bit = 10e-12;
        early.idle = 0;
        pwl_points(bit_source("1", prbs7_seed), early);
    });
    failure_case("pwl_count_beyond_source_refused", [] { select_bits(bit_source("prbs7", prbs7_seed), 8, 3, 20); });
    failure_case("pwl_bad_source_refused", [] { bit_source("01x1", prbs7_seed); });
    run_case("pwl_bad_name_refused", [] {
        return refused(run({"pwl", "--bits", "0101", "--ui", "500p", "--t0", "1n", "--edge", "50p", "--low", "0",
                            "--high", "1.2", "--name", "Xd", "--node", "d"}), 2);
    });
}

// LOSS

void test_loss()
{
    // 7 dB per GHz, linear in frequency, with a 2 V source and large phase turns
    std::vector<double> frequencies{0.2e9, 0.5e9, 0.8e9, 1.3e9, 1.7e9};
    std::vector<double> source_real, source_imag, output_real, output_imag;
    for (double frequency : frequencies) {
        double loss = 7.0 * frequency / 1e9;
        double magnitude = 0.5 * 2.0 * std::pow(10.0, -loss / 20);
        double phase = -2 * std::acos(-1.0) * frequency * 730e-12;
        source_real.push_back(2.0 * std::cos(0.4));
        source_imag.push_back(2.0 * std::sin(0.4));
        output_real.push_back(magnitude * std::cos(phase));
        output_imag.push_back(magnitude * std::sin(phase));
    }
    fs::path path = write_table("loss_ac.txt", "frequency", frequencies,
                                {{"v(src)", source_real}, {"v(src)", source_imag},
                                 {"v(out)", output_real}, {"v(out)", output_imag}});

    run_case("loss_between_points", [=] {
        return figure(run({"loss", path.string(), "--src", "src", "--out", "out", "--freq", "1e9", "--prefix", "long"}),
                      "long_loss_db", 7.0, 1e-6);
    });
    run_case("loss_on_a_point", [=] {
        return figure(run({"loss", path.string(), "--src", "v(src)", "--out", "v(out)", "--freq", "1.3g"}),
                      "loss_db", 9.1, 1e-6);
    });
    run_case("loss_ngspice_6db_attenuator", [] {
        return figure(run({"loss", (cases / "measure_tpad_ac.txt").string(), "--src", "src", "--out", "out",
                           "--freq", "1e9", "--prefix", "short"}),
                      "short_loss_db", 6.0, 1e-6);
    });
    run_case("loss_above_sweep_refused", [=] {
        return refused(run({"loss", path.string(), "--src", "src", "--out", "out", "--freq", "2e9"}), 1);
    });
    run_case("loss_below_sweep_refused", [=] {
        return refused(run({"loss", path.string(), "--src", "src", "--out", "out", "--freq", "0.1e9"}), 1);
    });
    run_case("loss_transient_file_refused", [] {
        return refused(run({"loss", (cases / "measure_tline_rise.txt").string(), "--src", "srcr", "--out", "padr",
                            "--freq", "1e9"}), 1);
    });
    run_case("loss_missing_vector_refused", [=] {
        return refused(run({"loss", path.string(), "--src", "src", "--out", "dram", "--freq", "1e9"}), 1);
    });
}

// STEP IMPEDANCE

// Source ramps 0.1 to 0.13 ns, the node follows with Z(t) = 45 + 20 ohm/ns
// * (t - 0.38 ns) behind 50 ohm once the source is flat.
struct StepCase {
    fs::path path;
    double edge;
};

StepCase step_case(const std::string& file_name, bool falling)
{
    const double resistance = 50, supply = 1.2;
    auto impedance = [](double instant) { return 45 + 20e9 * (instant - 0.38e-9); };
    auto response = [&](double instant) { return supply * impedance(instant) / (resistance + impedance(instant)); };

    std::vector<double> times = time_grid(1e-9, {{{100e-12, 0}, {130e-12, 0}}}, 11);
    std::vector<double> source, node;
    for (double instant : times) {
        double drive = instant <= 100e-12 ? 0 : instant >= 130e-12 ? supply : supply * (instant - 100e-12) / 30e-12;
        double pad = instant <= 100e-12 ? 0
                     : instant >= 130e-12 ? response(instant)
                                          : response(130e-12) * (instant - 100e-12) / 30e-12;
        source.push_back(falling ? supply - drive : drive);
        node.push_back(falling ? supply - pad : pad);
    }
    double edge = 100e-12 + 30e-12 * (supply / 4) / response(130e-12);
    return {write_table(file_name, "time", times, {{"v(src)", source}, {"v(pad)", node}}), edge};
}

void test_impedance()
{
    auto expected = [](double instant) { return 45 + 20e9 * (instant - 0.38e-9); };
    StepCase rising = step_case("step_rise.txt", false);
    StepCase falling = step_case("step_fall.txt", true);

    std::vector<std::pair<std::string, StepCase>> steps{{"impedance_rising_step", rising},
                                                        {"impedance_falling_step", falling}};
    for (const auto& [name, step] : steps) {
        run_case(name, [&, step = step] {
            Run result = run({"impedance", step.path.string(), "--src", "src", "--node", "pad", "--r", "50", "--at",
                              "200p,250p,300p", "--prefix", "long"});
            return first_problem({figure(result, "long_target_200_ohm", expected(step.edge + 200e-12), 0.005),
                                  figure(result, "long_target_ohm", expected(step.edge + 250e-12), 0.005),
                                  figure(result, "long_target_300_ohm", expected(step.edge + 300e-12), 0.005)});
        });
    }

    run_case("impedance_ngspice_line_rising", [] {
        Run result = run({"impedance", (cases / "measure_tline_rise.txt").string(), "--src", "srcr", "--node",
                          "padr", "--r", "50"});
        return first_problem({figure(result, "target_ohm", 45, 0.01), figure(result, "target_200_ohm", 45, 0.01),
                              figure(result, "target_300_ohm", 45, 0.01)});
    });
    run_case("impedance_ngspice_line_falling", [] {
        Run result = run({"impedance", (cases / "measure_tline_fall.txt").string(), "--src", "srcf", "--node",
                          "padf", "--r", "50", "--prefix", "short"});
        return first_problem({figure(result, "short_target_ohm", 45, 0.01),
                              figure(result, "short_target_300_ohm", 45, 0.01)});
    });

    run_case("impedance_flat_source_refused", [] {
        std::vector<double> times{0, 1e-10, 2e-10, 3e-10};
        fs::path path = write_table("flat.txt", "time", times, {{"v(src)", {1.2, 1.2, 1.2, 1.2}},
                                                                {"v(pad)", {1.2, 1.2, 1.2, 1.2}}});
        return refused(run({"impedance", path.string(), "--src", "src", "--node", "pad", "--r", "50"}), 1);
    });
    run_case("impedance_node_never_moves_refused", [] {
        std::vector<double> times{0, 1e-10, 2e-10, 3e-10};
        fs::path path = write_table("stuck.txt", "time", times, {{"v(src)", {0, 1.2, 1.2, 1.2}},
                                                                 {"v(pad)", {0, 0, 0, 0}}});
        return refused(run({"impedance", path.string(), "--src", "src", "--node", "pad", "--r", "50"}), 1);
    });
    run_case("impedance_delay_past_data_refused", [=] {
        return refused(run({"impedance", rising.path.string(), "--src", "src", "--node", "pad", "--r", "50", "--at",
                            "2n"}), 1);
    });
}

// BITS

struct DdrCase {
    fs::path path;
    std::vector<int> even;  // on the rising clock edges
    std::vector<int> odd;   // on the falling ones
};

// 1 GHz clock, 2 Gb/s data with its boundaries on the clock edges. Even bits
// carry prbs7 from offset 10 and odd bits repeat 0011.
DdrCase ddr_case()
{
    DdrCase result;
    const long pairs = 130;
    std::vector<int> data, clock;
    result.even = rotated_prbs7(10, pairs);
    for (long index = 0; index < pairs; ++index) {
        result.odd.push_back("0011"[index % 4] - '0');
        data.push_back(result.even[static_cast<std::size_t>(index)]);
        data.push_back(result.odd[static_cast<std::size_t>(index)]);
        clock.push_back(1);
        clock.push_back(0);
    }
    double end = 1e-9 + 2 * pairs * 500e-12;
    BitShape shape;
    Points data_wave = bit_wave(bit_levels(data, 0, 1.2), shape, end);
    BitShape clock_shape;
    clock_shape.rise = clock_shape.fall = 40e-12;
    clock_shape.delay = [](long) { return -20e-12; };  // crossings on the boundaries
    std::vector<double> clock_levels = bit_levels(clock, 0, 1.2);
    clock_levels.insert(clock_levels.begin(), 0.0);
    clock_shape.first_bit = 1e-9 - 500e-12;
    Points clock_wave = bit_wave(clock_levels, clock_shape, end);
    result.path = write_waves("ddr.txt", end, {{"v(ck)", clock_wave}, {"v(dq)", data_wave}});
    return result;
}

void test_bits()
{
    // single-rate prbs7 from offset 37, exactly 127 bits
    auto single = [](const std::string& file_name, const std::vector<long>& flipped) {
        std::vector<int> bits = rotated_prbs7(37, 127);
        for (long index : flipped) bits[static_cast<std::size_t>(index)] ^= 1;
        BitShape shape;
        return write_waves(file_name, 1e-9 + 127 * 500e-12,
                           {{"v(dq)", bit_wave(bit_levels(bits, 0, 1.2), shape, 1e-9 + 127 * 500e-12)}});
    };
    auto count_errors = [](const fs::path& path) {
        return run({"bits", path.string(), "--signal", "dq", "--threshold", "0.6", "--t0", "1.25n", "--ui", "500p",
                    "--expect", "prbs7", "--count", "127", "--prefix", "write"});
    };

    run_case("bits_clean", [&] {
        Run result = count_errors(single("clean.txt", {}));
        return first_problem({figure(result, "write_errors", 0, 0), figure(result, "write_bits", 127, 0),
                              figure(result, "write_sample_offset", 0, 0),
                              figure(result, "write_expect_offset", 37, 0)});
    });
    run_case("bits_error_on_first_bit", [&] {
        Run result = count_errors(single("first.txt", {0}));
        return first_problem({figure(result, "write_errors", 1, 0), figure(result, "write_expect_offset", 37, 0)});
    });
    run_case("bits_error_on_last_bit", [&] {
        Run result = count_errors(single("last.txt", {126}));
        return first_problem({figure(result, "write_errors", 1, 0), figure(result, "write_expect_offset", 37, 0)});
    });
    run_case("bits_errors_on_both_ends", [&] {
        Run result = count_errors(single("ends.txt", {0, 126}));
        return figure(result, "write_errors", 2, 0);
    });
    run_case("bits_from_skips_samples", [&] {
        Run result = run({"bits", single("from.txt", {0}).string(), "--signal", "dq", "--threshold", "0.6", "--t0",
                          "1.25n", "--ui", "500p", "--expect", "prbs7", "--count", "120", "--from", "2.5n"});
        return first_problem({figure(result, "errors", 0, 0), figure(result, "expect_offset", 40, 0)});
    });
    run_case("bits_junk_before_data", [] {
        std::vector<int> bits = junk_then_prbs7(37, 127);
        double end = 1e-9 + 130 * 500e-12;
        fs::path path = write_waves("junk.txt", end, {{"v(dq)", bit_wave(bit_levels(bits, 0, 1.2), BitShape(), end)}});
        Run result = run({"bits", path.string(), "--signal", "dq", "--threshold", "0.6", "--t0", "1.25n", "--ui",
                          "500p", "--expect", "prbs7", "--count", "127"});
        return first_problem({figure(result, "errors", 0, 0), figure(result, "sample_offset", 3, 0),
                              figure(result, "expect_offset", 37, 0)});
    });
    run_case("bits_too_few_samples_refused", [&] {
        return refused(run({"bits", single("few.txt", {}).string(), "--signal", "dq", "--threshold", "0.6", "--t0",
                            "1.25n", "--ui", "500p", "--expect", "prbs7", "--count", "128"}), 1);
    });

    // four lanes of a parallel word, lane k carrying every fourth bit from k
    auto word_file = [] {
        std::vector<int> stream = rotated_prbs7(0, 128);
        double end = 1e-9 + 32 * 2e-9;
        std::vector<std::pair<std::string, Points>> waves;
        for (int lane = 0; lane < 4; ++lane) {
            std::vector<int> bits;
            for (int word = 0; word < 32; ++word) bits.push_back(stream[static_cast<std::size_t>(4 * word + lane)]);
            BitShape shape;
            shape.ui = 2e-9;
            shape.first_bit = 1e-9;
            waves.push_back({"v(r" + std::to_string(lane) + ")", bit_wave(bit_levels(bits, 0, 1.2), shape, end)});
        }
        return write_waves("word.txt", end, waves);
    };
    auto word_errors = [&](const std::string& signals) {
        return run({"bits", word_file().string(), "--signal", signals, "--threshold", "0.6", "--t0", "2n", "--ui",
                    "2n", "--expect", "prbs7", "--count", "124"});
    };
    run_case("bits_parallel_word", [&] {
        Run result = word_errors("r0,r1,r2,r3");
        return first_problem({figure(result, "errors", 0, 0), figure(result, "bits", 124, 0)});
    });
    run_case("bits_parallel_word_swapped_lanes", [&] {
        Run result = word_errors("r1,r0,r2,r3");
        return result.status == 0 && result.figures.count("errors") && result.figures.at("errors") > 10
                   ? std::string()
                   : std::string("swapped lanes were not seen as errors");
    });

    DdrCase ddr = ddr_case();
    auto clocked = [&](const std::string& edges, const std::string& delay, const std::string& expect, long count) {
        return run({"bits", ddr.path.string(), "--signal", "dq", "--threshold", "0.6", "--clock", "ck",
                    "--clock-threshold", "0.6", "--edges", edges, "--delay", delay, "--expect", expect, "--count",
                    std::to_string(count)});
    };
    run_case("bits_rising_clock_edges", [&] {
        Run result = clocked("rise", "250p", "prbs7", 127);
        return first_problem({figure(result, "errors", 0, 0), figure(result, "sample_offset", 0, 0),
                              figure(result, "expect_offset", 10, 0)});
    });
    run_case("bits_falling_clock_edges", [&] {
        Run result = clocked("fall", "250p", "0011", 127);
        return first_problem({figure(result, "errors", 0, 0), figure(result, "sample_offset", 0, 0),
                              figure(result, "expect_offset", 0, 0)});
    });
    run_case("bits_falling_edges_do_not_match_prbs7", [&] {
        Run result = clocked("fall", "250p", "prbs7", 127);
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["errors"] > 20 ? "" : "only " + text(result.figures["errors"]) + " errors";
    });
    run_case("bits_both_clock_edges", [&] {
        std::vector<int> even = rotated_prbs7(10, 4 * prbs7_period);
        std::string expected;
        for (long index = 0; index < 4 * prbs7_period; ++index) {
            expected += static_cast<char>('0' + even[static_cast<std::size_t>(index)]);
            expected += "0011"[index % 4];
        }
        Run result = clocked("both", "250p", expected, 254);
        return first_problem({figure(result, "errors", 0, 0), figure(result, "bits", 254, 0),
                              figure(result, "expect_offset", 0, 0)});
    });
    run_case("bits_negative_delay_samples_other_bits", [&] {
        Run result = clocked("rise", "-250p", "prbs7", 127);
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["errors"] > 20 ? "" : "only " + text(result.figures["errors"]) + " errors";
    });
    run_case("bits_clock_never_crosses_refused", [&] {
        return refused(run({"bits", ddr.path.string(), "--signal", "dq", "--threshold", "0.6", "--clock", "ck",
                            "--clock-threshold", "1.5", "--edges", "rise", "--expect", "prbs7", "--count", "127"}), 1);
    });
    run_case("bits_threshold_and_reference_refused", [&] {
        return refused(run({"bits", ddr.path.string(), "--signal", "dq", "--threshold", "0.6", "--ref", "ck",
                            "--t0", "1.25n", "--ui", "500p", "--expect", "prbs7", "--count", "127"}), 2);
    });

    // 0.4 V swing on a common level that drifts up by 0.5 V, with its own reference
    std::vector<int> bits = rotated_prbs7(0, 130);
    double end = 1e-9 + 130 * 500e-12;
    BitShape shape;
    Points data = bit_wave(bit_levels(bits, 0.4, 0.8), shape, end);
    std::vector<double> times = time_grid(end, {data}, 5);
    std::vector<double> signal, reference;
    for (double instant : times) {
        double drift = 0.5 * instant / end;
        signal.push_back(value_at(data, instant) + drift);
        reference.push_back(0.6 + drift);
    }
    fs::path drifting = write_table("drift.txt", "time", times, {{"v(dq)", signal}, {"v(vref)", reference}});
    auto sliced = [&](const std::string& signal_name, const std::vector<std::string>& slicer) {
        std::vector<std::string> words{"bits", drifting.string(), "--signal", signal_name, "--t0", "1.25n", "--ui",
                                       "500p", "--expect", "prbs7", "--count", "127"};
        words.insert(words.end(), slicer.begin(), slicer.end());
        return run(words);
    };
    run_case("bits_against_reference", [&] {
        return figure(sliced("dq", {"--ref", "vref"}), "errors", 0, 0);
    });
    run_case("bits_fixed_threshold_misses_drift", [&] {
        Run result = sliced("dq", {"--threshold", "0.6"});
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["errors"] > 10 ? "" : "only " + text(result.figures["errors"]) + " errors";
    });
    run_case("bits_reference_swapped_inverts", [&] {
        Run result = sliced("vref", {"--ref", "dq"});
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["errors"] > 50 ? "" : "only " + text(result.figures["errors"]) + " errors";
    });
}

// BITS IN POSITION

// Three zeros, then 128 bits of PRBS7 from seed 0x40, as the bench DRAM sends them
std::vector<int> lead_then_burst()
{
    std::vector<int> bits{0, 0, 0};
    std::vector<int> burst = prbs7(128, 0x40);
    bits.insert(bits.end(), burst.begin(), burst.end());
    return bits;
}

fs::path serial_file(const std::string& file_name, const std::vector<int>& bits)
{
    double end = 1e-9 + static_cast<double>(bits.size()) * 500e-12;
    return write_waves(file_name, end, {{"v(dq)", bit_wave(bit_levels(bits, 0, 1.2), BitShape(), end)}});
}

Run in_position(const fs::path& path, const std::string& offset, const std::string& count = "128")
{
    return run({"bits", path.string(), "--signal", "dq", "--threshold", "0.6", "--t0", "1.25n", "--ui", "500p",
                "--expect", "prbs7", "--seed", "0x40", "--count", count, "--offset", offset, "--prefix", "read"});
}

void test_bits_in_position()
{
    run_case("position_burst_from_seed_40_starts_and_ends_with_one", [] {
        std::string bits = bit_string(prbs7(128, 0x40));
        if (bits.front() != '1' || bits.back() != '1') return "burst " + bits;
        return bits.rfind("1000001100001010", 0) == 0 ? std::string() : "burst starts " + bits.substr(0, 16);
    });

    fs::path clean = serial_file("position_clean.txt", lead_then_burst());
    run_case("position_known_answer", [&] {
        Run result = in_position(clean, "3");
        if (result.figures.count("read_sample_offset") || result.figures.count("read_expect_offset"))
            return std::string("alignment figures printed in position");
        return first_problem({figure(result, "read_errors", 0, 0), figure(result, "read_bits", 128, 0)});
    });
    run_case("position_one_bit_early_counts_errors", [&] {
        Run result = in_position(clean, "2");
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["read_errors"] > 30 ? "" : "only " + text(result.figures["read_errors"]) + " errors";
    });
    run_case("position_one_bit_late_counts_errors", [&] {
        Run result = in_position(clean, "4", "127");
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["read_errors"] > 30 ? "" : "only " + text(result.figures["read_errors"]) + " errors";
    });
    run_case("position_flipped_first_and_last_bits", [] {
        std::vector<int> bits = lead_then_burst();
        bits[3] ^= 1;
        bits.back() ^= 1;
        return figure(in_position(serial_file("position_ends.txt", bits), "3"), "read_errors", 2, 0);
    });
    run_case("position_lost_bit_counts_errors", [] {
        std::vector<int> bits = lead_then_burst();
        bits.erase(bits.begin() + 70);
        bits.push_back(1);
        Run result = in_position(serial_file("position_lost.txt", bits), "3");
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["read_errors"] > 10 ? "" : "only " + text(result.figures["read_errors"]) + " errors";
    });
    run_case("position_doubled_bit_counts_errors", [] {
        std::vector<int> bits = lead_then_burst();
        bits.insert(bits.begin() + 70, bits[70]);
        Run result = in_position(serial_file("position_doubled.txt", bits), "3");
        if (result.status != 0) return "exit status " + std::to_string(result.status);
        return result.figures["read_errors"] > 10 ? "" : "only " + text(result.figures["read_errors"]) + " errors";
    });
    run_case("position_literal_sequence", [&] {
        std::string sent = bit_string(prbs7(128, 0x40));
        return figure(run({"bits", clean.string(), "--signal", "dq", "--threshold", "0.6", "--t0", "1.25n", "--ui",
                           "500p", "--expect", sent, "--count", "128", "--offset", "3"}), "errors", 0, 0);
    });

    // a 250 MHz word of four lanes whose raw stream holds the burst from raw bit 2
    run_case("position_parallel_word_alignment", [] {
        std::vector<int> stream{1, 1};
        std::vector<int> burst = prbs7(128, 0x40);
        stream.insert(stream.end(), burst.begin(), burst.end());
        stream.resize(132, 0);
        double end = 1e-9 + 33 * 2e-9;
        std::vector<std::pair<std::string, Points>> waves;
        for (int lane = 0; lane < 4; ++lane) {
            std::vector<int> bits;
            for (int word = 0; word < 33; ++word)
                bits.push_back(stream[static_cast<std::size_t>(std::min(4 * word + lane, 131))]);
            BitShape shape;
            shape.ui = 2e-9;
            waves.push_back({"v(r" + std::to_string(lane) + ")", bit_wave(bit_levels(bits, 0, 1.2), shape, end)});
        }
        fs::path path = write_waves("position_word.txt", end, waves);
        auto word = [&](const std::string& offset) {
            return run({"bits", path.string(), "--signal", "r0,r1,r2,r3", "--threshold", "0.6", "--t0", "2n", "--ui",
                        "2n", "--expect", "prbs7", "--seed", "0x40", "--count", "128", "--offset", offset});
        };
        Run aligned = word("2");
        Run slipped = word("3");
        if (slipped.status != 0 || slipped.figures["errors"] < 30)
            return std::string("a one-bit slip was not seen as errors");
        return first_problem({figure(aligned, "errors", 0, 0), figure(aligned, "bits", 128, 0)});
    });

    run_case("position_too_few_samples_refused", [&] { return refused(in_position(clean, "4"), 1); });
    run_case("position_missing_file_refused", [] { return refused(in_position(work / "absent.txt", "3"), 1); });
    run_case("position_garbled_file_refused", [] {
        return refused(run({"bits", (cases / "measure_garbled.txt").string(), "--signal", "v(pad)", "--threshold",
                            "0.6", "--t0", "0", "--ui", "1n", "--expect", "prbs7", "--count", "4", "--offset", "0"}), 1);
    });
    run_case("position_negative_offset_refused", [&] { return refused(in_position(clean, "-1"), 2); });
    run_case("position_short_literal_refused", [&] {
        return refused(run({"bits", clean.string(), "--signal", "dq", "--threshold", "0.6", "--t0", "1.25n", "--ui",
                            "500p", "--expect", "0110", "--count", "8", "--offset", "0"}), 2);
    });
}

// EYE

struct EyeCase {
    fs::path path;
    std::vector<int> bits;
};

// 130 bits of prbs7 from offset 37 starting at 1 ns, zeros at 0.1 V and ones
// at 1.1 V, with each bit's level adjustable
EyeCase eye_case(const std::string& file_name, const BitShape& shape,
                 const std::function<void(const std::vector<int>&, std::vector<double>&)>& adjust,
                 bool junk = false)
{
    EyeCase result;
    result.bits = junk ? junk_then_prbs7(37, 130) : rotated_prbs7(37, 130);
    std::vector<double> levels = bit_levels(result.bits, 0.1, 1.1);
    adjust(result.bits, levels);
    double end = shape.first_bit + static_cast<double>(result.bits.size()) * shape.ui;
    result.path = write_waves(file_name, end, {{"v(dram4)", bit_wave(levels, shape, end)}});
    return result;
}

Run eye(const fs::path& path, const std::string& first_bit)
{
    return run({"eye", path.string(), "--signal", "dram4", "--threshold", "0.6", "--ui", "500p", "--t0", first_bit,
                "--count", "127", "--expect", "prbs7", "--step", "1p"});
}

void test_eye()
{
    // Slow rise (200 ps) and fast fall (50 ps), odd boundaries 40 ps late. The
    // eye opens 80 ps into the bit and closes 40 ps into the next one.
    BitShape slow_rise;
    slow_rise.rise = 200e-12;
    slow_rise.fall = 50e-12;
    slow_rise.delay = [](long boundary) { return boundary % 2 ? 40e-12 : 0.0; };
    auto unchanged = [](const std::vector<int>&, std::vector<double>&) {};
    EyeCase rise_case = eye_case("eye_slow_rise.txt", slow_rise, unchanged);

    run_case("eye_slow_rise", [&] {
        Run result = eye(rise_case.path, "1n");
        return first_problem({figure(result, "eye_height_mv", 1000, 1e-6), figure(result, "eye_width_ui", 0.92, 0.002),
                              figure(result, "eye_centre_ui", 0.62, 0.002), figure(result, "eye_errors", 0, 0)});
    });

    // mirror image with fast rise, slow fall and even boundaries 30 ps late
    BitShape slow_fall;
    slow_fall.rise = 50e-12;
    slow_fall.fall = 200e-12;
    slow_fall.delay = [](long boundary) { return boundary % 2 ? 0.0 : 30e-12; };
    run_case("eye_slow_fall", [&] {
        Run result = eye(eye_case("eye_slow_fall.txt", slow_fall, unchanged).path, "1n");
        return first_problem({figure(result, "eye_height_mv", 1000, 1e-6), figure(result, "eye_width_ui", 0.94, 0.002),
                              figure(result, "eye_centre_ui", 0.61, 0.002)});
    });

    run_case("eye_junk_before_data", [&] {
        Run result = eye(eye_case("eye_junk.txt", slow_rise, unchanged, true).path, "1n");
        return first_problem({figure(result, "eye_height_mv", 1000, 1e-6), figure(result, "eye_width_ui", 0.92, 0.002),
                              figure(result, "eye_errors", 0, 0)});
    });
    run_case("eye_bit_start_given_late", [&] {
        Run result = eye(rise_case.path, "1.1n");
        return first_problem({figure(result, "eye_width_ui", 0.92, 0.002),
                              figure(result, "eye_centre_ui", 0.42, 0.002)});
    });
    run_case("eye_bit_start_given_early", [&] {
        Run result = eye(rise_case.path, "0.9n");
        return first_problem({figure(result, "eye_width_ui", 0.92, 0.002),
                              figure(result, "eye_centre_ui", 0.82, 0.002)});
    });

    // one weak bit, first or last of those compared
    auto weak = [](int bit_value, bool last, double shift) {
        return [=](const std::vector<int>& bits, std::vector<double>& levels) {
            for (long step = 0; step < 127; ++step) {
                long index = last ? 126 - step : step;
                if (bits[static_cast<std::size_t>(index)] == bit_value) {
                    levels[static_cast<std::size_t>(index)] += shift;
                    return;
                }
            }
        };
    };
    struct Weak {
        const char* name;
        int bit_value;
        bool last;
        double shift;
        double height;
    };
    for (const Weak& weak_bit : {Weak{"eye_low_one_first", 1, false, -0.15, 850},
                                 Weak{"eye_low_one_last", 1, true, -0.15, 850},
                                 Weak{"eye_high_zero_first", 0, false, 0.2, 800},
                                 Weak{"eye_high_zero_last", 0, true, 0.2, 800}}) {
        run_case(weak_bit.name, [&] {
            EyeCase weak_case = eye_case(std::string(weak_bit.name) + ".txt", slow_rise,
                                         weak(weak_bit.bit_value, weak_bit.last, weak_bit.shift));
            return figure(eye(weak_case.path, "1n"), "eye_height_mv", weak_bit.height, 1e-6);
        });
    }

    // A zero between two ones sits 0.1 V above the ones, which closes the eye
    // without making it an error.
    run_case("eye_closed", [&] {
        auto raise_zero = [](const std::vector<int>& bits, std::vector<double>& levels) {
            for (std::size_t index = 1; index + 1 < 127; ++index)
                if (bits[index - 1] == 1 && bits[index] == 0 && bits[index + 1] == 1) {
                    levels[index] = 1.2;
                    return;
                }
        };
        EyeCase closed = eye_case("eye_closed.txt", slow_rise, raise_zero);
        Run result = eye(closed.path, "1n");
        return first_problem({figure(result, "eye_height_mv", -100, 1e-6), figure(result, "eye_width_ui", 0, 0)});
    });

    run_case("eye_without_ones_refused", [&] {
        return refused(run({"eye", rise_case.path.string(), "--signal", "dram4", "--threshold", "0.6", "--ui", "500p",
                            "--t0", "1n", "--count", "127", "--expect", "0000"}), 1);
    });
    run_case("eye_too_few_bits_refused", [&] {
        return refused(run({"eye", rise_case.path.string(), "--signal", "dram4", "--threshold", "0.6", "--ui", "500p",
                            "--t0", "1n", "--count", "200", "--expect", "prbs7"}), 1);
    });
}

// ENERGY

void test_energy()
{
    // A -10 mA pulse ramps in from 2 to 2.5 ns, holds to 6 ns and ramps out by 6.4 ns.
    // From 2.2 to 6.2 ns it carries 38.6 pC, which is 46.32 pJ at 1.2 V or 5.79 pJ for each of 8 bits.
    Points pulse{{0, 0}, {2e-9, 0}, {2.5e-9, -10e-3}, {6e-9, -10e-3}, {6.4e-9, 0}, {10e-9, 0}};
    std::vector<double> times = time_grid(10e-9, {pulse}, 3);
    std::vector<double> supply(times.size(), 1.2), current, flipped;
    for (double instant : times) {
        current.push_back(value_at(pulse, instant));
        flipped.push_back(-value_at(pulse, instant));
    }
    fs::path path = write_table("supply.txt", "time", times,
                                {{"v(vdd)", supply}, {"i(vdd)", current}, {"i(vflip)", flipped}});

    run_case("energy_known_pulse", [=] {
        return figure(run({"energy", path.string(), "--v", "vdd", "--i", "i(vdd)", "--from", "2.2n", "--to", "6.2n",
                           "--bits", "8", "--prefix", "lane_long"}),
                      "lane_long_energy_pj_per_bit", 5.79, 1e-6);
    });
    run_case("energy_sign_of_current", [=] {
        return figure(run({"energy", path.string(), "--v", "vdd", "--i", "i(vflip)", "--from", "2.2n", "--to",
                           "6.2n", "--bits", "8"}),
                      "energy_pj_per_bit", -5.79, 1e-6);
    });

    // a supply ramping 0 to 1.2 V at a steady -5 mA gives 30 pJ in 10 ns
    run_case("energy_varying_supply", [] {
        Points ramp{{0, 0}, {10e-9, 1.2}};
        std::vector<double> grid = time_grid(10e-9, {ramp}, 9);
        std::vector<double> supply, current(grid.size(), -5e-3);
        for (double instant : grid) supply.push_back(value_at(ramp, instant));
        fs::path ramp_path = write_table("ramp.txt", "time", grid, {{"v(vdd)", supply}, {"i(vdd)", current}});
        return figure(run({"energy", ramp_path.string(), "--v", "vdd", "--i", "i(vdd)", "--from", "0", "--to",
                           "10n", "--bits", "1"}),
                      "energy_pj_per_bit", 30, 1e-6);
    });

    run_case("energy_window_past_data_refused", [=] {
        return refused(run({"energy", path.string(), "--v", "vdd", "--i", "i(vdd)", "--from", "2n", "--to", "11n",
                            "--bits", "8"}), 1);
    });
    run_case("energy_zero_bits_refused", [=] {
        return refused(run({"energy", path.string(), "--v", "vdd", "--i", "i(vdd)", "--from", "2n", "--to", "6n",
                            "--bits", "0"}), 2);
    });
}

// READING

void test_reading()
{
    auto parse = [](const std::string& contents) {
        std::istringstream input(contents);
        return WaveTable::parse(input, "text");
    };

    run_case("read_complex_columns_and_short_names", [&] {
        WaveTable table = parse(" frequency v(a) v(a) i(vs)\n 1 0.5 -0.5 1e-3\n 2 0.25 0.75 2e-3\n");
        const Column& column = table.complex_column("a");
        return first_problem({near("real", column.real[1], 0.25, 0), near("imaginary", column.imag[1], 0.75, 0),
                              near("current", table.column("i(vs)").real[1], 2e-3, 0)});
    });

    failure_case("read_missing_file_refused", [] { WaveTable::read((work / "absent.txt").string()); });

    // every reading command on a garbled, a backwards and a missing file
    std::vector<std::pair<std::string, std::vector<std::string>>> commands{
        {"loss", {"--src", "src", "--out", "pad", "--freq", "1e9"}},
        {"impedance", {"--src", "src", "--node", "pad", "--r", "50"}},
        {"bits", {"--signal", "pad", "--threshold", "0.6", "--t0", "0", "--ui", "10p", "--expect", "01", "--count", "2"}},
        {"eye", {"--signal", "pad", "--threshold", "0.6", "--t0", "0", "--ui", "10p", "--expect", "01", "--count", "1"}},
        {"energy", {"--v", "src", "--i", "pad", "--from", "0", "--to", "30p", "--bits", "1"}}};
    for (const auto& [command, options] : commands) {
        for (const std::string file : {"measure_garbled.txt", "measure_backwards.txt", "absent.txt"}) {
            std::vector<std::string> words{command, (cases / file).string()};
            words.insert(words.end(), options.begin(), options.end());
            run_case(command + "_on_" + file.substr(0, file.find('.')) + "_refused",
                     [&] { return refused(run(words), 1); });
        }
    }
    failure_case("read_empty_file_refused", [&] { parse("\n\n"); });
    failure_case("read_garbled_field_refused", [] { WaveTable::read((cases / "measure_garbled.txt").string()); });
    failure_case("read_time_going_back_refused", [] { WaveTable::read((cases / "measure_backwards.txt").string()); });
    failure_case("read_repeated_time_refused", [&] { parse(" time v(a)\n 0 0\n 1e-12 0\n 1e-12 1\n"); });
    failure_case("read_short_row_refused", [&] { parse(" time v(a) v(b)\n 0 0 0\n 1e-12 0\n 2e-12 0 0\n"); });
    failure_case("read_header_missing_refused", [&] { parse(" 0 0 0\n 1e-12 0 0\n"); });
    failure_case("read_nan_refused", [&] { parse(" time v(a)\n 0 0\n 1e-12 nan\n"); });
    failure_case("read_single_row_refused", [&] { parse(" time v(a)\n 0 0\n"); });
    failure_case("read_scale_per_vector_refused", [&] { parse(" time v(a) time v(b)\n 0 0 0 0\n 1e-12 0 1e-12 0\n"); });
    failure_case("read_missing_vector_refused", [&] { parse(" time v(a)\n 0 0\n 1e-12 0\n").signal("b"); });
    failure_case("read_complex_as_waveform_refused",
                 [&] { parse(" frequency v(a) v(a)\n 1 0 0\n 2 0 0\n").signal("a"); });
}

// READ TIMING

// A burst of PRBS7 from seed 0x40 after 28 bits of zeros, then zeros again, with 60 ps ramps
// from 0.3 to 0.9 V, so the data crosses 0.6 V 30 ps after a boundary, and 0.62 V 32 ps after a
// rising one and 28 ps after a falling one. Each slicer clock rises on every other bit, 15 ps
// ramps before its 0.6 V crossing at the given phase into the bit, from two bits ahead of the
// burst (two preamble clocks each).
struct ReadTimingCase {
    double rise_phase = 200e-12;
    double fall_phase = 300e-12;
    bool late_clock = false;     // one rise clock 3 ns after the burst
    bool lost_clock = false;     // the fall clock of bit 61 missing
    bool lost_preamble = false;  // the first rise clock missing
    bool glitch = false;         // a zero pulse in the middle of a one, 100 mV under 0.6 V
    bool ripple = false;         // a 3 mV wiggle through 0.6 V on one rising edge
};

const long timing_bits = 128;
const double timing_ui = 500e-12;
const double timing_first = 1e-9 + 28 * 500e-12;

fs::path read_timing_case(const std::string& file_name, const ReadTimingCase& setting)
{
    std::vector<int> burst = prbs7(timing_bits, 0x40);
    std::vector<int> bits(28, 0);
    bits.insert(bits.end(), burst.begin(), burst.end());
    bits.insert(bits.end(), 12, 0);
    BitShape shape;
    shape.first_bit = 1e-9;
    double end = 1e-9 + static_cast<double>(bits.size() + 4) * timing_ui;
    Points data = bit_wave(bit_levels(bits, 0.3, 0.9), shape, end);
    if (setting.glitch) {
        long one = 60;
        while (!(burst[static_cast<std::size_t>(one)] && burst[static_cast<std::size_t>(one + 1)])) ++one;
        double middle = timing_first + (static_cast<double>(one) + 1) * timing_ui;
        Points glitched;
        for (const PwlPoint& point : data) {
            if (point.time > middle && glitched.back().time < middle)
                for (PwlPoint extra : Points{{middle - 20e-12, 0.9}, {middle, 0.5}, {middle + 20e-12, 0.9}})
                    glitched.push_back(extra);
            glitched.push_back(point);
        }
        data = glitched;
    }
    if (setting.ripple) {
        long one = 40;
        while (!(burst[static_cast<std::size_t>(one)] && !burst[static_cast<std::size_t>(one - 1)])) ++one;
        double start = timing_first + static_cast<double>(one) * timing_ui;
        Points rippled;
        for (const PwlPoint& point : data) {
            if (point.time > start && rippled.back().time <= start) {
                // 0.3 V to 0.6 V in 30 ps, down by 3 mV and back, then on to 0.9 V
                for (PwlPoint extra : Points{{start + 30e-12, 0.603}, {start + 34e-12, 0.598}, {start + 38e-12, 0.604}})
                    rippled.push_back(extra);
            }
            rippled.push_back(point);
        }
        data = rippled;
    }

    auto clock = [&](double phase, long first, bool late, bool lost, bool lost_first = false) {
        Points points{{0.0, 0.0}};
        auto pulse = [&](double crossing) {
            points.push_back({crossing - 15e-12, 0.0});
            points.push_back({crossing + 15e-12, 1.2});
            points.push_back({crossing + 235e-12, 1.2});
            points.push_back({crossing + 265e-12, 0.0});
        };
        for (long bit = first - 4; bit < timing_bits; bit += 2)
            if (!(lost && bit == 61) && !(lost_first && bit == first - 4)) pulse(timing_first + static_cast<double>(bit) * timing_ui + phase);
        if (late) pulse(timing_first + static_cast<double>(timing_bits) * timing_ui + 3e-9);
        points.push_back({end, 0.0});
        return points;
    };
    Points flat{{0.0, 0.6}, {end, 0.6}};
    Points raised{{0.0, 0.62}, {end, 0.62}};
    return write_waves(file_name, end, {{"v(dq)", data},
                                        {"v(vref_r)", flat},
                                        {"v(vref_f)", raised},
                                        {"v(clk_rise)", clock(setting.rise_phase, 0, setting.late_clock, false, setting.lost_preamble)},
                                        {"v(clk_fall)", clock(setting.fall_phase, 1, false, setting.lost_clock)}});
}

Run read_timing(const fs::path& path, bool swapped = false, const std::string& count = "128")
{
    std::vector<std::string> words{"read_timing", path.string(), "--signal", "v(dq)", "--clock-threshold", "0.6",
                                   "--aperture", "40p", "--ui", "500p", "--from", text(timing_first - 4e-9),
                                   "--to", text(timing_first + 130 * timing_ui), "--expect", "prbs7", "--seed",
                                   "0x40", "--count", count, "--clocks-sent", "66", "--prefix", "read"};
    std::vector<std::string> order = swapped
        ? std::vector<std::string>{"--refs", "vref_f,vref_r", "--clocks", "clk_fall,clk_rise", "--names", "fall,rise"}
        : std::vector<std::string>{"--refs", "vref_r,vref_f", "--clocks", "clk_rise,clk_fall", "--names", "rise,fall"};
    words.insert(words.end(), order.begin(), order.end());
    return run(words);
}

void test_read_timing()
{
    // Rise samples 240 ps into its bit: 210 ps after the 0.6 V crossing, 290 ps before the next.
    // Fall samples 340 ps in: 308 ps after a rising 0.62 V crossing, 188 ps before a falling one.
    ReadTimingCase fall_worst;
    fs::path fall_path = read_timing_case("read_timing_fall_worst.txt", fall_worst);
    for (bool swapped : {false, true}) {
        run_case(std::string("read_timing_fall_worst") + (swapped ? "_swapped" : ""), [&] {
            Run result = read_timing(fall_path, swapped);
            return first_problem({figure(result, "read_rise_setup_ps", 210, 0.01),
                                  figure(result, "read_rise_hold_ps", 290, 0.01),
                                  figure(result, "read_rise_offset_ps", -40, 0.01),
                                  figure(result, "read_fall_setup_ps", 308, 0.01),
                                  figure(result, "read_fall_hold_ps", 188, 0.01),
                                  figure(result, "read_fall_offset_ps", 60, 0.01),
                                  figure(result, "read_margin_ui", 0.376, 1e-5),
                                  figure(result, "read_centre_offset_ps", 60, 0.01),
                                  figure(result, "read_rise_clocks_after", 0, 0),
                                  figure(result, "read_clocks_after_burst", 0, 0)});
        });
    }

    // Rise samples 400 ps in (hold 130 ps, 120 ps late), fall 290 ps in (258 and 238 ps).
    ReadTimingCase rise_worst;
    rise_worst.rise_phase = 360e-12;
    rise_worst.fall_phase = 250e-12;
    fs::path rise_path = read_timing_case("read_timing_rise_worst.txt", rise_worst);
    for (bool swapped : {false, true}) {
        run_case(std::string("read_timing_rise_worst") + (swapped ? "_swapped" : ""), [&] {
            Run result = read_timing(rise_path, swapped);
            return first_problem({figure(result, "read_rise_setup_ps", 370, 0.01),
                                  figure(result, "read_rise_hold_ps", 130, 0.01),
                                  figure(result, "read_fall_setup_ps", 258, 0.01),
                                  figure(result, "read_fall_hold_ps", 238, 0.01),
                                  figure(result, "read_margin_ui", 0.26, 1e-5),
                                  figure(result, "read_centre_offset_ps", 120, 0.01)});
        });
    }

    // An early sample is the larger offset by its size: rise 140 ps early against fall 60 ps late.
    ReadTimingCase early;
    early.rise_phase = 100e-12;
    run_case("read_timing_early_offset", [&] {
        Run result = read_timing(read_timing_case("read_timing_early.txt", early));
        return first_problem({figure(result, "read_rise_offset_ps", -140, 0.01),
                              figure(result, "read_centre_offset_ps", 140, 0.01),
                              figure(result, "read_margin_ui", 0.22, 1e-5)});
    });

    ReadTimingCase late;
    late.late_clock = true;
    run_case("read_timing_clock_after_burst", [&] {
        Run result = read_timing(read_timing_case("read_timing_late_clock.txt", late));
        return first_problem({figure(result, "read_rise_clocks_after", 1, 0), figure(result, "read_fall_clocks_after", 0, 0),
                              figure(result, "read_clocks_after_burst", 1, 0), figure(result, "read_margin_ui", 0.376, 1e-5)});
    });

    // The rippled edge counts once, from its last pass through 0.6 V at 35.33 ps, which the rise
    // slicer samples 240 ps into the bit.
    ReadTimingCase lost_first;
    lost_first.lost_preamble = true;
    run_case("read_timing_lost_preamble_clock", [&] {
        Run result = read_timing(read_timing_case("read_timing_lost_first.txt", lost_first));
        return first_problem({figure(result, "read_rise_clocks_after", -1, 0), figure(result, "read_fall_clocks_after", 0, 0),
                              figure(result, "read_clocks_after_burst", -1, 0)});
    });

    ReadTimingCase ripple;
    ripple.ripple = true;
    run_case("read_timing_ripple_one_edge", [&] {
        Run result = read_timing(read_timing_case("read_timing_ripple.txt", ripple));
        return first_problem({figure(result, "read_margin_ui", 0.376, 1e-5), figure(result, "read_rise_setup_ps", 204.667, 0.01),
                              figure(result, "read_fall_setup_ps", 308, 0.01)});
    });

    ReadTimingCase lost;
    lost.lost_clock = true;
    run_case("read_timing_lost_clock_refused",
             [&] { return refused(read_timing(read_timing_case("read_timing_lost.txt", lost)), 1); });
    ReadTimingCase glitch;
    glitch.glitch = true;
    run_case("read_timing_glitch_refused",
             [&] { return refused(read_timing(read_timing_case("read_timing_glitch.txt", glitch)), 1); });
    run_case("read_timing_wrong_burst_refused", [&] { return refused(read_timing(fall_path, false, "126"), 1); });
    run_case("read_timing_missing_vector_refused", [&] {
        std::vector<std::string> words{"read_timing", fall_path.string(), "--signal", "v(dq)", "--refs", "vref_r,vref_d",
                                       "--clocks", "clk_rise,clk_fall", "--names", "rise,fall", "--clock-threshold", "0.6",
                                       "--aperture", "40p", "--ui", "500p", "--from", text(timing_first - 4e-9), "--to",
                                       text(timing_first + 130 * timing_ui), "--expect", "prbs7", "--seed", "0x40",
                                       "--count", "128", "--clocks-sent", "66"};
        return refused(run(words), 1);
    });
    run_case("read_timing_window_outside_refused", [&] {
        std::vector<std::string> words{"read_timing", fall_path.string(), "--signal", "v(dq)", "--refs", "vref_r,vref_f",
                                       "--clocks", "clk_rise,clk_fall", "--names", "rise,fall", "--clock-threshold", "0.6",
                                       "--aperture", "40p", "--ui", "500p", "--from", "0", "--to", "1",
                                       "--expect", "prbs7", "--seed", "0x40", "--count", "128", "--clocks-sent", "66"};
        return refused(run(words), 1);
    });
    run_case("read_timing_garbled_file_refused", [&] {
        fs::path garbled = work / "read_timing_garbled.txt";
        std::ofstream(garbled) << " time v(dq) v(vref_r)\n 0 0.3 0.6\n 1e-12 0.3x 0.6\n";
        return refused(read_timing(garbled), 1);
    });
}

// PROGRAM

void test_program()
{
    fs::path output = work / "program_output.txt";
    fs::path messages = work / "program_messages.txt";
    auto shell = [&](const std::string& arguments) {
        std::string command = "'" + program + "' " + arguments + " >'" + output.string() + "' 2>'"
                              + messages.string() + "'";
        return std::system(command.c_str());
    };
    auto contents = [](const fs::path& path) {
        std::ifstream file(path);
        std::stringstream buffer;
        buffer << file.rdbuf();
        return buffer.str();
    };

    run_case("program_missing_file_fails", [&] {
        int status = shell("loss '" + (work / "absent.txt").string() + "' --src src --out out --freq 1e9");
        if (status == 0) return std::string("exit status 0");
        if (!contents(output).empty()) return "figures printed: " + contents(output);
        return contents(messages).empty() ? std::string("no message") : std::string();
    });
    run_case("program_prints_figures", [&] {
        int status = shell("impedance '" + (cases / "measure_tline_rise.txt").string()
                           + "' --src srcr --node padr --r 50 --prefix long");
        if (status != 0) return "exit status " + std::to_string(status);
        std::string printed = contents(output);
        std::string expected = "long_target_200_ohm = 45\nlong_target_ohm = 45\nlong_target_300_ohm = 45\n";
        return printed == expected ? std::string() : "printed '" + printed + "'";
    });
    run_case("program_unknown_option_fails", [&] {
        return shell("prbs7 --length 10") != 0 ? "" : "exit status 0";
    });
    run_case("command_unknown_refused", [] { return refused(run({"jitter", "x.txt"}), 2); });
    run_case("command_bad_number_refused", [] {
        return refused(run({"prbs7", "--count", "12x"}), 2);
    });
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::cerr << "usage: test_measure PROGRAM CASES_FOLDER\n";
        return 2;
    }
    program = argv[1];
    cases = argv[2];

    // scratch files go to the temporary folder, never into the work tree
    auto stamp = std::chrono::steady_clock::now().time_since_epoch().count();
    work = fs::temp_directory_path() / ("sucal_measure_test_" + std::to_string(stamp));
    fs::create_directories(work);

    test_prbs7();
    test_pwl();
    test_loss();
    test_impedance();
    test_bits();
    test_bits_in_position();
    test_eye();
    test_energy();
    test_read_timing();
    test_reading();
    test_program();

    fs::remove_all(work);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
