#include <cmath>
#include <complex>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using Complex = std::complex<double>;

constexpr double pi = 3.14159265358979323846;

// LIMITS
constexpr double default_tolerance_pct = 0.5;   // of the transient peak
constexpr double minimum_dielectric_share = 0.70;
constexpr double loss_frequency = 1e9;

// RUN SETTINGS
constexpr double ac_stop = 40e9;
constexpr int ac_points = 4001;                  // 10 MHz steps
constexpr double compare_stop = 6e-9;
constexpr double compare_step = 1e-12;

struct Trace {
    std::string name;
    double impedance;
    double loss_min;
    double loss_max;
};

const std::vector<Trace> traces = {
    {"short", 45.0, 3.3, 3.7},
    {"long", 50.0, 6.65, 7.35},
};

// Trapezoidal pulse of 500 ps between its 50% points
struct Pulse {
    double amplitude = 1.0;
    double delay = 100e-12;
    double rise = 50e-12;
    double top = 450e-12;
    double fall = 50e-12;

    std::string spice() const {
        std::ostringstream text;
        text << "pulse(0 " << amplitude << " " << delay << " " << rise << " " << fall
             << " " << top << " 100n)";
        return text.str();
    }

    // The second derivative of a piecewise-linear wave is a set of impulses at
    // its corners, which gives the spectrum in closed form.
    Complex spectrum(double frequency) const {
        double slope_up = amplitude / rise;
        double slope_down = -amplitude / fall;
        if (frequency == 0.0)
            return amplitude * (top + 0.5 * (rise + fall));
        double corners[4] = {delay, delay + rise, delay + rise + top,
                             delay + rise + top + fall};
        double kinks[4] = {slope_up, -slope_up, slope_down, -slope_down};
        double omega = 2.0 * pi * frequency;
        Complex sum = 0.0;
        for (int index = 0; index < 4; ++index)
            sum += kinks[index] * std::exp(Complex(0.0, -omega * corners[index]));
        return -sum / (omega * omega);
    }
};

// WRDATA FILES
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& column(const std::string& name, int occurrence = 0) const {
        int seen = 0;
        for (size_t index = 0; index < names.size(); ++index) {
            if (names[index] == name && seen++ == occurrence)
                return columns[index];
        }
        throw std::runtime_error("no column " + name + " (occurrence " +
                                 std::to_string(occurrence + 1) + ")");
    }
};

Table read_table(const fs::path& path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path.string());

    Table table;
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(path.string() + " is empty");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names.push_back(name);
    if (table.names.size() < 2)
        throw std::runtime_error(path.string() + " has no vector names");
    table.columns.resize(table.names.size());

    int row = 1;
    while (std::getline(input, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<double> values;
        for (std::string field; fields >> field;) {
            char* end = nullptr;
            double number = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(number))
                throw std::runtime_error(path.string() + " row " + std::to_string(row) +
                                         ": bad number '" + field + "'");
            values.push_back(number);
        }
        if (values.empty())
            continue;
        if (values.size() != table.names.size())
            throw std::runtime_error(path.string() + " row " + std::to_string(row) +
                                     ": " + std::to_string(values.size()) + " fields, " +
                                     std::to_string(table.names.size()) + " expected");
        for (size_t index = 0; index < values.size(); ++index)
            table.columns[index].push_back(values[index]);
    }
    if (table.columns[0].size() < 10)
        throw std::runtime_error(path.string() + " has too few rows");

    const auto& scale = table.columns[0];
    for (size_t index = 1; index < scale.size(); ++index) {
        if (!(scale[index] > scale[index - 1]))
            throw std::runtime_error(path.string() + ": scale not increasing at row " +
                                     std::to_string(index + 2));
    }
    return table;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at < x.front() || at > x.back())
        throw std::runtime_error("interpolation point outside the data");
    size_t high = 1;
    while (high < x.size() - 1 && x[high] < at)
        ++high;
    double fraction = (at - x[high - 1]) / (x[high] - x[high - 1]);
    return y[high - 1] + fraction * (y[high] - y[high - 1]);
}

std::vector<Complex> complex_column(const Table& table, const std::string& name) {
    const auto& real = table.column(name, 0);
    const auto& imaginary = table.column(name, 1);
    std::vector<Complex> values(real.size());
    for (size_t index = 0; index < real.size(); ++index)
        values[index] = Complex(real[index], imaginary[index]);
    return values;
}

// NGSPICE RUNS
fs::path run_ngspice(const fs::path& work, const std::string& stem, const std::string& deck,
                     const std::string& output) {
    fs::path output_path = work / output;
    fs::remove(output_path);
    std::ofstream(work / (stem + ".sp")) << deck;

    const char* program = std::getenv("NGSPICE");
    std::string command = "cd '" + work.string() + "' && " +
                          std::string(program ? program : "ngspice") + " -b " + stem +
                          ".sp > " + stem + ".log 2>&1";
    if (std::system(command.c_str()) != 0)
        throw std::runtime_error("ngspice failed on " + stem + ".sp, see " + stem + ".log");
    if (!fs::exists(output_path))
        throw std::runtime_error("ngspice wrote no " + output);
    return output_path;
}

std::string trace_bench(const Trace& trace, const fs::path& netlist, const std::string& source,
                        const std::string& analysis, const std::string& output) {
    std::ostringstream deck;
    deck << trace.name << " trace\n"
         << ".include " << netlist.string() << "\n"
         << "Vsource src 0 " << source << "\n"
         << "Rsource src in " << trace.impedance << "\n"
         << "Xtrace in out 0 trace_" << trace.name << "\n"
         << "Rload out 0 " << trace.impedance << "\n"
         << ".control\n"
         << "set wr_singlescale\n"
         << "set wr_vecnames\n"
         << analysis << "\n"
         << "wrdata " << output << " v(src) v(out)\n"
         << ".endc\n"
         << ".end\n";
    return deck.str();
}

std::string ac_analysis() {
    std::ostringstream text;
    text << "ac lin " << ac_points << " 0 " << ac_stop;
    return text.str();
}

// |S21| in dB at the loss frequency; the source sits behind the port resistor
double loss_db(const Table& table) {
    auto source = complex_column(table, "v(src)");
    auto output = complex_column(table, "v(out)");
    const auto& frequency = table.columns[0];
    std::vector<double> s21(frequency.size());
    for (size_t index = 0; index < frequency.size(); ++index)
        s21[index] = 2.0 * std::abs(output[index] / source[index]);
    return -20.0 * std::log10(interpolate(frequency, s21, loss_frequency));
}

// CASES
struct Tally {
    int passed = 0;
    int failed = 0;

    void record(bool good, const std::string& text) {
        std::cout << (good ? "pass " : "FAIL ") << text << "\n";
        (good ? passed : failed)++;
    }
};

template <typename Body>
void run_case(Tally& tally, const std::string& label, Body body) {
    try {
        std::string detail;
        bool good = body(detail);
        tally.record(good, label + ": " + detail);
    } catch (const std::exception& error) {
        tally.record(false, label + ": " + error.what());
    }
}

bool compare_pulse(const Trace& trace, const fs::path& netlist, const fs::path& work,
                   double tolerance_pct, std::string& detail) {
    Pulse pulse;
    std::ostringstream tran;
    tran << "tran 0.5p " << compare_stop << " 0 0.5p";
    auto tran_file = run_ngspice(
        work, trace.name + "_pulse",
        trace_bench(trace, netlist, pulse.spice(), tran.str(), trace.name + "_pulse.txt"),
        trace.name + "_pulse.txt");
    auto ac_file = run_ngspice(
        work, trace.name + "_s21",
        trace_bench(trace, netlist, "dc 0 ac 1", ac_analysis(), trace.name + "_s21.txt"),
        trace.name + "_s21.txt");
    Table transient = read_table(tran_file);
    Table response = read_table(ac_file);

    // Pulse response from S21 by a one-sided inverse transform
    auto source = complex_column(response, "v(src)");
    auto output = complex_column(response, "v(out)");
    const auto& frequency = response.columns[0];
    if (frequency.front() != 0.0)
        throw std::runtime_error("the ac sweep must start at 0 Hz");
    double step = frequency[1] - frequency[0];
    std::vector<Complex> product(frequency.size());
    for (size_t index = 0; index < frequency.size(); ++index) {
        double weight = (index == 0 || index + 1 == frequency.size()) ? 0.5 : 1.0;
        product[index] = weight * output[index] / source[index] * pulse.spectrum(frequency[index]);
    }

    const auto& time = transient.column("time");
    const auto& simulated = transient.column("v(out)");
    double peak = 0.0;
    for (double value : simulated)
        peak = std::max(peak, std::fabs(value));
    if (peak <= 0.0)
        throw std::runtime_error("no pulse at the output");

    double worst = 0.0;
    double worst_time = 0.0;
    int samples = static_cast<int>(std::floor(compare_stop / compare_step));
    for (int sample = 0; sample <= samples; ++sample) {
        double at = sample * compare_step;
        double sum = 0.0;
        for (size_t index = 0; index < product.size(); ++index)
            sum += (product[index] * std::exp(Complex(0.0, 2.0 * pi * frequency[index] * at))).real();
        double inverse = 2.0 * step * sum;
        double error = std::fabs(inverse - interpolate(time, simulated, at));
        if (error > worst) {
            worst = error;
            worst_time = at;
        }
    }

    double error_pct = 100.0 * worst / peak;
    std::ostringstream text;
    text.precision(3);
    text << "peak " << peak << " V, largest difference " << error_pct << "% of peak at "
         << worst_time * 1e12 << " ps (limit " << tolerance_pct << "%)";
    detail = text.str();
    return error_pct <= tolerance_pct;
}

bool check_loss(const Trace& trace, const fs::path& netlist, const fs::path& work,
                std::string& detail) {
    auto file = run_ngspice(
        work, trace.name + "_loss",
        trace_bench(trace, netlist, "dc 0 ac 1", "ac lin 201 0 2e9", trace.name + "_loss.txt"),
        trace.name + "_loss.txt");
    double loss = loss_db(read_table(file));
    std::ostringstream text;
    text.precision(4);
    text << loss << " dB at 1 GHz (limits " << trace.loss_min << " to " << trace.loss_max << ")";
    detail = text.str();
    return loss >= trace.loss_min && loss <= trace.loss_max;
}

// The lossless-dielectric variant keeps each R-C branch's 1 GHz capacitance, so
// its loss is the conductor part alone at unchanged impedance and delay.
bool check_share(const Trace& trace, const fs::path& netlist, const fs::path& variant,
                 const fs::path& work, std::string& detail) {
    auto full_file = run_ngspice(
        work, trace.name + "_full",
        trace_bench(trace, netlist, "dc 0 ac 1", "ac lin 201 0 2e9", trace.name + "_full.txt"),
        trace.name + "_full.txt");
    auto conductor_file = run_ngspice(
        work, trace.name + "_conductor",
        trace_bench(trace, variant, "dc 0 ac 1", "ac lin 201 0 2e9",
                    trace.name + "_conductor.txt"),
        trace.name + "_conductor.txt");
    double full = loss_db(read_table(full_file));
    double conductor = loss_db(read_table(conductor_file));
    double share = 1.0 - conductor / full;
    std::ostringstream text;
    text.precision(3);
    text << "conductor alone " << conductor << " dB of " << full << " dB, dielectric share "
         << 100.0 * share << "% (limit " << 100.0 * minimum_dielectric_share << "%)";
    detail = text.str();
    return share >= minimum_dielectric_share;
}

bool same_text(const fs::path& committed, const fs::path& regenerated, std::string& detail) {
    auto slurp = [](const fs::path& path) {
        std::ifstream input(path);
        if (!input)
            throw std::runtime_error("cannot open " + path.string());
        std::ostringstream text;
        text << input.rdbuf();
        return text.str();
    };
    bool same = slurp(committed) == slurp(regenerated);
    detail = same ? "identical" : committed.string() + " differs from " + regenerated.string();
    return same;
}

// A garbled input must be refused rather than read as data
bool refuses(const fs::path& path, std::string& detail) {
    try {
        Table table = read_table(path);
        auto values = complex_column(table, "v(out)");
        detail = "read " + std::to_string(values.size()) + " rows without complaint";
        return false;
    } catch (const std::exception& error) {
        detail = std::string("refused (") + error.what() + ")";
        return true;
    }
}

// MAIN
void usage() {
    std::cerr << "usage: pulse_check --netlist FILE --work DIR [--regenerated FILE]\n"
                 "         [--lossless-dielectric FILE] [--refuse FILE]... [--tolerance PCT]\n";
}

int main(int argc, char** argv) {
    fs::path netlist, work, regenerated, lossless_dielectric;
    std::vector<fs::path> refuse;
    double tolerance_pct = default_tolerance_pct;

    for (int index = 1; index < argc; ++index) {
        std::string option = argv[index];
        if (index + 1 >= argc) {
            usage();
            return 2;
        }
        std::string value = argv[++index];
        if (option == "--netlist")
            netlist = value;
        else if (option == "--work")
            work = value;
        else if (option == "--regenerated")
            regenerated = value;
        else if (option == "--lossless-dielectric")
            lossless_dielectric = value;
        else if (option == "--refuse")
            refuse.push_back(value);
        else if (option == "--tolerance")
            tolerance_pct = std::atof(value.c_str());
        else {
            usage();
            return 2;
        }
    }
    if (netlist.empty() || work.empty() || !(tolerance_pct > 0.0)) {
        usage();
        return 2;
    }

    Tally tally;
    if (!fs::exists(netlist)) {
        tally.record(false, "no netlist " + netlist.string());
        std::cout << tally.passed << " passed, " << tally.failed << " failed\n";
        return 1;
    }
    netlist = fs::absolute(netlist);
    fs::create_directories(work);
    std::ofstream(work / ".spiceinit") << "set num_threads=1\n";

    if (!regenerated.empty())
        run_case(tally, "netlist matches its generator",
                 [&](std::string& detail) { return same_text(netlist, regenerated, detail); });
    for (const auto& path : refuse)
        run_case(tally, "refuses " + path.filename().string(),
                 [&](std::string& detail) { return refuses(path, detail); });
    for (const auto& trace : traces) {
        run_case(tally, trace.name + " loss", [&](std::string& detail) {
            return check_loss(trace, netlist, work, detail);
        });
        if (!lossless_dielectric.empty())
            run_case(tally, trace.name + " dielectric share", [&](std::string& detail) {
                return check_share(trace, netlist, fs::absolute(lossless_dielectric), work,
                                   detail);
            });
        run_case(tally, trace.name + " pulse against inverse S21", [&](std::string& detail) {
            return compare_pulse(trace, netlist, work, tolerance_pct, detail);
        });
    }

    std::cout << tally.passed << " passed, " << tally.failed << " failed\n";
    return tally.failed == 0 ? 0 : 1;
}
