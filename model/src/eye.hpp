#pragma once

#include "link.hpp"

#include <array>
#include <stdexcept>
#include <vector>

namespace cliveq {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// waveform from one UI before to one UI after each sampling instant, with the bit sampled there
struct Fold {
    std::vector<double> offsets;
    std::vector<std::vector<double>> segments;
    std::vector<int> bits;
    std::vector<long> labels;  // index of the bit sent, where known
};

struct Eye {
    std::vector<double> offsets;
    std::vector<double> opening;
};

std::vector<double> fold_offsets(double ui, int points);
Eye open_eye(const Fold& fold);
double eye_height_v(const std::vector<Eye>& eyes);
double eye_width_ui(const std::vector<Eye>& eyes, double ui);

struct Bathtub {
    std::vector<double> offsets;
    std::vector<double> error_rate;
    double width_ui = 0;
};

Bathtub bathtub(const Fold& fold, double threshold_v, double noise_rms_v, double jitter_rms_s, double ui,
                double target = 1e-12);
double timing_margin_ui(const std::vector<Bathtub>& tubs);

int nearest_tap(const std::array<double, tap_codes>& swing, double post_cursor);

// noise-free summer of one DQ around its even and odd instants, each bit labelled by the pulse largest there
struct Timing {
    double clk_e_base_s;  // clk_e edge m at 2 m ui + clk_e_base_s
    int tap_code;
};
std::array<Fold, 2> fold_link(const Summer& summer, const Params& params, const Pattern& pattern, int dq,
                              const Timing& timing, int points, long edges = prbs_period);
std::array<Fold, 2> fold_link(const Params& params, const Pattern& pattern, int dq, const Timing& timing, int points,
                              long edges = prbs_period);

// the same folds kept to the bits first_bit to last_bit - 1, counted as the lane counts them from the bit launched
// at time 0; every stream and the loop repeat after two PRBS7 periods, so a bit is taken modulo 254
std::array<Fold, 2> fold_bits(const Summer& summer, const Params& params, const Pattern& pattern, int dq,
                              const Timing& timing, int points, long first_bit, long last_bit);

}
