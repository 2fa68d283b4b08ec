#include "random.hpp"

#include <cmath>

namespace {

std::uint64_t split_mix(std::uint64_t& value)
{
    value += 0x9E3779B97F4A7C15ull;
    std::uint64_t mixed = value;
    mixed = (mixed ^ (mixed >> 30)) * 0xBF58476D1CE4E5B9ull;
    mixed = (mixed ^ (mixed >> 27)) * 0x94D049BB133111EBull;
    return mixed ^ (mixed >> 31);
}

std::uint64_t rotate(std::uint64_t value, int count)
{
    return (value << count) | (value >> (64 - count));
}

}

// xoshiro256** seeded through splitmix64
Random::Random(std::uint64_t seed, std::uint64_t stream)
{
    std::uint64_t mix = seed ^ (stream * 0xD1B54A32D192ED03ull);
    for (std::uint64_t& word : state_) word = split_mix(mix);
}

std::uint64_t Random::next()
{
    std::uint64_t result = rotate(state_[1] * 5, 7) * 9;
    std::uint64_t shifted = state_[1] << 17;
    state_[2] ^= state_[0];
    state_[3] ^= state_[1];
    state_[1] ^= state_[2];
    state_[0] ^= state_[3];
    state_[2] ^= shifted;
    state_[3] = rotate(state_[3], 45);
    return result;
}

double Random::uniform()
{
    return static_cast<double>(next() >> 11) * 0x1.0p-53;
}

double Random::uniform(double low, double high)
{
    return low + (high - low) * uniform();
}

// Marsaglia's polar method, keeping the second value for the next call
double Random::normal()
{
    if (spare_ready_) {
        spare_ready_ = false;
        return spare_;
    }
    double x = 0;
    double y = 0;
    double radius = 0;
    do {
        x = 2 * uniform() - 1;
        y = 2 * uniform() - 1;
        radius = x * x + y * y;
    } while (radius >= 1 || radius == 0);
    double scale = std::sqrt(-2 * std::log(radius) / radius);
    spare_ = y * scale;
    spare_ready_ = true;
    return x * scale;
}
