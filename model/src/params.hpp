#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace cliveq {

constexpr int tap_codes = 64;
constexpr int ref_codes = 256;
constexpr int strobe_codes = 128;

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Params {
    std::string corner;
    double ui_s = 0;
    double vdd_v = 0;
    double vref_v = 0;
    double pulse_step_s = 0;
    std::vector<double> pulse_victim_v;
    std::vector<double> pulse_aggressor_a_v;
    std::vector<double> pulse_aggressor_b_v;
    double summer_zero_v = 0;
    double pad_zero_v = 0;
    std::vector<double> pad_victim_v;
    std::vector<double> pad_aggressor_a_v;
    std::vector<double> pad_aggressor_b_v;
    std::vector<double> summer_input_v;
    std::vector<double> summer_output_v;
    std::array<double, tap_codes> tap_swing_v{};
    std::array<double, ref_codes> ref_level_v{};
    std::array<double, strobe_codes> strobe_delay_s{};
    double clk_o_offset_s = 0;
    double slicer_offset_v = 0;
    double slicer_resolve_s = 0;
    double slicer_tau_s = 0;
    double slicer_sample_offset_s = 0;
    double slicer_aperture_s = 0;
    double latch_delay_s = 0;
    double tap_settle_tau_s = 0;
    double noise_v_rms = 0;
    double monitor_offset_v = 0;
    double monitor_kick_v = 0;
    double monitor_noise_v_rms = 0;
    double bias_wake_s = 0;

    // fitted when the file is read
    double summer_tau_s = 0;
    double summer_fit_rms_v = 0;
};

Params parse_params(const std::string& text, const std::string& source);
Params read_params(const std::string& path);

}
