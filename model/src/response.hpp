#pragma once

#include <string>
#include <vector>

// Change of a pin voltage after one event, on a uniform grid from the event
class StepResponse {
public:
    StepResponse() = default;
    StepResponse(const std::vector<double>& time, const std::vector<double>& value, double event_s,
                 double length_s, double grid_s, const std::string& what);

    double at(double since_s) const;  // 0 before the event, the final change after the window
    double final_change() const { return values_.back(); }
    double length() const { return grid_s_ * static_cast<double>(values_.size() - 1); }
    double level_before() const { return level_before_; }
    double crossing(double fraction) const;  // first instant at this fraction of the final change

    // Blends the last tenth of the window into a new final change.
    void settle_to(double final_change);

private:
    double grid_s_ = 1e-12;
    double level_before_ = 0;
    std::vector<double> values_{0.0};
};

// Gives a pair of opposite steps finals of equal size. A window cuts off a little of each
// tail, and an unequal pair would move the level of a long superposed sequence.
void balance(StepResponse& up, StepResponse& down);

// A pin waveform built from step responses of events in time order
class Superposition {
public:
    explicit Superposition(double base = 0) : base_(base) {}

    void add(double time_s, const StepResponse& step);
    double at(double time_s) const;
    bool quiet(double from_s, double to_s) const;  // no event is moving the pin in the window
    double last_event() const;
    std::size_t events() const { return events_.size(); }

private:
    struct Event {
        double time;
        const StepResponse* step;
    };
    double base_;
    double longest_ = 0;
    std::vector<Event> events_;
    std::vector<double> settled_;  // sum of the final changes of the first n events
};
