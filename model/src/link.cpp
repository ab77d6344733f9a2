#include "link.hpp"
#include "summer.hpp"

#include <algorithm>
#include <cmath>

namespace cliveq {

const std::array<std::uint8_t, prbs_period>& prbs7()
{
    static const auto period = [] {
        std::array<std::uint8_t, prbs_period> bits{};
        unsigned state = 0x7f;
        for (auto& bit : bits) {
            bit = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | bit) & 0x7f;
        }
        return bits;
    }();
    return period;
}

Pattern::Pattern()
{
    // far apart in the period, so that neighbours are uncorrelated over a word
    for (int s = 0; s < streams; ++s)
        offsets[s] = (47 * s) % prbs_period;
}

int Pattern::bit(int stream, long k) const
{
    if (stuck)
        return stuck_level;
    long index = (k + offsets[stream]) % prbs_period;
    return prbs7()[index < 0 ? index + prbs_period : index];
}

Pulse::Pulse(std::vector<double> samples, double step) : samples_(std::move(samples)), step_(step) {}

double Pulse::at(double t) const
{
    if (t < 0)
        return 0.0;
    double position = t / step_;
    auto index = static_cast<std::size_t>(position);
    if (index + 1 >= samples_.size())
        return 0.0;
    double fraction = position - static_cast<double>(index);
    return samples_[index] + fraction * (samples_[index + 1] - samples_[index]);
}

double Pulse::peak_time() const
{
    auto peak = std::max_element(samples_.begin(), samples_.end());
    return step_ * static_cast<double>(peak - samples_.begin());
}

Summer::Summer(const Params& params, const Pattern& pattern)
    : pattern_(pattern), victim_(params.pulse_victim_v, params.pulse_step_s),
      pad_victim_(params.pad_victim_v, params.pulse_step_s),
      pad_aggressor_a_(params.pad_aggressor_a_v, params.pulse_step_s),
      pad_aggressor_b_(params.pad_aggressor_b_v, params.pulse_step_s), pad_zero_v_(params.pad_zero_v),
      ui_s_(params.ui_s), cursor_s_(victim_.peak_time())
{
    // every stream repeats after one PRBS period, so one period on a grid of whole steps per UI serves all time
    const int per_ui = std::max(1, static_cast<int>(std::ceil(ui_s_ / params.pulse_step_s - 1e-6)));
    step_s_ = ui_s_ / per_ui;
    const std::size_t count = static_cast<std::size_t>(per_ui) * prbs_period;
    const Transfer transfer(params.summer_input_v, params.summer_output_v);
    for (int dq = 0; dq < dq_bits; ++dq) {
        std::vector<double> drive(count);
        for (std::size_t n = 0; n < count; ++n)
            drive[n] = transfer(pad(dq, static_cast<double>(n) * step_s_) - params.vref_v);
        output_[dq] = one_pole_periodic(drive, step_s_, params.summer_tau_s);
    }
}

double Summer::pad(int dq, double t) const
{
    const long last = static_cast<long>(std::floor(t / ui_s_));
    const long first = static_cast<long>(std::ceil((t - pad_victim_.span()) / ui_s_));
    const int a = Pattern::aggressor_a(dq), b = Pattern::aggressor_b(dq);
    double v = pad_zero_v_;
    for (long k = first; k <= last; ++k) {
        const double age = t - static_cast<double>(k) * ui_s_;
        if (pattern_.bit(dq, k))
            v += pad_victim_.at(age);
        if (pattern_.bit(a, k))
            v += pad_aggressor_a_.at(age);
        if (pattern_.bit(b, k))
            v += pad_aggressor_b_.at(age);
    }
    return v;
}

double Summer::value(int dq, double t) const
{
    const std::vector<double>& output = output_[dq];
    const double count = static_cast<double>(output.size());
    double position = std::fmod(t / step_s_, count);
    if (position < 0)
        position += count;
    const auto index = std::min(static_cast<std::size_t>(position), output.size() - 1);
    const double fraction = position - static_cast<double>(index);
    return output[index] + fraction * (output[(index + 1) % output.size()] - output[index]);
}

long Summer::cursor_bit(double t) const
{
    // the bit sampled is the one whose own pulse is largest at the instant
    const long guess = std::lround((t - cursor_s_) / ui_s_);
    long best = guess;
    for (long k = guess - 1; k <= guess + 1; ++k)
        if (victim_.at(t - static_cast<double>(k) * ui_s_) > victim_.at(t - static_cast<double>(best) * ui_s_))
            best = k;
    return best;
}

double TapTrack::state(double t) const
{
    auto after = std::upper_bound(switches_.begin(), switches_.end(), t,
                                  [](double time, const Switch& s) { return time < s.time; });
    if (after == switches_.begin())
        return switches_.empty() ? 1.0 : switches_.front().start;
    const Switch& s = *(after - 1);
    return s.target + (s.start - s.target) * std::exp(-(t - s.time) / tau_);
}

void TapTrack::decide(int bit, double t_switch)
{
    const double start = state(t_switch);
    while (!switches_.empty() && switches_.back().time >= t_switch)
        switches_.pop_back();
    if (switches_.size() > keep_)
        switches_.erase(switches_.begin(), switches_.end() - static_cast<long>(keep_ / 2));
    switches_.push_back({t_switch, start, bit ? -1.0 : 1.0});
}

Link::Link(const Params& params, const Pattern& pattern, const LinkOptions& options)
    : params_(params), pattern_(pattern), options_(options), summer_(params_, pattern_),
      noise_random_(options.seed), jitter_random_(options.seed + 1), coin_random_(options.seed + 2)
{
    for (auto& pair : taps_)
        pair = {TapTrack(params_.tap_settle_tau_s, 64), TapTrack(params_.tap_settle_tau_s, 64)};
}

void Link::set_pd(bool pd, double t)
{
    if (pd != pd_)
        pd_changed_ = t;
    pd_ = pd;
}

bool Link::path_asleep(double t) const
{
    return pd_ || (pd_changed_ >= 0 && t - pd_changed_ < params_.bias_wake_s);
}

bool Link::strobe_running(double t) const
{
    if (!options_.strobe_stops_in_pd)
        return true;
    return !pd_ && (pd_changed_ < 0 || t - pd_changed_ >= options_.strobe_restart_s);
}

double Link::clk_e_time(long m) const
{
    return 2.0 * static_cast<double>(m) * params_.ui_s + params_.strobe_delay_s[strobe_code_] + options_.skew_s;
}

double Link::tap_v(int dq, int side, double t) const
{
    return params_.tap_swing_v[tap_code_[dq]] / 2 * taps_[dq][side].state(t);
}

double Link::slicer_input(int dq, int side, double t_sample) const
{
    constexpr int points = 5;
    const double aperture = params_.slicer_aperture_s;
    double sum = 0;
    for (int j = 0; j < points; ++j) {
        const double t = t_sample + aperture * (static_cast<double>(j) / (points - 1) - 0.5);
        sum += summer_.value(dq, t) + tap_v(dq, side, t);
    }
    return sum / points;
}

int Link::decide(int dq, int side, double t_clk, double gap)
{
    const double t_sample = t_clk + params_.slicer_sample_offset_s;
    const double v = slicer_input(dq, side, t_sample);
    const double noisy = v - params_.slicer_offset_v + params_.noise_v_rms * gauss_(noise_random_);
    int bit = noisy > 0;

    // an input too small to resolve before the opposite summer samples is a coin toss
    const double deadline = gap + params_.slicer_sample_offset_s - params_.latch_delay_s;
    double resolve = params_.slicer_resolve_s + params_.slicer_tau_s * std::log(0.02 / std::max(std::fabs(noisy), 1e-30));
    resolve = std::max(resolve, 0.0);
    if (path_asleep(t_sample) || resolve > deadline) {
        bit = static_cast<int>(coin_random_() & 1);
        resolve = std::min(resolve, deadline);
    }
    taps_[dq][1 - side].decide(bit, t_clk + resolve + params_.latch_delay_s);

    if (!path_asleep(t_sample)) {
        ++decisions_;
        decision_errors_ += bit != pattern_.bit(dq, summer_.cursor_bit(t_sample));
    }
    return bit;
}

void Link::sample_even(long m, double t_clk)
{
    t_clk += options_.jitter_rms_s * gauss_(jitter_random_);
    const int slot = static_cast<int>(m & 3);
    for (int dq = 0; dq < dq_bits; ++dq) {
        const int data = decide(dq, 0, t_clk, params_.clk_o_offset_s);
        word_bits_[dq][2 * slot] = data;

        // the monitor slicer sits on the even summer beside the data slicer, with an offset and noise of its own,
        // and the data slicer's kick on the shared node moves its threshold towards the data decision
        const double t_sample = t_clk + params_.slicer_sample_offset_s;
        const double v = slicer_input(dq, 0, t_sample) - monitor_threshold_v(ref_code_[dq], data) +
                         params_.monitor_noise_v_rms * gauss_(noise_random_);
        int monitor = v > 0;
        if (path_asleep(t_sample))
            monitor = static_cast<int>(coin_random_() & 1);
        if (options_.monitor_stuck)
            monitor = 0;
        monitor_bits_[dq][slot] = monitor;
    }
}

void Link::sample_odd(long m, double t_clk)
{
    t_clk += options_.jitter_rms_s * gauss_(jitter_random_);
    const int slot = static_cast<int>(m & 3);
    for (int dq = 0; dq < dq_bits; ++dq)
        word_bits_[dq][2 * slot + 1] = decide(dq, 1, t_clk, 2 * params_.ui_s - params_.clk_o_offset_s);

    if (slot != 3)
        return;
    Word word;
    for (int dq = 0; dq < dq_bits; ++dq) {
        for (int k = 0; k < 8; ++k)
            word.data |= static_cast<std::uint64_t>(word_bits_[dq][k]) << (8 * dq + k);
        for (int j = 0; j < 4; ++j)
            word.monitor |= static_cast<std::uint32_t>(monitor_bits_[dq][j]) << (4 * dq + j);
    }
    last_word_ = word;
}

}
