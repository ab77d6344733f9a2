#pragma once

#include "params.hpp"

#include <array>
#include <cstddef>
#include <cstdint>
#include <random>
#include <vector>

namespace cliveq {

constexpr int dq_bits = 8;
constexpr int prbs_period = 127;
constexpr int streams = dq_bits + 2;
constexpr int below_byte = dq_bits;
constexpr int above_byte = dq_bits + 1;

const std::array<std::uint8_t, prbs_period>& prbs7();

struct Pattern {
    std::array<int, streams> offsets{};
    bool stuck = false;
    int stuck_level = 1;

    Pattern();
    int bit(int stream, long k) const;
    static int aggressor_a(int dq) { return dq == 0 ? below_byte : dq - 1; }
    static int aggressor_b(int dq) { return dq == dq_bits - 1 ? above_byte : dq + 1; }
};

class Pulse {
public:
    Pulse(std::vector<double> samples, double step);
    double at(double t) const;
    double span() const { return step_ * static_cast<double>(samples_.size() - 1); }
    double peak_time() const;

private:
    std::vector<double> samples_;
    double step_;
};

// pad voltage by superposition, then the summer's DC transfer and pole, tabulated over one PRBS period
class Summer {
public:
    Summer(const Params& params, const Pattern& pattern);
    double value(int dq, double t) const;
    long cursor_bit(double t) const;
    const Pulse& victim() const { return victim_; }

private:
    double pad(int dq, double t) const;

    const Pattern& pattern_;
    Pulse victim_, pad_victim_, pad_aggressor_a_, pad_aggressor_b_;
    double pad_zero_v_, ui_s_, cursor_s_;
    double step_s_ = 0;
    std::array<std::vector<double>, dq_bits> output_;
};

// tap DAC sign state: +1 after a zero, -1 after a one, settling exponentially after each switch
class TapTrack {
public:
    TapTrack() = default;
    explicit TapTrack(double tau, std::size_t keep = SIZE_MAX) : tau_(tau), keep_(keep) {}
    double state(double t) const;
    void decide(int bit, double t_switch);

private:
    struct Switch {
        double time, start, target;
    };
    double tau_ = 1.0;
    std::size_t keep_ = SIZE_MAX;
    std::vector<Switch> switches_;
};

// the monitor's threshold at the even summer's output for a reference code (bit 7 the sign) beside a data decision
inline double monitor_threshold(const Params& params, int ref_code, int data)
{
    return params.ref_level_v[ref_code] + params.monitor_offset_v + (data ? 1.0 : -1.0) * params.monitor_kick_v;
}

struct LinkOptions {
    double jitter_rms_s = 2e-12;
    double skew_s = 0;
    std::uint64_t seed = 1;
    bool monitor_stuck = false;
    bool strobe_stops_in_pd = false;
    double strobe_restart_s = 100e-9;
};

struct Word {
    std::uint64_t data = 0;
    std::uint32_t monitor = 0;
};

class Link {
public:
    Link(const Params& params, const Pattern& pattern, const LinkOptions& options);

    // logic outputs as hardware takes them
    void set_tap(int dq, int code) { tap_code_[dq] = code; }
    void set_ref(int dq, int code) { ref_code_[dq] = code; }
    void set_pd(bool pd, double t);
    void set_strobe_code(int code) { strobe_code_ = code; }
    int strobe_code() const { return strobe_code_; }

    double clk_e_time(long m) const;
    double clk_o_time(long m) const { return clk_e_time(m) + params_.clk_o_offset_s; }
    bool strobe_running(double t) const;

    void sample_even(long m, double t_clk);
    void sample_odd(long m, double t_clk);
    const Word& last_word() const { return last_word_; }

    double tap_v(int dq, int side, double t) const;
    double monitor_threshold_v(int ref_code, int data) const { return monitor_threshold(params_, ref_code, data); }
    long decisions() const { return decisions_; }
    long decision_errors() const { return decision_errors_; }
    void clear_counts() { decisions_ = decision_errors_ = 0; }

private:
    double slicer_input(int dq, int side, double t_sample) const;
    bool path_asleep(double t) const;
    int decide(int dq, int side, double t_clk, double gap);

    Params params_;
    const Pattern& pattern_;
    LinkOptions options_;
    Summer summer_;
    std::array<std::array<TapTrack, 2>, dq_bits> taps_;
    std::array<int, dq_bits> tap_code_{};
    std::array<int, dq_bits> ref_code_{};
    int strobe_code_ = 0;
    bool pd_ = false;
    double pd_changed_ = -1.0;

    std::mt19937_64 noise_random_, jitter_random_, coin_random_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    std::array<std::array<int, 8>, dq_bits> word_bits_{};
    std::array<std::array<int, 4>, dq_bits> monitor_bits_{};
    Word last_word_;
    long decisions_ = 0, decision_errors_ = 0;
};

}
