#include "response.hpp"

#include "inputs.hpp"
#include "numbers.hpp"
#include "wave.hpp"

#include <algorithm>
#include <cmath>

// STEP RESPONSE

StepResponse::StepResponse(const std::vector<double>& time, const std::vector<double>& value, double event_s,
                           double length_s, double grid_s, const std::string& what)
    : grid_s_(grid_s)
{
    if (!(grid_s > 0) || !(length_s > 10 * grid_s))
        throw ModelError(what + ": response window of " + format_number(length_s) + " s is too short");
    if (time.size() < 2 || event_s < time.front() || event_s + length_s > time.back() * (1 + 1e-9))
        throw ModelError(what + ": the event at " + format_number(event_s) + " s and its window of "
                         + format_number(length_s) + " s do not lie inside the waveform");
    try {
        level_before_ = interpolate(time, value, event_s);
        long points = static_cast<long>(std::floor(length_s / grid_s + 1e-9));
        values_.clear();
        for (long index = 0; index <= points; ++index) {
            double instant = std::min(event_s + static_cast<double>(index) * grid_s, time.back());
            values_.push_back(interpolate(time, value, instant) - level_before_);
        }
    } catch (const MeasureError& error) {
        throw ModelError(what + ": " + error.what());
    }

    // The last tenth of the window must be flat, or the window cuts off a tail that later bits would see.
    double change = std::fabs(final_change());
    if (change < 1e-3)
        throw ModelError(what + ": the pin does not move after the event at " + format_number(event_s) + " s");
    std::size_t tail = values_.size() - values_.size() / 10;
    for (std::size_t index = tail; index < values_.size(); ++index)
        if (std::fabs(values_[index] - final_change()) > 0.01 * change)
            throw ModelError(what + ": the response to the event at " + format_number(event_s)
                             + " s has not settled within its window of " + format_number(length_s) + " s");
}

double StepResponse::at(double since_s) const
{
    if (since_s <= 0) return 0;
    double position = since_s / grid_s_;
    std::size_t lower = static_cast<std::size_t>(position);
    if (lower + 1 >= values_.size()) return values_.back();
    double fraction = position - static_cast<double>(lower);
    return values_[lower] + fraction * (values_[lower + 1] - values_[lower]);
}

double StepResponse::crossing(double fraction) const
{
    double level = fraction * final_change();
    for (std::size_t index = 1; index < values_.size(); ++index) {
        double before = values_[index - 1] - level;
        double after = values_[index] - level;
        if ((before < 0) != (after < 0) || after == 0)
            return grid_s_ * (static_cast<double>(index - 1) + before / (before - after));
    }
    throw ModelError("step response never reaches " + format_number(fraction * 100) + "% of its change");
}

void StepResponse::settle_to(double final_change)
{
    std::size_t tail = values_.size() - values_.size() / 10;
    double shift = final_change - values_.back();
    double span = static_cast<double>(values_.size() - 1 - tail);
    for (std::size_t index = tail; index < values_.size(); ++index)
        values_[index] += shift * (span > 0 ? static_cast<double>(index - tail) / span : 1.0);
}

void balance(StepResponse& up, StepResponse& down)
{
    double swing = (up.final_change() - down.final_change()) / 2;
    if (!(swing > 0))
        throw ModelError("a balanced pair needs a rising and a falling step");
    if (std::fabs(up.final_change() + down.final_change()) > 0.01 * swing)
        throw ModelError("the rising and falling steps end " + format_number(up.final_change() + down.final_change())
                         + " V apart, more than their windows can explain");
    up.settle_to(swing);
    down.settle_to(-swing);
}

// SUPERPOSITION

void Superposition::add(double time_s, const StepResponse& step)
{
    if (!events_.empty() && time_s < events_.back().time)
        throw ModelError("pin events out of order at " + format_number(time_s) + " s");
    if (settled_.empty()) settled_.push_back(0);
    events_.push_back(Event{time_s, &step});
    settled_.push_back(settled_.back() + step.final_change());
    longest_ = std::max(longest_, step.length());
}

double Superposition::at(double time_s) const
{
    auto later = [](double instant, const Event& event) { return instant < event.time; };
    std::size_t end = static_cast<std::size_t>(
        std::upper_bound(events_.begin(), events_.end(), time_s, later) - events_.begin());
    std::size_t moving = static_cast<std::size_t>(
        std::upper_bound(events_.begin(), events_.begin() + static_cast<long>(end), time_s - longest_, later)
        - events_.begin());
    double value = base_ + (settled_.empty() ? 0 : settled_[moving]);
    for (std::size_t index = moving; index < end; ++index)
        value += events_[index].step->at(time_s - events_[index].time);
    return value;
}

bool Superposition::quiet(double from_s, double to_s) const
{
    for (auto event = events_.rbegin(); event != events_.rend(); ++event) {
        if (event->time > to_s) continue;
        return event->time + longest_ < from_s;
    }
    return true;
}

double Superposition::last_event() const
{
    return events_.empty() ? -1e30 : events_.back().time;
}
