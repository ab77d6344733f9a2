#include "eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace cliveq {

std::vector<double> fold_offsets(double ui, int points)
{
    if (!(ui > 0) || points < 3 || points % 2 == 0)
        throw MeasureError("a fold needs a positive UI and an odd number of points");
    std::vector<double> offsets(points);
    for (int i = 0; i < points; ++i)
        offsets[i] = ui * (2.0 * i / (points - 1) - 1.0);
    offsets[points / 2] = 0.0;
    return offsets;
}

namespace {

void check_fold(const Fold& fold)
{
    const std::size_t points = fold.offsets.size();
    if (points < 3 || points % 2 == 0 || fold.offsets[points / 2] != 0.0)
        throw MeasureError("the fold is not centred on its sampling instant");
    if (fold.segments.empty() || fold.segments.size() != fold.bits.size())
        throw MeasureError("the fold needs one bit for every segment");
    bool one = false, zero = false;
    for (std::size_t n = 0; n < fold.segments.size(); ++n) {
        if (fold.segments[n].size() != points)
            throw MeasureError("a folded segment has the wrong length");
        for (double v : fold.segments[n])
            if (!std::isfinite(v))
                throw MeasureError("a folded segment holds a value that is not finite");
        if (fold.bits[n] != 0 && fold.bits[n] != 1)
            throw MeasureError("a folded bit is neither 0 nor 1");
        (fold.bits[n] ? one : zero) = true;
    }
    if (!one || !zero)
        throw MeasureError("the fold needs both ones and zeros");
}

void check_eye(const Eye& eye)
{
    const std::size_t points = eye.offsets.size();
    if (points < 3 || points % 2 == 0 || eye.opening.size() != points || eye.offsets[points / 2] != 0.0)
        throw MeasureError("an eye is not a fold centred on its sampling instant");
    for (double v : eye.opening)
        if (!std::isfinite(v))
            throw MeasureError("an eye holds a value that is not finite");
}

double crossing(const std::vector<double>& x, const std::vector<double>& y, std::size_t inside, std::size_t outside)
{
    return x[inside] + (x[outside] - x[inside]) * y[inside] / (y[inside] - y[outside]);
}

// ends of the run of positive y that contains the centre
std::pair<double, double> span(const std::vector<double>& x, const std::vector<double>& y)
{
    const std::size_t centre = y.size() / 2;
    std::size_t left = centre, right = centre;
    while (left > 0 && y[left - 1] > 0)
        --left;
    while (right + 1 < y.size() && y[right + 1] > 0)
        ++right;
    const double start = left == 0 ? x.front() : crossing(x, y, left, left - 1);
    const double stop = right + 1 == y.size() ? x.back() : crossing(x, y, right, right + 1);
    return {start, stop};
}

double q_function(double x)
{
    return 0.5 * std::erfc(x / std::sqrt(2.0));
}

}

Eye open_eye(const Fold& fold)
{
    check_fold(fold);
    const std::size_t points = fold.offsets.size();
    std::vector<double> low_one(points, std::numeric_limits<double>::infinity());
    std::vector<double> high_zero(points, -std::numeric_limits<double>::infinity());
    for (std::size_t n = 0; n < fold.segments.size(); ++n)
        for (std::size_t i = 0; i < points; ++i) {
            if (fold.bits[n])
                low_one[i] = std::min(low_one[i], fold.segments[n][i]);
            else
                high_zero[i] = std::max(high_zero[i], fold.segments[n][i]);
        }
    Eye eye{fold.offsets, std::vector<double>(points)};
    for (std::size_t i = 0; i < points; ++i)
        eye.opening[i] = low_one[i] - high_zero[i];
    return eye;
}

double eye_height_v(const std::vector<Eye>& eyes)
{
    if (eyes.empty())
        throw MeasureError("no eye to measure");
    double worst = std::numeric_limits<double>::infinity();
    for (const auto& eye : eyes) {
        check_eye(eye);
        worst = std::min(worst, eye.opening[eye.opening.size() / 2]);
    }
    return worst;
}

double eye_width_ui(const std::vector<Eye>& eyes, double ui)
{
    if (eyes.empty())
        throw MeasureError("no eye to measure");
    double worst = std::numeric_limits<double>::infinity();
    for (const auto& eye : eyes) {
        check_eye(eye);
        if (eye.opening[eye.opening.size() / 2] <= 0) {
            worst = 0;
            continue;
        }
        auto [start, stop] = span(eye.offsets, eye.opening);
        worst = std::min(worst, (stop - start) / ui);
    }
    return worst;
}

Bathtub bathtub(const Fold& fold, double threshold_v, double noise_rms_v, double jitter_rms_s, double ui, double target)
{
    check_fold(fold);
    if (!(noise_rms_v >= 0) || !(jitter_rms_s >= 0) || !(ui > 0) || !(target > 0 && target < 0.5))
        throw MeasureError("the bathtub needs non-negative sigmas, a positive UI and a target rate below 0.5");
    const std::size_t points = fold.offsets.size();

    // rate at each offset without jitter, averaged over the folded bits
    std::vector<double> rate(points, 0.0);
    for (std::size_t n = 0; n < fold.segments.size(); ++n) {
        const double sign = fold.bits[n] ? 1.0 : -1.0;
        for (std::size_t i = 0; i < points; ++i) {
            const double margin = sign * (fold.segments[n][i] - threshold_v);
            rate[i] += noise_rms_v > 0 ? q_function(margin / noise_rms_v) : (margin > 0 ? 0.0 : margin < 0 ? 1.0 : 0.5);
        }
    }
    for (double& r : rate)
        r /= static_cast<double>(fold.segments.size());

    // jitter moves the instant, so the rate is averaged over a Gaussian in time
    Bathtub tub{fold.offsets, rate, 0.0};
    const double step = fold.offsets[1] - fold.offsets[0];
    if (jitter_rms_s > 0) {
        const int reach = static_cast<int>(std::ceil(8 * jitter_rms_s / step));
        if (jitter_rms_s < step)
            throw MeasureError("the fold is too coarse for the jitter sigma");
        std::vector<double> weight(2 * reach + 1);
        double total = 0;
        for (int k = -reach; k <= reach; ++k)
            total += weight[k + reach] = std::exp(-0.5 * std::pow(k * step / jitter_rms_s, 2));
        for (int i = 0; i < static_cast<int>(points); ++i) {
            double sum = 0;
            for (int k = -reach; k <= reach; ++k) {
                const int j = std::clamp(i + k, 0, static_cast<int>(points) - 1);
                sum += weight[k + reach] * rate[j];
            }
            tub.error_rate[i] = sum / total;
        }
    }

    // width of the run below the target around the instant, crossings taken on the log of the rate
    std::vector<double> distance(points);
    for (std::size_t i = 0; i < points; ++i)
        distance[i] = std::log10(target) - std::log10(std::max(tub.error_rate[i], 1e-300));
    if (distance[points / 2] <= 0)
        return tub;
    auto [start, stop] = span(tub.offsets, distance);
    tub.width_ui = (stop - start) / ui;
    return tub;
}

double timing_margin_ui(const std::vector<Bathtub>& tubs)
{
    if (tubs.empty())
        throw MeasureError("no bathtub to measure");
    double worst = std::numeric_limits<double>::infinity();
    for (const auto& tub : tubs)
        worst = std::min(worst, tub.width_ui);
    return worst;
}

int nearest_tap(const std::array<double, tap_codes>& swing, double post_cursor)
{
    int best = 0;
    for (int code = 1; code < tap_codes; ++code)
        if (std::fabs(swing[code] - post_cursor) < std::fabs(swing[best] - post_cursor))
            best = code;
    return best;
}

std::array<Fold, 2> fold_link(const Params& params, const Pattern& pattern, int dq, const Timing& timing, int points,
                              long edges)
{
    return fold_link(Summer(params, pattern), params, pattern, dq, timing, points, edges);
}

std::array<Fold, 2> fold_link(const Summer& summer, const Params& params, const Pattern& pattern, int dq,
                              const Timing& timing, int points, long edges)
{
    const double ui = params.ui_s;
    const double tap_half = params.tap_swing_v[timing.tap_code] / 2;
    auto clock = [&](long m, int side) {
        return 2.0 * static_cast<double>(m) * ui + timing.clk_e_base_s + (side ? params.clk_o_offset_s : 0.0);
    };

    // the loop without noise, each decision switching the opposite summer's tap as its slicer resolves
    constexpr long first = 64, lead = 8;
    std::array<TapTrack, 2> tracks{TapTrack(params.tap_settle_tau_s), TapTrack(params.tap_settle_tau_s)};
    for (long m = first - lead; m <= first + edges + 1; ++m)
        for (int side = 0; side < 2; ++side) {
            const double t_clk = clock(m, side);
            const double t_sample = t_clk + params.slicer_sample_offset_s;
            const double v = summer.value(dq, t_sample) + tap_half * tracks[side].state(t_sample) - params.slicer_offset_v;
            const double resolve = std::max(
                0.0, params.slicer_resolve_s + params.slicer_tau_s * std::log(0.02 / std::max(std::fabs(v), 1e-30)));
            tracks[1 - side].decide(v > 0, t_clk + resolve + params.latch_delay_s);
        }

    std::array<Fold, 2> folds;
    for (int side = 0; side < 2; ++side) {
        Fold& fold = folds[side];
        fold.offsets = fold_offsets(ui, points);
        for (long m = first; m < first + edges; ++m) {
            const double t_sample = clock(m, side) + params.slicer_sample_offset_s;
            std::vector<double> segment(points);
            for (int i = 0; i < points; ++i) {
                const double t = t_sample + fold.offsets[i];
                segment[i] = summer.value(dq, t) + tap_half * tracks[side].state(t);
            }
            const long label = summer.cursor_bit(t_sample);
            fold.segments.push_back(std::move(segment));
            fold.labels.push_back(label);
            fold.bits.push_back(pattern.bit(dq, label));
        }
    }
    return folds;
}

std::array<Fold, 2> fold_bits(const Summer& summer, const Params& params, const Pattern& pattern, int dq,
                              const Timing& timing, int points, long first_bit, long last_bit)
{
    constexpr long repeat = 2 * prbs_period;
    if (first_bit < 0 || last_bit <= first_bit || last_bit - first_bit > repeat)
        throw MeasureError("the lane's bits must be a range of 1 to " + std::to_string(repeat) + " bits from bit 0");

    // one period of edges labels every bit of the repeat once on each phase
    std::array<Fold, 2> folds = fold_link(summer, params, pattern, dq, timing, points, prbs_period);
    for (Fold& fold : folds) {
        Fold kept{fold.offsets, {}, {}, {}};
        for (std::size_t n = 0; n < fold.segments.size(); ++n) {
            const long after = ((fold.labels[n] - first_bit) % repeat + repeat) % repeat;
            if (after >= last_bit - first_bit)
                continue;
            kept.segments.push_back(std::move(fold.segments[n]));
            kept.bits.push_back(fold.bits[n]);
            kept.labels.push_back(first_bit + after);
        }
        fold = std::move(kept);
    }
    return folds;
}

}
