#pragma once

#include "eye.hpp"

#include <array>
#include <utility>
#include <vector>

namespace cliveq {

struct Codes {
    int strobe = 0;
    std::array<int, dq_bits> tap{};
    std::array<int, dq_bits> ref{};
};

struct LinkFigures {
    double eye_height_v = 0;
    double eye_width_ui = 0;
    double timing_margin_ui = 0;
    int worst_eye_dq = 0;
    double post_cursor_v = 0;
    double post_cursor_ones_v = 0;
    double post_cursor_zeros_v = 0;
    int ideal_tap = 0;
    int tap_error_codes = 0;
    int worst_tap_dq = 0;
};

struct Assumed {
    double jitter_rms_s;
    double skew_s;
    double target_rate = 1e-12;
};

// summer output with every victim bit one and the aggressors at zero, lowest and highest over the UI
struct OnesLevel {
    double low_v, high_v;
};
OnesLevel ones_level(const Params& params);

// change at the sampling instant between a bit after a one and the same bit after a zero
struct PostCursor {
    double ones_v, zeros_v;
    double mean_v() const { return (ones_v + zeros_v) / 2; }
};
PostCursor post_cursor(const Summer& summer, const Params& params, const Pattern& pattern, double clk_e_base_s);

LinkFigures link_figures(const Params& params, const Pattern& pattern, const Codes& codes, const Assumed& assumed);

// noise-free eye height of one DQ over the lane's bits, as the transistor lane measures its own
double lane_eye_height_v(const Params& params, const Pattern& pattern, const Codes& codes, int dq, long first_bit,
                         long last_bit);

// the even summer's noise-free input at the monitor, aperture included, on each given bit of one DQ that clk_e
// samples, with the data decision beside it and the monitor's threshold at the given signed reference code
struct MonitorBit {
    long bit;
    int code;
    int data;
    double level_v;
    double threshold_v;
};
std::vector<MonitorBit> lane_monitor_bits(const Params& params, const Pattern& pattern, const Codes& codes, int dq,
                                          const std::vector<std::pair<long, int>>& requests);

// worst signed slicer margin over every DQ, both phases and one PRBS period, for a clk_e base time
double worst_margin_v(const Summer& summer, const Params& params, const Pattern& pattern,
                      const std::array<int, dq_bits>& taps, double clk_e_base_s);

// fractional strobe codes at the centres of the whole passing windows up to one UI beyond the code range
std::vector<double> window_centres(const Params& params, const Pattern& pattern, const std::array<int, dq_bits>& taps,
                                   double skew_s);

// strobe-to-data skew that centres a passing window on the given code
double skew_centring(const Params& params, const Pattern& pattern, const std::array<int, dq_bits>& taps, int code);

}
