#include "eye.hpp"
#include "figures.hpp"
#include "link.hpp"
#include "params.hpp"
#include "summer.hpp"

#include <cmath>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>

using namespace cliveq;

namespace {

struct Failure {
    std::string what;
};

void check(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure{what};
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

template <typename Error, typename Call>
void throws(Call call, const std::string& needle, const std::string& what)
{
    try {
        call();
    } catch (const Error& error) {
        check(std::string(error.what()).find(needle) != std::string::npos,
              what + ": message '" + error.what() + "' lacks '" + needle + "'");
        return;
    }
    throw Failure{what + ": no error"};
}

constexpr double ui = 625e-12;
constexpr double q_1e12 = 7.034484;

// summer pole and transfer of the synthetic files
constexpr double synthetic_tau = 80e-12;
constexpr double synthetic_ones_v = 0.45 * 0.848283640;  // 0.45 tanh(0.25 / 0.2)

std::string case_text(const std::string& name)
{
    std::ifstream file(std::string(CASES_DIR) + "/" + name);
    std::stringstream text;
    text << file.rdbuf();
    check(!text.str().empty(), "tests/cases/" + name + " is missing");
    return text.str();
}

std::string synthetic_text()
{
    return case_text("model_synthetic.txt");
}

std::string drop_line(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string out, line;
    while (std::getline(lines, line))
        if (line.rfind(name + " ", 0) != 0)
            out += line + "\n";
    return out;
}

std::string replace_line(const std::string& text, const std::string& name, const std::string& with)
{
    std::istringstream lines(text);
    std::string out, line;
    while (std::getline(lines, line))
        out += (line.rfind(name + " ", 0) == 0 ? with : line) + "\n";
    return out;
}

std::string scale_row(const std::string& text, const std::string& name, double factor)
{
    std::istringstream lines(text);
    std::string out, line;
    while (std::getline(lines, line)) {
        if (line.rfind(name + " ", 0) == 0) {
            std::istringstream words(line);
            std::string word;
            words >> word;
            std::ostringstream row;
            row << name;
            for (double v; words >> v;)
                row << ' ' << factor * v;
            line = row.str();
        }
        out += line + "\n";
    }
    return out;
}

// the old chain, for comparison: summer pulses superposed over the level with every bit zero
double superposed(const Params& params, const Pattern& pattern, int dq, double t)
{
    const Pulse victim(params.pulse_victim_v, params.pulse_step_s);
    const Pulse aggressor_a(params.pulse_aggressor_a_v, params.pulse_step_s);
    const Pulse aggressor_b(params.pulse_aggressor_b_v, params.pulse_step_s);
    double v = params.summer_zero_v;
    for (long k = static_cast<long>(std::floor((t - victim.span()) / params.ui_s)); k * params.ui_s <= t; ++k) {
        const double age = t - static_cast<double>(k) * params.ui_s;
        v += pattern.bit(dq, k) * victim.at(age) + pattern.bit(Pattern::aggressor_a(dq), k) * aggressor_a.at(age) +
             pattern.bit(Pattern::aggressor_b(dq), k) * aggressor_b.at(age);
    }
    return v;
}

int line_of(const std::string& text, const std::string& name)
{
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number)
        if (line.rfind(name + " ", 0) == 0)
            return number;
    return -1;
}

// ones at +level inside a trapezoid of the given width with ramps of the given length, zeros mirrored
Fold trapezoid(double level, double width, double ramp, int points, int copies = 4)
{
    Fold fold{fold_offsets(ui, points), {}, {}};
    for (int n = 0; n < 2 * copies; ++n) {
        const int bit = n % 2;
        std::vector<double> segment(points);
        for (int i = 0; i < points; ++i) {
            const double inside = (width / 2 - std::fabs(fold.offsets[i])) / ramp;
            segment[i] = (bit ? 1.0 : -1.0) * level * std::clamp(inside, -1.0, 1.0);
        }
        fold.segments.push_back(segment);
        fold.bits.push_back(bit);
    }
    // a flat one and zero, which never set the opening
    fold.segments.push_back(std::vector<double>(points, 2 * level));
    fold.bits.push_back(1);
    fold.segments.push_back(std::vector<double>(points, -2 * level));
    fold.bits.push_back(0);
    return fold;
}

// test cases

void params_good()
{
    const std::string text = synthetic_text();
    const Params params = parse_params(text, "synthetic");
    check(params.corner == "synthetic", "corner");
    near(params.ui_s, 625e-12, 1e-18, "ui_s");
    check(params.pulse_victim_v.size() == 1251, "pulse length");
    check(params.pulse_aggressor_b_v.size() == 1251, "aggressor length");
    near(params.tap_swing_v[10], 43e-3, 1e-9, "tap_swing_v[10]");
    near(params.ref_level_v[5], 19e-3, 1e-9, "ref_level_v[5]");
    near(params.ref_level_v[128 + 5], -19e-3, 1e-9, "ref_level_v of a negative code");
    near(params.strobe_delay_s[9], 640e-12 + 86e-12 + 11.2e-12, 1e-17, "strobe_delay_s[9]");
    near(params.bias_wake_s, 150e-9, 1e-15, "bias_wake_s");
    near(params.monitor_offset_v, -0.4e-3, 1e-12, "monitor_offset_v");
    near(params.monitor_noise_v_rms, 2.3e-3, 1e-12, "monitor_noise_v_rms");
    near(params.monitor_kick_v, 3.1e-3, 1e-12, "monitor_kick_v");
    near(params.pad_zero_v, 1.03, 1e-9, "pad_zero_v");
    check(params.pad_victim_v.size() == 1251 && params.pad_aggressor_a_v.size() == 1251, "pad pulse length");
    check(params.summer_input_v.size() == 121 && params.summer_output_v.size() == 121, "transfer length");
    near(params.summer_input_v[60], 0.0, 1e-9, "summer_input_v[60]");
    check(params.summer_tau_s > 0 && params.summer_fit_rms_v >= 0, "fitted summer pole");
}

void params_missing()
{
    const std::string text = drop_line(synthetic_text(), "bias_wake_s");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "missing bias_wake_s", "missing name");

    // a file from before the pad and transfer rows names every one of them
    std::string old = synthetic_text();
    const char* added[] = {"pad_aggressor_a_v", "pad_aggressor_b_v", "pad_victim_v", "pad_zero_v",
                           "summer_input_v", "summer_output_v"};
    for (const char* name : added)
        old = drop_line(old, name);
    throws<ParamsError>([&] { parse_params(old, "case"); },
                        "case: missing pad_aggressor_a_v, pad_aggressor_b_v, pad_victim_v, pad_zero_v, "
                        "summer_input_v, summer_output_v",
                        "file without the pad rows");
    throws<ParamsError>([&] { parse_params(drop_line(synthetic_text(), "summer_input_v"), "case"); },
                        "missing summer_input_v", "missing transfer input");
    throws<ParamsError>([&] { parse_params("", "case"); }, "missing corner", "empty file");

    // a file from before the monitor slicer's own rows
    const std::string shared = drop_line(drop_line(synthetic_text(), "monitor_offset_v"), "monitor_noise_v_rms");
    throws<ParamsError>([&] { parse_params(shared, "case"); }, "case: missing monitor_noise_v_rms, monitor_offset_v",
                        "file without the monitor rows");
    throws<ParamsError>([&] { parse_params(drop_line(synthetic_text(), "monitor_kick_v"), "case"); },
                        "case: missing monitor_kick_v", "file without the monitor's decision term");
    throws<ParamsError>([&] { read_params("/nonexistent/params.txt"); }, "cannot open", "missing file");
}

void params_count()
{
    std::string text = synthetic_text();
    std::string row = "tap_swing_v";
    for (int code = 0; code < 63; ++code)
        row += " 0.001";
    text = replace_line(text, "tap_swing_v", row);
    const std::string where = "case:" + std::to_string(line_of(text, "tap_swing_v")) + ":";
    throws<ParamsError>([&] { parse_params(text, "case"); }, where + " tap_swing_v takes 64 values, found 63",
                        "short row");
    text = replace_line(synthetic_text(), "ui_s", "ui_s 625e-12 1e-12");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "ui_s takes 1 values, found 2", "two values");
    text = replace_line(synthetic_text(), "pulse_aggressor_a_v", "pulse_aggressor_a_v 0 0 0");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "pulse_aggressor_a_v has 3 values", "unequal pulses");
    text = replace_line(synthetic_text(), "pad_victim_v", "pad_victim_v 0 0 0");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "pad_victim_v has 3 values", "short pad pulse");
    text = replace_line(synthetic_text(), "summer_output_v", "summer_output_v -0.4 0.4");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "summer_output_v has 2 values, summer_input_v has 121",
                        "unequal transfer");
}

void params_garbled()
{
    std::string text = replace_line(synthetic_text(), "slicer_tau_s", "slicer_tau_s 3e-11x");
    const std::string where = "case:" + std::to_string(line_of(text, "slicer_tau_s")) + ":";
    throws<ParamsError>([&] { parse_params(text, "case"); }, where + " value 1 of slicer_tau_s is not a number",
                        "garbled value");
    text = replace_line(synthetic_text(), "noise_v_rms", "noise_v_rms nan");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "noise_v_rms is not a number", "nan");
    text = replace_line(synthetic_text(), "slicer_tau_s", "slicer_tau_s -3e-11");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "slicer_tau_s must be positive", "negative tau");
    text = replace_line(synthetic_text(), "monitor_noise_v_rms", "monitor_noise_v_rms -2e-3");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "monitor_noise_v_rms must not be negative",
                        "negative monitor noise");
    text = replace_line(synthetic_text(), "monitor_offset_v", "monitor_offset_v 1e-3 2e-3");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "monitor_offset_v takes 1 values, found 2",
                        "two monitor offsets");
    text = replace_line(synthetic_text(), "monitor_kick_v", "monitor_kick_v 3.1mV");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "value 1 of monitor_kick_v is not a number",
                        "garbled decision term");
    text = replace_line(synthetic_text(), "monitor_kick_v", "monitor_kick_v");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "monitor_kick_v takes 1 values, found 0",
                        "empty decision term");
    text = replace_line(synthetic_text(), "summer_input_v", "summer_input_v -0.1 0.1 0.1");
    text = replace_line(text, "summer_output_v", "summer_output_v -0.1 0.1 0.2");
    throws<ParamsError>([&] { parse_params(text, "case"); }, "summer_input_v must rise, but value 3 does not",
                        "transfer input not rising");
}

void summer_fit()
{
    // the generator's pole is found on both files
    for (const char* name : {"model_synthetic.txt", "model_synthetic_linear.txt"}) {
        const Params params = parse_params(case_text(name), name);
        near(params.summer_tau_s, synthetic_tau, 0.1 * synthetic_tau, std::string("fitted tau of ") + name);
        check(params.summer_fit_rms_v < 2e-3, std::string("fit error of ") + name);
    }

    // pulses rebuilt with a pole half and twice as long
    Params params = parse_params(synthetic_text(), "synthetic");
    for (double tau : {0.5 * synthetic_tau, 2 * synthetic_tau}) {
        std::vector<double> response = isolated_response(params, tau);
        for (double& v : response)
            v -= params.summer_zero_v;
        params.pulse_victim_v = response;
        const SummerFit fit = fit_summer(params);
        near(fit.tau_s, tau, 0.1 * tau, "fitted tau of a rebuilt pulse");
        check(fit.rms_v < 1e-4, "fit error of a rebuilt pulse");
    }
}

void summer_fit_garbled()
{
    const std::string text = synthetic_text();
    throws<ParamsError>([&] { parse_params(scale_row(text, "summer_output_v", 2.0), "case"); },
                        "case: the summer chain does not describe pulse_victim_v", "transfer twice too large");
    throws<ParamsError>([&] { parse_params(scale_row(text, "pad_victim_v", -1.0), "case"); },
                        "does not describe pulse_victim_v", "pad pulse of the wrong sign");
    throws<ParamsError>([&] { parse_params(scale_row(text, "pulse_victim_v", 0.5), "case"); },
                        "does not describe pulse_victim_v", "summer pulse half as large");
}

void summer_linear()
{
    // with a linear transfer the pad and the summer superpose alike
    const Params params = parse_params(case_text("model_synthetic_linear.txt"), "linear");
    const Pattern pattern;
    const Summer summer(params, pattern);
    double worst = 0, swing = 0;
    for (int dq : {0, 3, 7})
        for (int i = 0; i < 2000; ++i) {
            const double t = 3e-9 + i * 41.3e-12;
            const double old = superposed(params, pattern, dq, t);
            worst = std::max(worst, std::fabs(summer.value(dq, t) - old));
            swing = std::max(swing, std::fabs(old - params.summer_zero_v));
        }
    check(worst < 2e-3, "new and old chains differ by " + std::to_string(worst * 1e3) + " mV");
    check(swing > 0.5, "the comparison saw a swing of only " + std::to_string(swing * 1e3) + " mV");
}

void summer_limiting()
{
    // a run of ones through a limiting summer is flat at the transfer's value for the pad's ones level
    const Params params = parse_params(synthetic_text(), "synthetic");
    const OnesLevel level = cliveq::ones_level(params);
    near(level.low_v, synthetic_ones_v, 2e-3, "ones level, low");
    near(level.high_v, synthetic_ones_v, 2e-3, "ones level, high");
    check(level.high_v - level.low_v < 1e-3, "ones level not flat");

    Pattern ones;
    ones.stuck = true;
    const Summer summer(params, ones);
    for (int i = 0; i < 50; ++i)
        near(summer.value(4, 1e-9 + i * 33.7e-12), synthetic_ones_v, 2e-3, "summer output with every bit one");

    // the old chain, superposing the summer's own pulse, is off at the same level
    double low = 1e9, high = -1e9;
    for (int i = 0; i < 64; ++i) {
        const double v = superposed(params, ones, 4, 20 * ui + i * ui / 64);
        low = std::min(low, v);
        high = std::max(high, v);
    }
    check(std::max(std::fabs(low - synthetic_ones_v), std::fabs(high - synthetic_ones_v)) > 0.02,
          "the superposed summer pulse should miss the limited ones level");
}

void params_unknown()
{
    const std::string text = synthetic_text() + "pulse_victim 1 2 3\n";
    const std::string where = "case:" + std::to_string(line_of(text, "pulse_victim")) + ":";
    throws<ParamsError>([&] { parse_params(text, "case"); }, where + " unknown name pulse_victim", "unknown name");
}

void params_repeated()
{
    const std::string text = synthetic_text() + "ui_s 625e-12\n";
    throws<ParamsError>([&] { parse_params(text, "case"); }, "ui_s is given again", "repeated name");
}

void eye_known()
{
    const std::vector<Eye> eyes{open_eye(trapezoid(0.2, 0.7 * ui, 50e-12, 257))};
    near(eye_height_v(eyes), 0.4, 1e-9, "height");
    near(eye_width_ui(eyes, ui), 0.7, 0.002, "width");

    // an eye closed at its instant has no width
    Fold shut = trapezoid(0.2, 0.7 * ui, 50e-12, 257);
    for (auto& segment : shut.segments)
        segment[128] = 0.0;
    near(eye_width_ui({open_eye(shut)}, ui), 0.0, 0.0, "width of a closed eye");
}

void eye_worst_both_orders()
{
    const Eye tall_narrow = open_eye(trapezoid(0.2, 0.5 * ui, 50e-12, 257));
    const Eye short_wide = open_eye(trapezoid(0.15, 0.8 * ui, 50e-12, 257));
    for (const auto& eyes : {std::vector<Eye>{tall_narrow, short_wide}, std::vector<Eye>{short_wide, tall_narrow}}) {
        near(eye_height_v(eyes), 0.3, 1e-9, "worst height");
        near(eye_width_ui(eyes, ui), 0.5, 0.002, "worst width");
    }
}

void eye_garbled()
{
    Fold fold = trapezoid(0.2, 0.7 * ui, 50e-12, 257);
    fold.segments[3][10] = std::nan("");
    throws<MeasureError>([&] { open_eye(fold); }, "not finite", "nan in a segment");
    fold = trapezoid(0.2, 0.7 * ui, 50e-12, 257);
    fold.bits.pop_back();
    throws<MeasureError>([&] { open_eye(fold); }, "one bit for every segment", "missing bit");
    fold = trapezoid(0.2, 0.7 * ui, 50e-12, 257);
    for (auto& bit : fold.bits)
        bit = 1;
    throws<MeasureError>([&] { open_eye(fold); }, "both ones and zeros", "only ones");
    throws<MeasureError>([&] { fold_offsets(ui, 256); }, "odd number", "even fold");
    throws<MeasureError>([&] { eye_height_v({}); }, "no eye", "no eye");
}

void bathtub_noise()
{
    // margin A (1 - |t| / T) with Gaussian noise only
    const double level = 0.2, half = 0.4 * ui, sigma = 5e-3;
    Fold fold = trapezoid(level, 2 * half, half, 2049);
    const Bathtub tub = bathtub(fold, 0.0, sigma, 0.0, ui);
    near(tub.width_ui, 2 * half / ui * (1 - q_1e12 * sigma / level), 0.003, "width with noise");

    // a threshold moved by 50 mV narrows the ones' side and leaves the zeros' side
    const Bathtub moved = bathtub(fold, 0.05, sigma, 0.0, ui);
    near(moved.width_ui, 2 * half / ui * (1 - (0.05 + q_1e12 * sigma) / level), 0.003, "width with a threshold");

    // ones below the threshold is an eye inverted, with no margin
    for (auto& bit : fold.bits)
        bit = 1 - bit;
    near(bathtub(fold, 0.0, sigma, 0.0, ui).width_ui, 0.0, 0.0, "inverted eye");
}

void bathtub_jitter()
{
    // vertical walls at +-T with Gaussian jitter only
    const double half = 0.4 * ui, jitter = 5e-12;
    const Fold fold = trapezoid(0.2, 2 * half, 1e-15, 2049);
    const Bathtub tub = bathtub(fold, 0.0, 1e-3, jitter, ui);
    near(tub.width_ui, (2 * half - 2 * q_1e12 * jitter) / ui, 0.003, "width with jitter");
    const Bathtub doubled = bathtub(fold, 0.0, 1e-3, 2 * jitter, ui);
    near(doubled.width_ui, (2 * half - 4 * q_1e12 * jitter) / ui, 0.003, "width with twice the jitter");
    throws<MeasureError>([&] { bathtub(trapezoid(0.2, 2 * half, 1e-15, 257), 0.0, 1e-3, 2e-12, ui); }, "too coarse",
                         "coarse fold");
}

void bathtub_worst_both_orders()
{
    const Bathtub wide = bathtub(trapezoid(0.2, 0.8 * ui, 1e-15, 2049), 0.0, 1e-3, 4e-12, ui);
    const Bathtub narrow = bathtub(trapezoid(0.2, 0.6 * ui, 1e-15, 2049), 0.0, 1e-3, 4e-12, ui);
    check(narrow.width_ui < wide.width_ui - 0.1, "the narrow eye has the narrower bathtub");
    near(timing_margin_ui({wide, narrow}), narrow.width_ui, 0.0, "worst first wide");
    near(timing_margin_ui({narrow, wide}), narrow.width_ui, 0.0, "worst first narrow");
}

void bathtub_garbled()
{
    Fold fold = trapezoid(0.2, 0.8 * ui, 1e-15, 2049);
    throws<MeasureError>([&] { bathtub(fold, 0.0, -1e-3, 1e-12, ui); }, "non-negative sigmas", "negative noise");
    fold.segments[0][5] = std::numeric_limits<double>::infinity();
    throws<MeasureError>([&] { bathtub(fold, 0.0, 1e-3, 1e-12, ui); }, "not finite", "infinite value");
    throws<MeasureError>([&] { timing_margin_ui({}); }, "no bathtub", "no bathtub");
}

Params rectangle_params(double level, double post)
{
    Params params = parse_params(synthetic_text(), "synthetic");
    const double step = 5e-12;
    params.pulse_step_s = step;
    params.pad_victim_v.assign(static_cast<std::size_t>(4 * ui / step) + 1, 0.0);
    for (std::size_t i = 0; i < params.pad_victim_v.size(); ++i) {
        const double t = static_cast<double>(i) * step;
        params.pad_victim_v[i] = t < ui - step / 2 ? level : t < 2 * ui - step / 2 ? post : 0.0;
    }
    params.pulse_victim_v = params.pad_victim_v;
    for (auto* row : {&params.pad_aggressor_a_v, &params.pad_aggressor_b_v, &params.pulse_aggressor_a_v,
                      &params.pulse_aggressor_b_v})
        row->assign(params.pad_victim_v.size(), 0.0);

    // a wide unity transfer and a pole far below the step leave the pad as it is
    params.pad_zero_v = params.vref_v - level / 2;
    params.summer_zero_v = -level / 2;
    params.summer_input_v = {-10.0, 10.0};
    params.summer_output_v = {-10.0, 10.0};
    params.summer_tau_s = 1e-13;

    params.clk_o_offset_s = ui;
    params.slicer_sample_offset_s = 0;
    params.slicer_offset_v = 0;
    params.latch_delay_s = 0;
    params.slicer_resolve_s = 1e-12;
    params.slicer_tau_s = 1e-12;
    params.tap_settle_tau_s = 1e-12;
    for (int code = 0; code < tap_codes; ++code)
        params.tap_swing_v[code] = 4e-3 * code;
    return params;
}

void ideal_tap()
{
    // a linear summer and a one rising to 0.7 V at 500 ps and decaying with 300 ps, so the pre-cursor is zero
    Params params = rectangle_params(0.7, 0.0);
    const double peak = 500e-12, tau = 300e-12;
    for (std::size_t i = 0; i < params.pad_victim_v.size(); ++i) {
        const double t = static_cast<double>(i) * params.pulse_step_s;
        params.pad_victim_v[i] = t < 400e-12 ? 0.0 : t < peak ? 0.7 * (t - 400e-12) / 100e-12
                                                               : 0.7 * std::exp(-(t - peak) / tau);
    }
    params.pulse_victim_v = params.pad_victim_v;
    const Pattern pattern;
    const PostCursor post = post_cursor(Summer(params, pattern), params, pattern, peak);
    near(post.ones_v, 0.7 * std::exp(-ui / tau), 0.5e-3, "first post-cursor on ones");
    near(post.zeros_v, 0.7 * std::exp(-ui / tau), 0.5e-3, "first post-cursor on zeros");

    std::array<double, tap_codes> swing{};
    for (int code = 0; code < tap_codes; ++code)
        swing[code] = 4.3e-3 * code;
    check(nearest_tap(swing, post.mean_v()) == 20, "nearest tap to 87.3 mV at 4.3 mV a code is 20, found " +
                                                       std::to_string(nearest_tap(swing, post.mean_v())));
    check(nearest_tap(swing, -0.05) == 0, "a negative post-cursor takes code 0");
    check(nearest_tap(swing, 1.0) == 63, "a post-cursor beyond the range takes code 63");

    // a summer clipping at 0.22 V: the pad gives -0.2, -0.14, 0.2 and 0.26 V for 00, 10, 01 and 11, so a one
    // after a one is clipped, and the post-cursor is 20 mV on ones, 60 mV on zeros and 40 mV in the mean
    params = rectangle_params(0.4, 0.06);
    params.summer_input_v = {-10.0, -0.22, 0.22, 10.0};
    params.summer_output_v = {-0.22, -0.22, 0.22, 0.22};
    const PostCursor clipped = post_cursor(Summer(params, pattern), params, pattern, 0.45 * ui);
    near(clipped.ones_v, 0.02, 1e-6, "post-cursor on clipped ones");
    near(clipped.zeros_v, 0.06, 1e-6, "post-cursor on zeros");
    check(nearest_tap(params.tap_swing_v, clipped.mean_v()) == 10, "ideal tap of the clipping summer");
}

void ones_level_known()
{
    // a rectangular pad pulse of one UI superposes flat, a triangle of one UI base ripples by its height
    Params params = rectangle_params(0.4, 0.0);
    OnesLevel level = cliveq::ones_level(params);
    near(level.low_v, 0.2, 1e-6, "flat level of a rectangle, low");
    near(level.high_v, 0.2, 1e-6, "flat level of a rectangle, high");
    for (std::size_t i = 0; i < params.pad_victim_v.size(); ++i) {
        const double t = static_cast<double>(i) * params.pulse_step_s;
        params.pad_victim_v[i] = t < ui ? 0.4 * (1 - std::fabs(2 * t / ui - 1)) : 0.0;
    }
    level = cliveq::ones_level(params);
    near(level.low_v, -0.2, 0.5e-3, "triangle, low");
    near(level.high_v, 0.2, 4e-3, "triangle, high");
}

void link_eye_synthetic()
{
    // a 0.4 V cursor with a 60 mV first post-cursor, sampled 0.45 UI after launch
    const Params params = rectangle_params(0.4, 0.06);
    const Pattern pattern;
    for (int side = 0; side < 2; ++side) {
        const Eye equalised = open_eye(fold_link(params, pattern, 3, {0.45 * ui, 15}, 257)[side]);
        near(eye_height_v({equalised}), 0.4, 1e-6, "height with the tap cancelling the post-cursor");
        near(eye_width_ui({equalised}, ui), 1.0, 0.01, "width of a rectangular pulse");
        const Eye plain = open_eye(fold_link(params, pattern, 3, {0.45 * ui, 0}, 257)[side]);
        near(eye_height_v({plain}), 0.34, 1e-6, "height without a tap");
        const Eye doubled = open_eye(fold_link(params, pattern, 3, {0.45 * ui, 30}, 257)[side]);
        near(eye_height_v({doubled}), 0.34, 1e-6, "height with twice the tap");
    }

    // the tap sits at code 15, so the ideal is 15 and a tap of 17 is two codes off
    Codes codes;
    codes.strobe = 0;
    codes.tap.fill(15);
    codes.tap[5] = 17;
    Params shifted = params;
    shifted.strobe_delay_s.fill(0.45 * ui);
    const LinkFigures figures = link_figures(shifted, pattern, codes, {2e-12, 0.0});
    check(figures.ideal_tap == 15, "ideal tap " + std::to_string(figures.ideal_tap));
    check(figures.tap_error_codes == 2 && figures.worst_tap_dq == 5, "worst tap error on DQ 5");
    near(figures.eye_height_v, 0.4 - 2 * 4e-3, 1e-6, "worst eye with one DQ two codes off its tap");
}


void lane_eye_bits()
{
    const Params params = rectangle_params(0.4, 0.06);
    const Pattern pattern;
    const Summer summer(params, pattern);

    // every bit of the range once, even bits on the even phase
    const Timing timing{0.45 * ui, 15};
    const auto folds = fold_bits(summer, params, pattern, 3, timing, 257, 16, 156);
    std::vector<int> seen(156, 0);
    for (int side = 0; side < 2; ++side)
        for (long label : folds[side].labels) {
            check(label >= 16 && label < 156, "label " + std::to_string(label) + " outside 16 to 155");
            check(label % 2 == side, "bit " + std::to_string(label) + " on the wrong phase");
            ++seen[label];
        }
    for (long bit = 16; bit < 156; ++bit)
        check(seen[bit] == 1, "bit " + std::to_string(bit) + " folded " + std::to_string(seen[bit]) + " times");

    // a range past one repeat folds the same bits as its remainder
    const auto later = fold_bits(summer, params, pattern, 3, timing, 257, 16 + 254, 156 + 254);
    check(later[0].segments.size() == folds[0].segments.size(), "a range one repeat later holds other bits");
    check(later[0].bits == folds[0].bits, "a range one repeat later holds other bit values");

    Codes codes;
    codes.strobe = 0;
    codes.tap.fill(15);
    Params shifted = params;
    shifted.strobe_delay_s.fill(0.45 * ui);
    near(lane_eye_height_v(shifted, pattern, codes, 3, 16, 156), 0.4, 1e-6, "lane eye with the tap matched");
    codes.tap[3] = 0;
    near(lane_eye_height_v(shifted, pattern, codes, 3, 16, 156), 0.34, 1e-6, "lane eye without a tap");
    codes.tap[4] = 30;
    near(lane_eye_height_v(shifted, pattern, codes, 3, 16, 156), 0.34, 1e-6, "another DQ's tap moved the eye");

    // the cursor doubled doubles the eye
    Params doubled = rectangle_params(0.8, 0.06);
    doubled.strobe_delay_s.fill(0.45 * ui);
    codes.tap[3] = 15;
    near(lane_eye_height_v(doubled, pattern, codes, 3, 16, 156), 0.8, 1e-6, "lane eye of a doubled cursor");

    // the slicer samples half a UI after a late clock edge, so the even fold holds the odd bits that it samples
    Params late = params;
    late.slicer_sample_offset_s = 0.5 * ui;
    const Summer late_summer(late, pattern);
    const auto late_folds = fold_bits(late_summer, late, pattern, 3, {0.9 * ui, 15}, 257, 16, 156);
    check(!late_folds[0].labels.empty(), "the late even fold is empty");
    for (long label : late_folds[0].labels)
        check(label % 2 == 1, "the even fold holds bit " + std::to_string(label) + " of the clock edge");

    throws<MeasureError>([&] { lane_eye_height_v(shifted, pattern, codes, 3, 20, 21); }, "both ones and zeros",
                         "one bit");
    throws<MeasureError>([&] { fold_bits(summer, params, pattern, 3, timing, 257, 10, 300); }, "range",
                         "more than a repeat");
    throws<MeasureError>([&] { fold_bits(summer, params, pattern, 3, timing, 257, 20, 20); }, "range", "no bits");
}

// monitor and even data bits of one DQ over the given words, each pair (monitor bit j, data bit 2j)
struct MonitorCount {
    int ones = 0, zeros = 0, ones_high = 0, zeros_high = 0, data_errors = 0;
};

MonitorCount monitor_count(const Params& params, int ref_code, int words = 64)
{
    const Pattern pattern;
    LinkOptions options;
    options.jitter_rms_s = 0;
    Link link(params, pattern, options);
    for (int dq = 0; dq < dq_bits; ++dq) {
        link.set_tap(dq, 15);
        link.set_ref(dq, ref_code);
    }
    MonitorCount count;
    for (long m = 0; m < 4L * words; ++m) {
        link.sample_even(m, link.clk_e_time(m));
        link.sample_odd(m, link.clk_o_time(m));
        if ((m & 3) != 3 || m < 8)
            continue;
        const Word& word = link.last_word();
        for (int j = 0; j < 4; ++j) {
            const int data = static_cast<int>((word.data >> (8 * 3 + 2 * j)) & 1);
            const int monitor = static_cast<int>((word.monitor >> (4 * 3 + j)) & 1);
            (data ? count.ones : count.zeros) += 1;
            (data ? count.ones_high : count.zeros_high) += monitor;
        }
    }
    count.data_errors = static_cast<int>(link.decision_errors());
    return count;
}

void link_monitor()
{
    // ones at +0.23 V and zeros at -0.17 V with the matching tap, thresholds 3.8 mV a code
    Params params = rectangle_params(0.4, 0.06);
    params.strobe_delay_s.fill(0.45 * ui);
    params.noise_v_rms = 0;
    params.monitor_noise_v_rms = 0;
    params.monitor_offset_v = 0;
    params.monitor_kick_v = 0;
    const int below_ones = 60, above_zeros = 128 + 44;

    // 228 mV, 2 mV under the ones, repeats the data; the monitor's own offset of 5 mV moves it above them
    MonitorCount count = monitor_count(params, below_ones);
    check(count.ones > 20 && count.zeros > 20, "too few even bits");
    check(count.data_errors == 0, "data decisions wrong");
    check(count.ones_high == count.ones && count.zeros_high == 0, "monitor at 228 mV differs from the data");
    params.monitor_offset_v = 5e-3;
    count = monitor_count(params, below_ones);
    check(count.ones_high == 0 && count.zeros_high == 0, "monitor offset of 5 mV left a one above 233 mV");

    // the data slicer's offset does not reach the monitor
    params.monitor_offset_v = 0;
    params.slicer_offset_v = 5e-3;
    count = monitor_count(params, below_ones);
    check(count.ones_high == count.ones && count.zeros_high == 0, "the data slicer's offset moved the monitor");
    params.slicer_offset_v = 0;

    // -167.2 mV, 2.8 mV over the zeros, repeats the data; an offset of -5 mV puts it under them
    count = monitor_count(params, above_zeros);
    check(count.ones_high == count.ones && count.zeros_high == 0, "monitor at -167.2 mV differs from the data");
    params.monitor_offset_v = -5e-3;
    count = monitor_count(params, above_zeros);
    check(count.ones_high == count.ones && count.zeros_high == count.zeros, "monitor offset of -5 mV kept a zero low");

    // noise: the data path's own leaves the monitor alone, the monitor's flips about half the ones at 2 mV margin
    params.monitor_offset_v = 0;
    params.noise_v_rms = 20e-3;
    count = monitor_count(params, below_ones);
    check(count.data_errors == 0 && count.ones_high == count.ones && count.zeros_high == 0,
          "the data path's noise reached the monitor");
    params.noise_v_rms = 0;
    params.monitor_noise_v_rms = 20e-3;
    count = monitor_count(params, below_ones, 256);
    const double share = static_cast<double>(count.ones_high) / count.ones;
    near(share, 0.54, 0.1, "share of ones above the threshold with 20 mV of monitor noise");
    check(count.zeros_high == 0 && count.data_errors == 0, "monitor noise reached the zeros or the data");
}

void link_monitor_kick()
{
    // the thresholds of link_monitor, 2 mV under the ones at code 60 and 2.8 mV over the zeros at code -44
    Params params = rectangle_params(0.4, 0.06);
    params.strobe_delay_s.fill(0.45 * ui);
    params.noise_v_rms = 0;
    params.monitor_noise_v_rms = 0;
    params.monitor_offset_v = 0;
    const int below_ones = 60, above_zeros = 128 + 44;

    // 1.5 mV towards each decision leaves both margins
    params.monitor_kick_v = 1.5e-3;
    MonitorCount ones = monitor_count(params, below_ones), zeros = monitor_count(params, above_zeros);
    check(ones.ones > 20 && zeros.zeros > 20 && ones.data_errors == 0, "too few even bits or data wrong");
    check(ones.ones_high == ones.ones && ones.zeros_high == 0, "a term of 1.5 mV moved the monitor over the ones");
    check(zeros.ones_high == zeros.ones && zeros.zeros_high == 0, "a term of 1.5 mV moved the monitor under the zeros");

    // 3 mV raises the threshold over the ones and lowers it under the zeros, each on its own decision
    params.monitor_kick_v = 3e-3;
    ones = monitor_count(params, below_ones);
    zeros = monitor_count(params, above_zeros);
    check(ones.ones_high == 0 && ones.zeros_high == 0, "a term of 3 mV left a one above 231 mV");
    check(zeros.ones_high == zeros.ones && zeros.zeros_high == zeros.zeros, "a term of 3 mV kept a zero under -170.2 mV");

    // of the other sign it moves the threshold away from each decision, so neither flips
    params.monitor_kick_v = -3e-3;
    ones = monitor_count(params, below_ones);
    zeros = monitor_count(params, above_zeros);
    check(ones.ones_high == ones.ones && zeros.zeros_high == 0, "a term of -3 mV flipped the monitor");

    // the threshold function itself
    params.monitor_offset_v = 0.5e-3;
    params.monitor_kick_v = 20e-3;
    near(monitor_threshold(params, below_ones, 1), params.ref_level_v[below_ones] + 20.5e-3, 1e-12,
         "threshold beside a one");
    near(monitor_threshold(params, below_ones, 0), params.ref_level_v[below_ones] - 19.5e-3, 1e-12,
         "threshold beside a zero");
}

void lane_monitor_levels()
{
    // ones at +0.23 V and zeros at -0.17 V with the matching tap, as link_monitor
    Params params = rectangle_params(0.4, 0.06);
    params.strobe_delay_s.fill(0.45 * ui);
    params.monitor_offset_v = 1e-3;
    params.monitor_kick_v = 10e-3;
    const Pattern pattern;
    Codes codes;
    codes.tap.fill(15);
    std::vector<std::pair<long, int>> requests;
    for (long bit = 16; bit < 156; bit += 2)
        requests.emplace_back(bit, bit % 4 ? 60 : -44);
    const auto bits = lane_monitor_bits(params, pattern, codes, 3, requests);
    check(bits.size() == requests.size(), "one answer a bit");
    for (std::size_t n = 0; n < bits.size(); ++n) {
        const MonitorBit& bit = bits[n];
        const int sent = pattern.bit(3, bit.bit);
        check(bit.bit == requests[n].first && bit.code == requests[n].second, "bits out of order");
        check(bit.data == sent, "data decision differs from the bit sent at " + std::to_string(bit.bit));
        near(bit.level_v, sent ? 0.23 : -0.17, 1e-6, "level of bit " + std::to_string(bit.bit));
        const int index = bit.code < 0 ? 128 | -bit.code : bit.code;
        near(bit.threshold_v, params.ref_level_v[index] + 1e-3 + (sent ? 10e-3 : -10e-3), 1e-12, "threshold");
    }

    // an odd bit, or a code out of range, has no answer
    throws<MeasureError>([&] { lane_monitor_bits(params, pattern, codes, 3, {{17, 60}}); }, "not sampled by clk_e",
                         "odd bit");
    throws<MeasureError>([&] { lane_monitor_bits(params, pattern, codes, 3, {{16, 128}}); }, "code from -127 to 127",
                         "code out of range");
    throws<MeasureError>([&] { lane_monitor_bits(params, pattern, codes, 3, {{-2, 60}}); }, "a bit from 0",
                         "negative bit");
}

}

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> cases = {
        {"params_good", params_good},
        {"params_missing", params_missing},
        {"params_count", params_count},
        {"params_garbled", params_garbled},
        {"params_unknown", params_unknown},
        {"params_repeated", params_repeated},
        {"eye_known", eye_known},
        {"eye_worst_both_orders", eye_worst_both_orders},
        {"eye_garbled", eye_garbled},
        {"bathtub_noise", bathtub_noise},
        {"bathtub_jitter", bathtub_jitter},
        {"bathtub_worst_both_orders", bathtub_worst_both_orders},
        {"bathtub_garbled", bathtub_garbled},
        {"summer_fit", summer_fit},
        {"summer_fit_garbled", summer_fit_garbled},
        {"summer_linear", summer_linear},
        {"summer_limiting", summer_limiting},
        {"ideal_tap", ideal_tap},
        {"ones_level", ones_level_known},
        {"link_eye_synthetic", link_eye_synthetic},
        {"lane_eye_bits", lane_eye_bits},
        {"link_monitor", link_monitor},
        {"link_monitor_kick", link_monitor_kick},
        {"lane_monitor_levels", lane_monitor_levels},
    };
    int failures = 0;
    for (auto& [name, run] : cases) {
        if (argc > 1 && name != argv[1])
            continue;
        try {
            run();
            std::cout << name << ": pass\n";
        } catch (const Failure& failure) {
            std::cout << name << ": FAIL " << failure.what << "\n";
            ++failures;
        } catch (const std::exception& error) {
            std::cout << name << ": FAIL unexpected error " << error.what() << "\n";
            ++failures;
        }
    }
    return failures ? 1 : 0;
}
