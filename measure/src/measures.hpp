#pragma once

#include "sequence.hpp"
#include "wave.hpp"

#include <string>
#include <vector>

double loss_db(const WaveTable& table, const std::string& source, const std::string& output, double frequency);

struct ImpedanceResult {
    double edge_time = 0;
    double step = 0;
    std::vector<double> ohms;  // one per delay
};

ImpedanceResult step_impedance(const WaveTable& table, const std::string& source, const std::string& node,
                               double resistance, const std::vector<double>& delays);

// Slicing against a fixed threshold, or against another vector when reference is set
struct Slicer {
    std::string signal;
    std::string reference;
    double threshold = 0;
};

std::vector<double> clock_sample_times(const WaveTable& table, const std::string& clock, double threshold,
                                       Direction edges, double delay, double from);
std::vector<double> uniform_sample_times(const WaveTable& table, double first_sample, double ui, double from);
std::vector<int> slice(const WaveTable& table, const Slicer& slicer, const std::vector<double>& times);

struct EyeResult {
    double height = 0;     // volts
    double width_ui = 0;
    double centre_ui = 0;  // from the start of the bit
    Alignment alignment;
};

EyeResult measure_eye(const WaveTable& table, const std::string& signal, double threshold, double ui,
                      double bit_start, long count, const std::vector<int>& expected, double step);

double supply_energy(const WaveTable& table, const std::string& voltage, const std::string& current,
                     double from, double to);

// READ TIMING

// Crossings of data through a reference vector between from and to. A crossing counts once the
// difference has passed the hysteresis on the other side, and is timed where it passed zero.
std::vector<double> reference_crossings(const WaveTable& table, const std::string& data, const std::string& reference,
                                        double hysteresis, double from, double to);

struct SlicerTiming {
    double setup = 0;        // smallest time from a data crossing to a later sampling instant
    double hold = 0;         // smallest time from a sampling instant to the next data crossing
    double offset = 0;       // sampling instant after the eye centre, (setup - hold) / 2
    long samples = 0;        // sampling instants between the first and last data crossing
    long clocks = 0;         // rising clock crossings in the whole file
};

// Sampling instants are the clock's rising crossings plus the aperture. The data must cross
// exactly edges times inside the window, and exactly samples instants must fall between its
// first and last crossing.
SlicerTiming slicer_timing(const WaveTable& table, const std::string& data, const std::string& reference,
                           const std::string& clock, double clock_threshold, double aperture, double hysteresis,
                           double from, double to, long edges, long samples);
