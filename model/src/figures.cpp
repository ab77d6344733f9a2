#include "figures.hpp"
#include "summer.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace cliveq {

namespace {

constexpr int eye_points = 257;
constexpr double truth_step_s = 2e-12;

double fractional_code(const Params& params, double delay)
{
    const auto& table = params.strobe_delay_s;
    const double first_step = table[1] - table[0];
    const double last_step = table[strobe_codes - 1] - table[strobe_codes - 2];
    if (delay <= table[0])
        return (delay - table[0]) / first_step;
    for (int code = 0; code + 1 < strobe_codes; ++code)
        if (delay <= table[code + 1])
            return code + (delay - table[code]) / (table[code + 1] - table[code]);
    return strobe_codes - 1 + (delay - table[strobe_codes - 1]) / last_step;
}

}

OnesLevel ones_level(const Params& params)
{
    const Pulse victim(params.pad_victim_v, params.pulse_step_s);
    const Transfer transfer(params.summer_input_v, params.summer_output_v);
    const double ui = params.ui_s;
    constexpr int phases = 64;
    std::vector<double> drive(phases);
    for (int i = 0; i < phases; ++i) {
        double pad = params.pad_zero_v;
        for (double t = ui * i / phases; t <= victim.span(); t += ui)
            pad += victim.at(t);
        drive[i] = transfer(pad - params.vref_v);
    }
    const std::vector<double> output = one_pole_periodic(drive, ui / phases, params.summer_tau_s);
    const auto [low, high] = std::minmax_element(output.begin(), output.end());
    return {*low, *high};
}

PostCursor post_cursor(const Summer& summer, const Params& params, const Pattern& pattern, double clk_e_base_s)
{
    // mean output at the instant for each pair of previous and present bit, over every DQ and both phases
    double sum[2][2] = {}, count[2][2] = {};
    for (int dq = 0; dq < dq_bits; ++dq)
        for (int side = 0; side < 2; ++side)
            for (long m = 0; m < prbs_period; ++m) {
                const double t = 2.0 * static_cast<double>(m) * params.ui_s + clk_e_base_s +
                                 (side ? params.clk_o_offset_s : 0.0) + params.slicer_sample_offset_s;
                const long k = summer.cursor_bit(t);
                const int previous = pattern.bit(dq, k - 1), present = pattern.bit(dq, k);
                sum[previous][present] += summer.value(dq, t);
                count[previous][present] += 1;
            }
    for (int previous = 0; previous < 2; ++previous)
        for (int present = 0; present < 2; ++present)
            if (count[previous][present] == 0)
                throw MeasureError("the post-cursor needs every pair of previous and present bit in the pattern");
    auto mean = [&](int previous, int present) { return sum[previous][present] / count[previous][present]; };
    return {mean(1, 1) - mean(0, 1), mean(1, 0) - mean(0, 0)};
}

LinkFigures link_figures(const Params& params, const Pattern& pattern, const Codes& codes, const Assumed& assumed)
{
    LinkFigures figures;
    const double base = params.strobe_delay_s[codes.strobe] + assumed.skew_s;

    // eyes and bathtubs of every DQ on both phases
    const double ui = params.ui_s;
    int bathtub_points = 1025;
    while (assumed.jitter_rms_s > 0 && 2 * ui / (bathtub_points - 1) > assumed.jitter_rms_s / 2)
        bathtub_points = 2 * bathtub_points - 1;
    figures.eye_height_v = std::numeric_limits<double>::infinity();
    figures.eye_width_ui = std::numeric_limits<double>::infinity();
    figures.timing_margin_ui = std::numeric_limits<double>::infinity();
    const Summer summer(params, pattern);
    for (int dq = 0; dq < dq_bits; ++dq) {
        const Timing timing{base, codes.tap[dq]};
        std::vector<Eye> eyes;
        std::vector<Bathtub> tubs;
        for (const Fold& fold : fold_link(summer, params, pattern, dq, timing, eye_points))
            eyes.push_back(open_eye(fold));
        for (const Fold& fold : fold_link(summer, params, pattern, dq, timing, bathtub_points))
            tubs.push_back(bathtub(fold, params.slicer_offset_v, params.noise_v_rms, assumed.jitter_rms_s, ui,
                                   assumed.target_rate));
        const double height = eye_height_v(eyes);
        if (height < figures.eye_height_v) {
            figures.eye_height_v = height;
            figures.worst_eye_dq = dq;
        }
        figures.eye_width_ui = std::min(figures.eye_width_ui, eye_width_ui(eyes, ui));
        figures.timing_margin_ui = std::min(figures.timing_margin_ui, timing_margin_ui(tubs));
    }

    // one tap code serves both phases and both bit values, so the ideal is taken from the mean
    const PostCursor post = post_cursor(summer, params, pattern, base);
    figures.post_cursor_v = post.mean_v();
    figures.post_cursor_ones_v = post.ones_v;
    figures.post_cursor_zeros_v = post.zeros_v;
    figures.ideal_tap = nearest_tap(params.tap_swing_v, figures.post_cursor_v);
    for (int dq = 0; dq < dq_bits; ++dq) {
        const int error = std::abs(codes.tap[dq] - figures.ideal_tap);
        if (error > figures.tap_error_codes) {
            figures.tap_error_codes = error;
            figures.worst_tap_dq = dq;
        }
    }
    return figures;
}

double lane_eye_height_v(const Params& params, const Pattern& pattern, const Codes& codes, int dq, long first_bit,
                         long last_bit)
{
    const Summer summer(params, pattern);
    const Timing timing{params.strobe_delay_s[codes.strobe], codes.tap[dq]};
    std::vector<Eye> eyes;
    for (const Fold& fold : fold_bits(summer, params, pattern, dq, timing, eye_points, first_bit, last_bit))
        eyes.push_back(open_eye(fold));
    return eye_height_v(eyes);
}

std::vector<MonitorBit> lane_monitor_bits(const Params& params, const Pattern& pattern, const Codes& codes, int dq,
                                          const std::vector<std::pair<long, int>>& requests)
{
    constexpr long repeat = 2 * prbs_period;
    constexpr long first = 64, lead = 8;
    const Summer summer(params, pattern);
    const double ui = params.ui_s;
    const double base = params.strobe_delay_s[codes.strobe];
    const double tap_half = params.tap_swing_v[codes.tap[dq]] / 2;
    auto clock = [&](long m, int side) {
        return 2.0 * static_cast<double>(m) * ui + base + (side ? params.clk_o_offset_s : 0.0);
    };
    auto input = [&](const TapTrack& track, double t_sample) {
        constexpr int points = 5;
        double sum = 0;
        for (int j = 0; j < points; ++j) {
            const double t = t_sample + params.slicer_aperture_s * (static_cast<double>(j) / (points - 1) - 0.5);
            sum += summer.value(dq, t) + tap_half * track.state(t);
        }
        return sum / points;
    };

    // the loop without noise over one period of edges, which holds every even bit of the repeat once
    std::array<TapTrack, 2> tracks{TapTrack(params.tap_settle_tau_s), TapTrack(params.tap_settle_tau_s)};
    std::vector<double> level(repeat, std::numeric_limits<double>::quiet_NaN());
    for (long m = first - lead; m < first + prbs_period; ++m)
        for (int side = 0; side < 2; ++side) {
            const double t_clk = clock(m, side);
            const double t_sample = t_clk + params.slicer_sample_offset_s;
            const double v = input(tracks[side], t_sample);
            if (side == 0 && m >= first)
                level[((summer.cursor_bit(t_sample) % repeat) + repeat) % repeat] = v;
            const double margin = v - params.slicer_offset_v;
            const double resolve = std::max(
                0.0, params.slicer_resolve_s + params.slicer_tau_s * std::log(0.02 / std::max(std::fabs(margin), 1e-30)));
            tracks[1 - side].decide(margin > 0, t_clk + resolve + params.latch_delay_s);
        }

    std::vector<MonitorBit> found;
    for (const auto& [bit, code] : requests) {
        if (bit < 0 || code < -127 || code > 127)
            throw MeasureError("a lane monitor bit needs a bit from 0 and a code from -127 to 127");
        const double v = level[bit % repeat];
        if (!std::isfinite(v))
            throw MeasureError("bit " + std::to_string(bit) + " is not sampled by clk_e in the model");
        const int data = v - params.slicer_offset_v > 0;
        const int index = code < 0 ? 128 | -code : code;
        found.push_back({bit, code, data, v, monitor_threshold(params, index, data)});
    }
    return found;
}

double worst_margin_v(const Summer& summer, const Params& params, const Pattern& pattern,
                      const std::array<int, dq_bits>& taps, double clk_e_base_s)
{
    // the PRBS check passes a stream one bit early or late as well, so the best shift common to all is taken
    std::array<double, 3> worst;
    worst.fill(std::numeric_limits<double>::infinity());
    for (int dq = 0; dq < dq_bits; ++dq)
        for (const Fold& fold : fold_link(summer, params, pattern, dq, {clk_e_base_s, taps[dq]}, 3))
            for (std::size_t n = 0; n < fold.segments.size(); ++n)
                for (int shift = -1; shift <= 1; ++shift) {
                    const int bit = pattern.bit(dq, fold.labels[n] + shift);
                    const double margin = (bit ? 1.0 : -1.0) * (fold.segments[n][1] - params.slicer_offset_v);
                    worst[shift + 1] = std::min(worst[shift + 1], margin);
                }
    return *std::max_element(worst.begin(), worst.end());
}

std::vector<double> window_centres(const Params& params, const Pattern& pattern, const std::array<int, dq_bits>& taps,
                                   double skew_s)
{
    // passes on a fine grid of clk_e times, one UI beyond either end of the code range
    const double ui = params.ui_s;
    const double low = params.strobe_delay_s.front() + skew_s - ui;
    const double high = params.strobe_delay_s.back() + skew_s + ui;
    const Summer summer(params, pattern);
    std::vector<double> times;
    std::vector<bool> pass;
    for (double t = low; t <= high; t += truth_step_s) {
        times.push_back(t);
        pass.push_back(worst_margin_v(summer, params, pattern, taps, t) > 0);
    }

    std::vector<double> centres;
    for (std::size_t i = 0; i < pass.size();) {
        if (!pass[i]) {
            ++i;
            continue;
        }
        std::size_t j = i;
        while (j + 1 < pass.size() && pass[j + 1])
            ++j;
        if (i > 0 && j + 1 < pass.size())
            centres.push_back(fractional_code(params, (times[i] + times[j]) / 2 - skew_s));
        i = j + 1;
    }
    return centres;
}

double skew_centring(const Params& params, const Pattern& pattern, const std::array<int, dq_bits>& taps, int code)
{
    const std::vector<double> centres = window_centres(params, pattern, taps, 0.0);
    if (centres.empty())
        return std::numeric_limits<double>::quiet_NaN();
    // the window sits at a fixed clk_e time, so the skew moves the code that reaches it
    const double c = centres.front();
    const int below = std::clamp(static_cast<int>(std::floor(c)), 0, strobe_codes - 2);
    const auto& table = params.strobe_delay_s;
    const double centre = table[below] + (c - below) * (table[below + 1] - table[below]);
    const double skew = std::remainder(centre - table[code], params.ui_s);
    return skew;
}

}
