#include "calibration.hpp"

#include "numbers.hpp"

#include <algorithm>
#include <cmath>
#include <string>

const char* side_name(Side side)
{
    return side == Side::pullup ? "pullup" : "pulldown";
}

namespace {

std::string curve_name(Side side, int code, bool half)
{
    return std::string(side_name(side)) + "_h" + (half ? "1" : "0") + "_c" + std::to_string(code);
}

void check_code(int code)
{
    if (code < 0 || code >= code_count)
        throw ModelError("code " + std::to_string(code) + " outside 0 to 15");
}

}

// DRIVER

DriverTable::DriverTable(const InputFile& file)
{
    corner_ = file_corner(file);
    std::vector<std::string> tables;
    for (Side side : {Side::pullup, Side::pulldown})
        for (bool half : {false, true})
            for (int code = 0; code < code_count; ++code) tables.push_back(curve_name(side, code, half));
    file.allow_only({"vdd_v", "temp_c"}, tables);

    for (Side side : {Side::pullup, Side::pulldown})
        for (bool half : {false, true})
            for (int code = 0; code < code_count; ++code) {
                std::string name = curve_name(side, code, half);
                Curve curve{file.column(name, "pad_v"), file.column(name, "current_a")};
                const std::vector<double>& pad = curve.pad_v;
                std::string where = file.origin() + ": table " + name;
                for (std::size_t index = 1; index < pad.size(); ++index)
                    if (!(pad[index] > pad[index - 1]))
                        throw ModelError(where + ": pad_v does not increase");
                if (pad.front() > 1e-3 || pad.back() < vdd() - 1e-3)
                    throw ModelError(where + ": pad_v covers " + format_number(pad.front()) + " to "
                                     + format_number(pad.back()) + " V, not 0 to vdd");

                // The pull-up sources current into a low pad, the pull-down sinks it from a high one.
                double sign = side == Side::pullup ? 1 : -1;
                double at_far_rail = sign * (side == Side::pullup ? curve.current_a.front() : curve.current_a.back());
                if (!(at_far_rail > 0))
                    throw ModelError(where + ": current of the wrong sign (" + format_number(at_far_rail * sign)
                                     + " A at the far rail), current_a is the current out of the driver");
                for (double& value : curve.current_a) value *= sign;
                curves_[static_cast<std::size_t>((side == Side::pullup ? 0 : 2 * code_count)
                                                 + (half ? code_count : 0) + code)] = curve;
            }
}

const DriverTable::Curve& DriverTable::curve(Side side, int code, bool half) const
{
    check_code(code);
    return curves_[static_cast<std::size_t>((side == Side::pullup ? 0 : 2 * code_count) + (half ? code_count : 0)
                                            + code)];
}

double DriverTable::current(Side side, int code, bool half, double pad_v) const
{
    const Curve& found = curve(side, code, half);
    double slack = 1e-3;
    if (pad_v < found.pad_v.front() && pad_v > found.pad_v.front() - slack) pad_v = found.pad_v.front();
    if (pad_v > found.pad_v.back() && pad_v < found.pad_v.back() + slack) pad_v = found.pad_v.back();
    try {
        return interpolate(found.pad_v, found.current_a, pad_v);
    } catch (const MeasureError& error) {
        throw ModelError(std::string("driver current: ") + error.what());
    }
}

// The line is held at the other rail, so the pad settles where the leg current equals the
// line current (V - V0) / Z. That difference falls monotonically with V, so bisection holds.
double DriverTable::plateau(Side side, int code, bool half, double line_ohm) const
{
    if (!(line_ohm > 0))
        throw ModelError("line impedance " + format_number(line_ohm) + " ohm is not positive");
    double hold = side == Side::pullup ? 0 : vdd();
    auto excess = [&](double pad) {
        double line_current = (side == Side::pullup ? pad - hold : hold - pad) / line_ohm;
        return current(side, code, half, pad) - line_current;
    };
    double low = 0;
    double high = vdd();
    bool rising_side = side == Side::pullup;
    for (int step = 0; step < 60; ++step) {
        double middle = (low + high) / 2;
        bool above = rising_side ? excess(middle) > 0 : excess(middle) < 0;
        (above ? low : high) = middle;
    }
    return (low + high) / 2;
}

double DriverTable::impedance(Side side, int code, bool half) const
{
    double pad = vdd() / 2;
    double flow = current(side, code, half, pad);
    if (!(flow > 0))
        throw ModelError(std::string(side_name(side)) + " code " + std::to_string(code) + " carries no current at vdd/2");
    return (side == Side::pullup ? vdd() - pad : pad) / flow;
}

// LINE

namespace {

// An open line's reflection can hold the pad at the rail, where the driver carries no current, or
// drive it past the rail, where the driver table has no current at all. No positive impedance gives
// such a row, and it is kept as NaN.
double row_impedance(const DriverTable& driver, Side side, int code, double pad_v, double current_a)
{
    if (!(current_a > 0) || pad_v <= 0 || pad_v >= driver.vdd()) return std::nan("");
    double flow = driver.current(side, code, false, pad_v);
    double across = side == Side::pullup ? pad_v : driver.vdd() - pad_v;
    return flow > 0 ? across / flow : std::nan("");
}

}

// Each row of line.sp is taken as the impedance that gives that pad level from the driver table at
// the same code, so the driver's own settling at the strobe carries over to the other codes.
Line::Line(const InputFile& file, const DriverTable& driver)
{
    origin_ = file.origin();
    if (file.has_table("impedance")) {
        file.allow_only({"channel", "vdd_v", "temp_c", "source_ohm"}, {"impedance"});
        if (!(file.number("source_ohm") > 0))
            throw ModelError(origin_ + ": source_ohm must be positive");
        rise_.push_back({0, file.table("impedance").scale(), file.column("impedance", "impedance_ohm")});
        fall_ = rise_;
    } else {
        std::vector<std::string> tables;
        for (Side side : {Side::pullup, Side::pulldown})
            for (int code = 0; code < code_count; ++code)
                tables.push_back(std::string(side_name(side)) + "_c" + std::to_string(code));
        file.allow_only({"channel", "vdd_v", "temp_c"}, tables);
        for (Side side : {Side::pullup, Side::pulldown}) {
            std::vector<Table>& found = side == Side::pullup ? rise_ : fall_;
            for (int code = 0; code < code_count; ++code) {
                std::string name = std::string(side_name(side)) + "_c" + std::to_string(code);
                if (!file.has_table(name)) continue;
                std::vector<double> pad = file.column(name, "pad_v");
                std::vector<double> current = file.column(name, "current_a");
                Table table{driver.impedance(side, code, false), file.table(name).scale(), {}};
                for (std::size_t row = 0; row < pad.size(); ++row)
                    table.impedance_ohm.push_back(row_impedance(driver, side, code, pad[row], current[row]));
                if (std::none_of(table.impedance_ohm.begin(), table.impedance_ohm.end(),
                                 [](double ohm) { return ohm > 0; }))
                    throw ModelError(origin_ + ": table " + name + " has no row with a positive current_a below "
                                     "the rail, current_a is the current out of the driver");
                found.push_back(table);
            }
            if (found.size() < 2)
                throw ModelError(origin_ + ": a line file needs tables " + side_name(side) + "_cC at two codes or "
                                 "more (or the older table impedance)");
            std::sort(found.begin(), found.end(),
                      [](const Table& one, const Table& other) { return one.driver_ohm < other.driver_ohm; });
        }
    }
    file_corner(file);
    channel_ = file.word("channel");
    for (const Table& table : rise_) check(table, "pullup");
    for (const Table& table : fall_) check(table, "pulldown");
}

Line::Line(std::string channel, std::vector<double> delay_s, std::vector<double> impedance_ohm)
    : channel_(std::move(channel)), origin_("line " + channel_)
{
    rise_.push_back({0, std::move(delay_s), std::move(impedance_ohm)});
    fall_ = rise_;
    check(rise_.front(), "pullup");
}

void Line::check(const Table& table, const std::string& where) const
{
    std::string prefix = origin_ + ": " + where;
    if (table.delay_s.size() < 2 || table.delay_s.size() != table.impedance_ohm.size())
        throw ModelError(prefix + ": a line needs two or more delays, each with an impedance");
    for (std::size_t index = 0; index < table.delay_s.size(); ++index) {
        if (index > 0 && !(table.delay_s[index] > table.delay_s[index - 1]))
            throw ModelError(prefix + ": delays must increase");
        if (std::isnan(table.impedance_ohm[index])) continue;
        if (!(table.impedance_ohm[index] > 0))
            throw ModelError(prefix + ": impedance " + format_number(table.impedance_ohm[index]) + " ohm at "
                             + format_number(table.delay_s[index]) + " s is not positive");
    }
    if (std::none_of(table.impedance_ohm.begin(), table.impedance_ohm.end(), [](double ohm) { return ohm > 0; }))
        throw ModelError(prefix + ": no row has an impedance");
}

// Linear in the driver's impedance between the two nearest tables, and along the end pair outside
// them. Between codes 3 and 12 at tt this was within 0.03 ohm of runs at codes 5 and 8.
double Line::impedance(Side side, double driver_ohm, double delay_s) const
{
    const std::vector<Table>& tables = side == Side::pullup ? rise_ : fall_;
    auto at = [&](const Table& table) {
        try {
            return interpolate(table.delay_s, table.impedance_ohm, delay_s);
        } catch (const MeasureError& error) {
            throw ModelError(origin_ + ": no " + side_name(side) + " impedance at the strobe, " + error.what());
        }
    };
    if (tables.size() == 1) return at(tables.front());
    std::size_t upper = 1;
    while (upper + 1 < tables.size() && driver_ohm > tables[upper].driver_ohm) ++upper;
    const Table& low = tables[upper - 1];
    const Table& high = tables[upper];
    double fraction = (driver_ohm - low.driver_ohm) / (high.driver_ohm - low.driver_ohm);
    double ohm = at(low) + fraction * (at(high) - at(low));
    return ohm > 0 ? ohm : std::nan("");
}

double Line::impedance(double delay_s) const
{
    double ohm = impedance(Side::pullup, 50, delay_s);
    for (int step = 0; step < 20; ++step) ohm = impedance(Side::pullup, ohm, delay_s);
    return ohm;
}

Line Line::scaled(double factor) const
{
    Line copy = *this;
    for (std::vector<Table>* tables : {&copy.rise_, &copy.fall_})
        for (Table& table : *tables) {
            for (double& value : table.impedance_ohm) value *= factor;
            copy.check(table, tables == &copy.rise_ ? "pullup" : "pulldown");
        }
    return copy;
}

// COMPARATOR

ComparatorInput::ComparatorInput(const InputFile& file)
{
    file.allow_only({"vdd_v", "temp_c", "vref_half_v", "strobe_rise_s", "strobe_fall_s", "early_advance_s",
                     "sample_before_fall_s"},
                    {"offset"});
    Corner corner = file_corner(file);
    vref_half_v = file.number("vref_half_v");
    strobe_rise_s = file.number("strobe_rise_s");
    strobe_fall_s = file.number("strobe_fall_s");
    early_advance_s = file.number("early_advance_s");
    sample_before_fall_s = file.number("sample_before_fall_s");
    if (std::fabs(vref_half_v - corner.vdd / 2) > 0.05 * corner.vdd)
        throw ModelError(file.origin() + ": vref_half_v " + format_number(vref_half_v) + " V is far from vdd/2");
    if (!(strobe_rise_s > 0) || !(strobe_fall_s > 0) || !(early_advance_s > 0)
        || early_advance_s >= std::min(strobe_rise_s, strobe_fall_s))
        throw ModelError(file.origin() + ": strobe delays and the early advance must be positive, "
                         "and the early tap must come after the edge");
    // The preamp lags its input, so the pad is sampled before the strobe, but after the edge.
    if (sample_before_fall_s < 0 || sample_before_fall_s + early_advance_s >= strobe_fall_s)
        throw ModelError(file.origin() + ": the sampling instant before the strobe must not be negative, and "
                         "the early sample must come after the edge");

    // An older file holds one input offset a line (offset_v), which reverses with the swap.
    const WaveTable& table = file.table("offset");
    std::vector<double> lines = table.scale();
    if (lines.size() != lane_width)
        throw ModelError(file.origin() + ": table offset needs one row for each of the 8 DQ lines");
    std::vector<std::string> names;
    for (const Column& column : table.columns()) names.push_back(column.name);
    const std::vector<std::string> by_order = {"rise_order0_v", "rise_order1_v", "fall_order0_v", "fall_order1_v"};
    bool older = names == std::vector<std::string>{"offset_v"};
    if (!older && names != by_order)
        throw ModelError(file.origin() + ": table offset needs the columns rise_order0_v rise_order1_v fall_order0_v "
                         "fall_order1_v (or the older offset_v alone)");
    std::vector<std::vector<double>> columns;
    for (const std::string& name : names) columns.push_back(file.column("offset", name));
    for (int line = 0; line < lane_width; ++line) {
        std::size_t row = static_cast<std::size_t>(line);
        if (lines[row] != line)
            throw ModelError(file.origin() + ": table offset rows must be DQ 0 to 7 in order");
        for (const std::vector<double>& column : columns)
            if (!(std::fabs(column[row]) < 0.1))
                throw ModelError(file.origin() + ": a comparator offset of " + format_number(column[row])
                                 + " V on DQ " + std::to_string(line) + " is not below 100 mV");
        if (older) {
            offset[row] = ComparatorOffset::reversing(columns[0][row]);
        } else {
            offset[row].rise_v = {columns[0][row], columns[1][row]};
            offset[row].fall_v = {columns[2][row], columns[3][row]};
        }
    }
}

ComparatorOffset ComparatorOffset::reversing(double input_v)
{
    ComparatorOffset result;
    result.rise_v = {input_v, -input_v};
    result.fall_v = result.rise_v;
    return result;
}

// PLATEAU DECISIONS

PlateauModel::PlateauModel(const DriverTable& driver, const std::vector<Line>& lines,
                           const ComparatorInput& comparator, const Assumptions& assumptions)
    : driver_(driver), comparator_(comparator), assumptions_(assumptions),
      noise_(assumptions.seed, static_cast<std::uint64_t>(Stream::comparator_noise)),
      jitter_(assumptions.seed, static_cast<std::uint64_t>(Stream::strobe_jitter))
{
    if (lines.size() != lane_width)
        throw ModelError("the plateau model needs one line for each of the 8 DQ lines");
    LaneDraws draws = draw_lane(assumptions);
    for (int index = 0; index < lane_width; ++index)
        lines_.push_back(lines[static_cast<std::size_t>(index)].scaled(draws.line_scale[static_cast<std::size_t>(index)]));
}

const Line& PlateauModel::line(int index) const
{
    if (index < 0 || index >= lane_width)
        throw ModelError("DQ line " + std::to_string(index) + " outside 0 to 7");
    return lines_[static_cast<std::size_t>(index)];
}

// The strobe jitters against the launching edge by two clock edges' jitter. On a falling test edge
// the comparator decides on the pad of sample_before_fall before its strobe (the preamp's lag on a
// pad that rises out of its undershoot, less the StrongARM's own aperture), so the line is taken at
// that instant; a rising test edge is taken at the strobe. With swap 0 the comparator's plus input
// is the pad, and cal_decision is 1 when the pad lies above vref_half_v plus that edge's and order's
// offset; with swap 1 when it lies below.
PlateauResult PlateauModel::decide(const PlateauTrial& trial)
{
    const Line& chosen = line(trial.line);
    bool rising = trial.side == Side::pullup;
    PlateauResult result;
    result.strobe_s = (rising ? comparator_.strobe_rise_s : comparator_.strobe_fall_s)
                      - (trial.early ? comparator_.early_advance_s : 0)
                      + std::sqrt(2.0) * assumptions_.clock_jitter_s * jitter_.normal();
    result.sample_s = result.strobe_s - (rising ? 0 : comparator_.sample_before_fall_s);
    result.line_ohm = chosen.impedance(trial.side, driver_.impedance(trial.side, trial.code, trial.half),
                                       result.sample_s);
    result.solved = result.line_ohm > 0;
    if (!result.solved) return result;
    result.plateau_v = driver_.plateau(trial.side, trial.code, trial.half, result.line_ohm);
    double turn = comparator_.vref_half_v
                  + comparator_.offset[static_cast<std::size_t>(trial.line)].at(rising, trial.swap);
    double difference = trial.swap ? turn - result.plateau_v : result.plateau_v - turn;
    result.decision = difference > assumptions_.comparator_noise_v * noise_.normal();
    return result;
}

// A stronger pull-up lifts the plateau above vref_half, a stronger pull-down pulls it below.
bool PlateauModel::stronger(Side side, bool swap, bool decision)
{
    bool above = decision != swap;
    return side == Side::pullup ? above : !above;
}

CalibrationSet CalibrationSet::load(const std::string& folder, const std::string& channel)
{
    InputFile driver = InputFile::read(folder + "/driver.txt", "driver");
    InputFile line = InputFile::read(folder + "/line_" + channel + ".txt", "line");
    InputFile comparator = InputFile::read(folder + "/comparator.txt", "comparator");
    Corner corner = file_corner(driver);
    check_same_corner(corner, line, driver.origin());
    check_same_corner(corner, comparator, driver.origin());
    DriverTable driver_table(driver);
    CalibrationSet set{driver_table, Line(line, driver_table), ComparatorInput(comparator)};
    if (set.line.channel() != channel)
        throw ModelError(line.origin() + ": channel " + set.line.channel() + ", " + channel + " was asked for");
    return set;
}

// REFERENCE SEARCH

SearchResult reference_search(PlateauModel& model, int line, Side side)
{
    SearchResult result;
    auto reads_stronger = [&](int code, bool swap, bool early, bool half = false) {
        ++result.comparisons;
        PlateauTrial trial{line, side, code, half, swap, early};
        PlateauResult decided = model.decide(trial);
        if (!decided.solved) result.unsolved = true;
        return PlateauModel::stronger(side, swap, decided.decision);
    };
    auto failed = [&] {
        result.units = 2 * 8;
        return result;
    };

    // bracket in both orders, then four steps in each
    for (bool swap : {false, true}) {
        bool low = reads_stronger(0, swap, false);
        if (result.unsolved) return failed();
        bool high = reads_stronger(code_count - 1, swap, false);
        if (result.unsolved) return failed();
        if (low || !high) {
            result.bracket_failed = true;
            return failed();
        }
    }
    for (bool swap : {false, true}) {
        int code = 0;
        for (int bit = 3; bit >= 0; --bit) {
            int trial = code | (1 << bit);
            if (!reads_stronger(trial, swap, false)) code = trial;
            if (result.unsolved) return failed();
        }
        result.found[swap ? 1 : 0] = code;
    }
    result.units = result.found[0] + result.found[1] + 1;

    // plateau check on the early strobe as the logic runs it, ending at the first failure: c - 2
    // must read weaker (a healthy line still falls back from the package's reflection there) and
    // c + 2 stronger, taken as code 15 from c = 14; c - 2 below code 0 is skipped
    for (bool swap : {false, true}) {
        int found = result.found[swap ? 1 : 0];
        for (int trial : {found - 2, std::min(found + 2, code_count - 1)}) {
            if (trial == found) continue;
            if (trial < 0 || trial >= code_count) continue;
            bool stronger = reads_stronger(trial, swap, true);
            if (result.unsolved) return failed();
            if (stronger != (trial > found)) {
                result.no_plateau = true;
                return failed();
            }
        }
    }

    // half-code check: c with the half segment on the normal strobe places the threshold within
    // its code, and the setting half a code to a code above it (c + 1, with the half segment when
    // c with it read weaker) must still read stronger on the early strobe; off the range it is
    // skipped
    for (bool swap : {false, true}) {
        int found = result.found[swap ? 1 : 0];
        bool half_weaker = !reads_stronger(found, swap, false, true);
        if (result.unsolved) return failed();
        int trial = found + 1;
        if (trial >= code_count || (half_weaker && trial == code_count - 1)) continue;
        bool stronger = reads_stronger(trial, swap, true, half_weaker);
        if (result.unsolved) return failed();
        if (!stronger) {
            result.no_plateau = true;
            return failed();
        }
    }
    return result;
}
