#include "assumptions.hpp"

#include "numbers.hpp"
#include "random.hpp"

#include <ostream>

LaneDraws draw_lane(const Assumptions& assumptions)
{
    LaneDraws draws;
    Random skew(assumptions.seed, static_cast<std::uint64_t>(Stream::lane_skew));
    Random spread(assumptions.seed, static_cast<std::uint64_t>(Stream::line_spread));
    for (int line = 0; line < lane_width; ++line) {
        draws.skew_s[line] = skew.uniform(-assumptions.lane_skew_s, assumptions.lane_skew_s);
        draws.line_scale[line] = 1 + spread.uniform(-assumptions.line_spread, assumptions.line_spread);
    }

    // DQ0 is the slice's own line, which the transistor benches hold at the nominal channel. Its
    // draws are still taken, so that the other lines keep theirs.
    draws.skew_s[0] = 0;
    draws.line_scale[0] = 1;
    return draws;
}

void print_assumptions(std::ostream& output, const Assumptions& assumptions)
{
    output << format_figure("assumed_clock_jitter_ps_rms", assumptions.clock_jitter_s * 1e12) << '\n'
           << format_figure("assumed_slicer_noise_mv_rms", assumptions.slicer_noise_v * 1e3) << '\n'
           << format_figure("assumed_comparator_noise_mv_rms", assumptions.comparator_noise_v * 1e3) << '\n'
           << format_figure("assumed_level_noise_mv_rms", assumptions.level_noise_v * 1e3) << '\n'
           << format_figure("assumed_lane_skew_ps", assumptions.lane_skew_s * 1e12) << '\n'
           << format_figure("assumed_line_spread_percent", assumptions.line_spread * 100) << '\n'
           << format_figure("assumed_seed", static_cast<double>(assumptions.seed)) << '\n';
}

void print_draws(std::ostream& output, const LaneDraws& draws)
{
    for (int line = 0; line < lane_width; ++line) {
        std::string dq = "dq" + std::to_string(line);
        output << format_figure("skew_" + dq + "_ps", draws.skew_s[line] * 1e12) << '\n'
               << format_figure("line_scale_" + dq, draws.line_scale[line]) << '\n';
    }
}
