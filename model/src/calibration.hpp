#pragma once

#include "assumptions.hpp"
#include "inputs.hpp"
#include "random.hpp"

#include <array>
#include <string>
#include <vector>

enum class Side { pullup, pulldown };
const char* side_name(Side side);

constexpr int code_count = 16;        // binary legs of one side
constexpr double target_delay_s = 250e-12;  // matching target, after the test edge

// Pad current of one side against pad voltage, per code and half bit (op sweeps)
class DriverTable {
public:
    explicit DriverTable(const InputFile& file);

    const Corner& corner() const { return corner_; }
    double vdd() const { return corner_.vdd; }

    // Current sourced by the pull-up or sunk by the pull-down, in amperes
    double current(Side side, int code, bool half, double pad_v) const;

    // Pad voltage when the side switches on into a line of line_ohm held at the other rail
    double plateau(Side side, int code, bool half, double line_ohm) const;

    // Resistance at vdd/2: (vdd - V) / I for the pull-up, V / I for the pull-down
    double impedance(Side side, int code, bool half) const;

private:
    struct Curve {
        std::vector<double> pad_v;
        std::vector<double> current_a;
    };
    const Curve& curve(Side side, int code, bool half) const;

    Corner corner_;
    std::array<Curve, 2 * 2 * code_count> curves_;
};

// Impedance that a line shows to a test edge, against the delay after the edge. A file from
// line.sp holds the pad behind the driver at two or more codes for each side, and the impedance at
// another code is interpolated in the driver's impedance at vdd/2. An older file holds one table from
// an ideal step, which stands for every code and both sides. A line that no positive impedance
// describes at some instant (an open line whose reflection drives the pad to or past the rail, or an
// interpolation that leaves the positive range) gives NaN there, and a trial on it is unsolved.
class Line {
public:
    Line(const InputFile& file, const DriverTable& driver);
    Line(std::string channel, std::vector<double> delay_s, std::vector<double> impedance_ohm);

    const std::string& channel() const { return channel_; }
    double impedance(Side side, double driver_ohm, double delay_s) const;  // NaN where unsolved
    double impedance(double delay_s) const;  // pull-up whose own impedance equals the line's
    Line scaled(double factor) const;

private:
    struct Table {
        double driver_ohm = 0;
        std::vector<double> delay_s;
        std::vector<double> impedance_ohm;
    };
    void check(const Table& table, const std::string& where) const;

    std::string channel_;
    std::string origin_;
    std::vector<Table> rise_;  // by rising driver_ohm
    std::vector<Table> fall_;
};

// Pad level at which the decision turns, less vref_half_v, for each test edge and input order. An
// offset of the comparator's inputs reverses with the swap; vref_half's error and a lag that
// follows the pad's side do not.
struct ComparatorOffset {
    std::array<double, 2> rise_v{};  // by cal_swap
    std::array<double, 2> fall_v{};

    static ComparatorOffset reversing(double input_v);  // plus input above minus by input_v
    double at(bool rising, bool swap) const { return (rising ? rise_v : fall_v)[swap ? 1 : 0]; }
};

struct ComparatorInput {
    ComparatorInput() = default;
    explicit ComparatorInput(const InputFile& file);

    double vref_half_v = 0;
    double strobe_rise_s = 0;    // pad edge to strobe, rising test edge
    double strobe_fall_s = 0;
    double early_advance_s = 0;  // early tap before the strobe
    double sample_before_fall_s = 0;  // on a falling test edge, the comparator decides on the pad this long before its strobe
    std::array<ComparatorOffset, lane_width> offset{};
};

struct PlateauTrial {
    int line = 0;
    Side side = Side::pullup;
    int code = 0;
    bool half = false;
    bool swap = false;
    bool early = false;
};

struct PlateauResult {
    bool decision = false;  // cal_decision
    double plateau_v = 0;
    double line_ohm = 0;
    double strobe_s = 0;    // after the pad edge
    double sample_s = 0;    // the pad the comparator decides on, after the pad edge
    bool solved = true;     // false: no positive line impedance at the sample, and no decision
};

// Comparator decisions on the plateau of each DQ line
class PlateauModel {
public:
    // One line per DQ, before the lane-to-lane spread of the assumptions
    PlateauModel(const DriverTable& driver, const std::vector<Line>& lines, const ComparatorInput& comparator,
                 const Assumptions& assumptions);

    PlateauResult decide(const PlateauTrial& trial);

    // The trial code reads stronger than the line
    static bool stronger(Side side, bool swap, bool decision);

    const DriverTable& driver() const { return driver_; }
    const Line& line(int index) const;
    const ComparatorInput& comparator() const { return comparator_; }

private:
    DriverTable driver_;
    std::vector<Line> lines_;
    ComparatorInput comparator_;
    Assumptions assumptions_;
    Random noise_;
    Random jitter_;
};

// One corner's calibration inputs, all from the same supply and temperature
struct CalibrationSet {
    static CalibrationSet load(const std::string& folder, const std::string& channel);

    DriverTable driver;
    Line line;
    ComparatorInput comparator;
};

// The search of one side in both input orders, with the plateau check
struct SearchResult {
    bool bracket_failed = false;
    bool no_plateau = false;
    bool unsolved = false;       // a trial the model could not decide, which ends the search
    std::array<int, 2> found{};  // largest code reading weaker, per input order
    int units = 0;               // half-LSB units, legs units / 2 and half segment units % 2
    int comparisons = 0;
};

SearchResult reference_search(PlateauModel& model, int line, Side side);
