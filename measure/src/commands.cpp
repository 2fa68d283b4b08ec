#include "commands.hpp"

#include "measures.hpp"
#include "numbers.hpp"
#include "pwl.hpp"
#include "sequence.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <ostream>
#include <set>
#include <sstream>

namespace {

const char* const usage_text =
    "usage: sucal_measure COMMAND [FILE] [--option value ...]\n"
    "  loss FILE --src NAME --out NAME --freq F [--prefix P]\n"
    "  impedance FILE --src NAME --node NAME --r OHMS [--at 200p,250p,300p] [--strobe 250p] [--prefix P]\n"
    "  prbs7 [--seed 0x7F] [--count N]\n"
    "  pwl --bits SOURCE --ui T --t0 T --edge T --low V --high V --name VNAME --node NODE\n"
    "      [--stride S] [--offset K] [--count N] [--rsource OHMS] [--idle low|high] [--seed 0x7F]\n"
    "  bits FILE --signal NAME[,NAME...] (--threshold V | --ref NAME)\n"
    "      (--clock NAME --clock-threshold V --edges rise|fall|both [--delay T] | --t0 T --ui T)\n"
    "      --expect prbs7|BITS --count N [--offset K] [--from T] [--seed 0x7F] [--prefix P]\n"
    "  eye FILE --signal NAME --threshold V --ui T --t0 T --count N --expect prbs7|BITS\n"
    "      [--step 1p] [--seed 0x7F] [--prefix P]\n"
    "  energy FILE --v NAME --i NAME --from T --to T --bits N [--prefix P]\n"
    "  read_timing FILE --signal NAME --refs NAME,... --clocks NAME,... --names NAME,...\n"
    "      --clock-threshold V --aperture T --ui T --from T --to T --expect prbs7|BITS --count N\n"
    "      --clocks-sent N [--seed 0x7F] [--hysteresis 5m] [--prefix P]\n";

class Options {
public:
    Options(const std::vector<std::string>& words, const std::set<std::string>& allowed, bool takes_file)
        : command_(words.front())
    {
        for (std::size_t index = 1; index < words.size(); ++index) {
            const std::string& word = words[index];
            if (word.rfind("--", 0) == 0) {
                std::string name = word.substr(2);
                if (!allowed.count(name))
                    throw UsageError(command_ + " takes no option --" + name);
                if (index + 1 >= words.size())
                    throw UsageError("option --" + name + " needs a value");
                if (values_.count(name))
                    throw UsageError("option --" + name + " given twice");
                values_[name] = words[++index];
            } else if (takes_file && file_.empty()) {
                file_ = word;
            } else {
                throw UsageError("unexpected argument '" + word + "'");
            }
        }
        if (takes_file && file_.empty())
            throw UsageError(command_ + " needs an input file");
    }

    const std::string& file() const { return file_; }
    bool has(const std::string& name) const { return values_.count(name) != 0; }

    const std::string& text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError(command_ + " needs --" + name);
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return has(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const { return parse_number(text(name)); }
    double number(const std::string& name, double fallback) const { return has(name) ? number(name) : fallback; }
    long integer(const std::string& name) const { return parse_integer(text(name)); }
    long integer(const std::string& name, long fallback) const { return has(name) ? integer(name) : fallback; }
    int seed() const { return has("seed") ? parse_seed(text("seed")) : prbs7_seed; }

    std::string figure(const std::string& name) const
    {
        return has("prefix") ? text("prefix") + "_" + name : name;
    }

private:
    std::string command_;
    std::string file_;
    std::map<std::string, std::string> values_;
};

std::vector<double> number_list(const std::string& text)
{
    std::vector<double> values;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        values.push_back(parse_number(item));
    if (values.empty())
        throw UsageError("empty list");
    return values;
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    if (items.empty())
        throw UsageError("empty list");
    return items;
}

// COMMANDS

void command_loss(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"src", "out", "freq", "prefix"}, true);
    WaveTable table = WaveTable::read(options.file());
    double loss = loss_db(table, options.text("src"), options.text("out"), options.number("freq"));
    output << format_figure(options.figure("loss_db"), loss) << '\n';
}

// The delay at the comparator strobe is named target_ohm, the others by their delay in ps.
void command_impedance(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"src", "node", "r", "at", "strobe", "prefix"}, true);
    std::vector<double> delays = number_list(options.text("at", "200p,250p,300p"));
    double strobe = options.number("strobe", 250e-12);

    std::vector<std::string> names;
    for (double delay : delays) {
        double picoseconds = std::round(delay * 1e12);
        if (std::fabs(delay - strobe) < 0.5e-12)
            names.push_back(options.figure("target_ohm"));
        else if (picoseconds >= 0)
            names.push_back(options.figure("target_" + format_number(picoseconds) + "_ohm"));
        else
            throw UsageError("delays must not be negative");
        for (std::size_t index = 0; index + 1 < names.size(); ++index)
            if (names[index] == names.back())
                throw UsageError("two delays give the figure " + names.back());
    }

    WaveTable table = WaveTable::read(options.file());
    ImpedanceResult result = step_impedance(table, options.text("src"), options.text("node"),
                                            options.number("r"), delays);
    for (std::size_t index = 0; index < delays.size(); ++index)
        output << format_figure(names[index], result.ohms[index]) << '\n';
}

void command_prbs7(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"seed", "count"}, false);
    long count = options.integer("count", prbs7_period);
    if (count < 1)
        throw UsageError("count must be at least 1");
    output << bit_string(prbs7(count, options.seed())) << '\n';
}

void command_pwl(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"bits", "seed", "ui", "t0", "edge", "low", "high", "stride", "offset", "count",
                            "name", "node", "rsource", "idle"}, false);
    std::vector<int> source = bit_source(options.text("bits"), options.seed());
    long stride = options.integer("stride", 1);
    long offset = options.integer("offset", 0);
    std::vector<int> bits = select_bits(source, stride, offset, options.integer("count", -1));

    PwlShape shape;
    shape.ui = options.number("ui");
    shape.first_bit = options.number("t0");
    shape.edge = options.number("edge");
    shape.low = options.number("low");
    shape.high = options.number("high");
    if (options.has("idle")) {
        const std::string& idle = options.text("idle");
        if (idle != "low" && idle != "high")
            throw UsageError("idle must be low or high");
        shape.idle = idle == "high";
    }
    double resistance = options.number("rsource", 0);
    if (options.has("rsource") && !(resistance > 0))
        throw UsageError("rsource must be positive");

    std::string comment = options.text("bits") + " stride " + std::to_string(stride) + " offset "
                          + std::to_string(offset) + ", " + std::to_string(bits.size()) + " bits";
    write_pwl(output, pwl_points(bits, shape), options.text("name"), options.text("node"), resistance, comment);
}

void command_bits(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"signal", "threshold", "ref", "clock", "clock-threshold", "edges", "delay", "t0",
                            "ui", "expect", "count", "offset", "from", "seed", "prefix"}, true);
    Slicer slicer;
    slicer.signal = options.text("signal");
    if (options.has("threshold") == options.has("ref"))
        throw UsageError("bits needs exactly one of --threshold and --ref");
    if (options.has("ref"))
        slicer.reference = options.text("ref");
    else
        slicer.threshold = options.number("threshold");
    if (options.has("clock") == options.has("t0"))
        throw UsageError("bits needs exactly one of --clock and --t0");
    if (options.has("clock") && options.has("ui"))
        throw UsageError("--ui goes with --t0, not with --clock");
    if (options.has("t0") && (options.has("edges") || options.has("delay") || options.has("clock-threshold")))
        throw UsageError("--edges, --delay and --clock-threshold go with --clock");
    long count = options.integer("count");
    bool in_position = options.has("offset");
    long offset = options.integer("offset", 0);
    if (in_position && offset < 0)
        throw UsageError("offset must not be negative");
    std::vector<int> expected = in_position ? sent_sequence(options.text("expect"), options.seed(), count)
                                            : expected_sequence(options.text("expect"), options.seed());
    double from = options.number("from", -INFINITY);

    WaveTable table = WaveTable::read(options.file());
    std::vector<double> times;
    if (options.has("clock"))
        times = clock_sample_times(table, options.text("clock"), options.number("clock-threshold"),
                                   parse_direction(options.text("edges")), options.number("delay", 0), from);
    else
        times = uniform_sample_times(table, options.number("t0"), options.number("ui"), from);
    // A comma list of signals is a parallel word: each sampling instant gives one bit of
    // each signal, in the order listed.
    std::vector<std::string> signals = split_list(slicer.signal);
    std::vector<std::vector<int>> lanes;
    for (const std::string& signal : signals) {
        Slicer lane = slicer;
        lane.signal = signal;
        lanes.push_back(slice(table, lane, times));
    }
    std::vector<int> stream;
    for (std::size_t sample = 0; sample < times.size(); ++sample)
        for (const std::vector<int>& lane : lanes)
            stream.push_back(lane[sample]);

    // IN POSITION
    if (in_position) {
        Alignment result = compare_in_position(stream, expected, offset, count);
        output << format_figure(options.figure("errors"), static_cast<double>(result.errors)) << '\n'
               << format_figure(options.figure("bits"), static_cast<double>(result.bits)) << '\n';
        return;
    }

    Alignment alignment = align(stream, expected, count);
    output << format_figure(options.figure("errors"), static_cast<double>(alignment.errors)) << '\n'
           << format_figure(options.figure("bits"), static_cast<double>(alignment.bits)) << '\n'
           << format_figure(options.figure("sample_offset"), static_cast<double>(alignment.sample_offset)) << '\n'
           << format_figure(options.figure("expect_offset"), static_cast<double>(alignment.expect_offset)) << '\n';
}

void command_eye(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"signal", "threshold", "ui", "t0", "count", "expect", "step", "seed", "prefix"}, true);
    std::vector<int> expected = expected_sequence(options.text("expect"), options.seed());
    WaveTable table = WaveTable::read(options.file());
    EyeResult eye = measure_eye(table, options.text("signal"), options.number("threshold"), options.number("ui"),
                                options.number("t0"), options.integer("count"), expected,
                                options.number("step", 1e-12));

    output << format_figure(options.figure("eye_height_mv"), eye.height * 1e3) << '\n'
           << format_figure(options.figure("eye_width_ui"), eye.width_ui) << '\n'
           << format_figure(options.figure("eye_centre_ui"), eye.centre_ui) << '\n'
           << format_figure(options.figure("eye_errors"), static_cast<double>(eye.alignment.errors)) << '\n';
}

void command_energy(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"v", "i", "from", "to", "bits", "prefix"}, true);
    long bits = options.integer("bits");
    if (bits < 1)
        throw UsageError("bits must be at least 1");
    WaveTable table = WaveTable::read(options.file());
    double energy = supply_energy(table, options.text("v"), options.text("i"), options.number("from"),
                                  options.number("to"));
    output << format_figure(options.figure("energy_pj_per_bit"), energy / static_cast<double>(bits) * 1e12) << '\n';
}


// Each slicer's margins at the pad over one burst, sent from and back to zero, and its clocks
// beyond the clocks_sent DQS edges of its direction, which are the clocks after the one of the
// burst's last DQS edge unless an edge was lost. The slicers share the burst's bits equally.
void command_read_timing(const std::vector<std::string>& words, std::ostream& output)
{
    Options options(words, {"signal", "refs", "clocks", "names", "clock-threshold", "aperture", "ui", "from", "to",
                            "expect", "count", "clocks-sent", "seed", "hysteresis", "prefix"}, true);
    std::vector<std::string> references = split_list(options.text("refs"));
    std::vector<std::string> clocks = split_list(options.text("clocks"));
    std::vector<std::string> names = split_list(options.text("names"));
    if (clocks.size() != references.size() || names.size() != references.size())
        throw UsageError("--refs, --clocks and --names need one item for each slicer");
    double ui = options.number("ui");
    if (!(ui > 0))
        throw UsageError("ui must be positive");
    double aperture = options.number("aperture");
    if (!(aperture >= 0 && aperture < ui))
        throw UsageError("the aperture must lie between 0 and one UI");
    long count = options.integer("count");
    std::vector<int> bits = sent_sequence(options.text("expect"), options.seed(), count);
    long sent = options.integer("clocks-sent");
    if (sent < 1)
        throw UsageError("clocks-sent must be at least 1");
    long slicers = static_cast<long>(names.size());
    if (count % slicers != 0)
        throw UsageError("the slicers cannot share " + std::to_string(count) + " bits equally");
    long edges = 0;
    int level = 0;
    bits.push_back(0);
    for (int bit : bits) {
        if (bit != level) ++edges;
        level = bit;
    }

    WaveTable table = WaveTable::read(options.file());
    double worst_margin = INFINITY;
    double worst_offset = 0;
    long after = 0;
    std::vector<SlicerTiming> results;
    for (std::size_t index = 0; index < names.size(); ++index) {
        SlicerTiming timing = slicer_timing(table, options.text("signal"), references[index], clocks[index],
                                            options.number("clock-threshold"), aperture,
                                            options.number("hysteresis", 5e-3), options.number("from"),
                                            options.number("to"), edges, count / slicers);
        worst_margin = std::min({worst_margin, timing.setup, timing.hold});
        if (std::fabs(timing.offset) > std::fabs(worst_offset)) worst_offset = timing.offset;
        after += timing.clocks - sent;
        results.push_back(timing);
    }
    for (std::size_t index = 0; index < names.size(); ++index) {
        const SlicerTiming& timing = results[index];
        output << format_figure(options.figure(names[index] + "_setup_ps"), timing.setup * 1e12) << '\n'
               << format_figure(options.figure(names[index] + "_hold_ps"), timing.hold * 1e12) << '\n'
               << format_figure(options.figure(names[index] + "_offset_ps"), timing.offset * 1e12) << '\n'
               << format_figure(options.figure(names[index] + "_clocks_after"), static_cast<double>(timing.clocks - sent))
               << '\n';
    }
    output << format_figure(options.figure("margin_ui"), worst_margin / ui) << '\n'
           << format_figure(options.figure("centre_offset_ps"), std::fabs(worst_offset) * 1e12) << '\n'
           << format_figure(options.figure("clocks_after_burst"), static_cast<double>(after)) << '\n';
}

}

int run_command(const std::vector<std::string>& words, std::ostream& output, std::ostream& messages)
{
    static const std::map<std::string, void (*)(const std::vector<std::string>&, std::ostream&)> commands{
        {"loss", command_loss}, {"impedance", command_impedance}, {"prbs7", command_prbs7},
        {"pwl", command_pwl},   {"bits", command_bits},           {"eye", command_eye},
        {"energy", command_energy}, {"read_timing", command_read_timing}};

    if (words.empty() || words.front() == "help" || words.front() == "--help") {
        messages << usage_text;
        return 2;
    }
    auto found = commands.find(words.front());
    if (found == commands.end()) {
        messages << "sucal_measure: unknown command '" << words.front() << "'\n" << usage_text;
        return 2;
    }

    // Figures are printed only once the whole command has succeeded.
    std::ostringstream figures;
    try {
        found->second(words, figures);
    } catch (const UsageError& error) {
        messages << "sucal_measure " << words.front() << ": " << error.what() << '\n';
        return 2;
    } catch (const std::exception& error) {
        messages << "sucal_measure " << words.front() << ": " << error.what() << '\n';
        return 1;
    }
    output << figures.str();
    return 0;
}
