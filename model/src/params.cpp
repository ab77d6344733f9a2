#include "params.hpp"
#include "summer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace cliveq {

namespace {

struct Field {
    int count;  // 0 for a row of any length of at least two
    std::function<void(Params&, const std::vector<double>&)> store;
};

template <std::size_t N>
void copy_row(std::array<double, N>& to, const std::vector<double>& from)
{
    std::copy(from.begin(), from.end(), to.begin());
}

const std::map<std::string, Field>& fields()
{
    static const std::map<std::string, Field> table = {
        {"ui_s", {1, [](Params& p, const auto& v) { p.ui_s = v[0]; }}},
        {"vdd_v", {1, [](Params& p, const auto& v) { p.vdd_v = v[0]; }}},
        {"vref_v", {1, [](Params& p, const auto& v) { p.vref_v = v[0]; }}},
        {"pulse_step_s", {1, [](Params& p, const auto& v) { p.pulse_step_s = v[0]; }}},
        {"pulse_victim_v", {0, [](Params& p, const auto& v) { p.pulse_victim_v = v; }}},
        {"pulse_aggressor_a_v", {0, [](Params& p, const auto& v) { p.pulse_aggressor_a_v = v; }}},
        {"pulse_aggressor_b_v", {0, [](Params& p, const auto& v) { p.pulse_aggressor_b_v = v; }}},
        {"summer_zero_v", {1, [](Params& p, const auto& v) { p.summer_zero_v = v[0]; }}},
        {"pad_zero_v", {1, [](Params& p, const auto& v) { p.pad_zero_v = v[0]; }}},
        {"pad_victim_v", {0, [](Params& p, const auto& v) { p.pad_victim_v = v; }}},
        {"pad_aggressor_a_v", {0, [](Params& p, const auto& v) { p.pad_aggressor_a_v = v; }}},
        {"pad_aggressor_b_v", {0, [](Params& p, const auto& v) { p.pad_aggressor_b_v = v; }}},
        {"summer_input_v", {0, [](Params& p, const auto& v) { p.summer_input_v = v; }}},
        {"summer_output_v", {0, [](Params& p, const auto& v) { p.summer_output_v = v; }}},
        {"tap_swing_v", {tap_codes, [](Params& p, const auto& v) { copy_row(p.tap_swing_v, v); }}},
        {"ref_level_v", {ref_codes, [](Params& p, const auto& v) { copy_row(p.ref_level_v, v); }}},
        {"strobe_delay_s", {strobe_codes, [](Params& p, const auto& v) { copy_row(p.strobe_delay_s, v); }}},
        {"clk_o_offset_s", {1, [](Params& p, const auto& v) { p.clk_o_offset_s = v[0]; }}},
        {"slicer_offset_v", {1, [](Params& p, const auto& v) { p.slicer_offset_v = v[0]; }}},
        {"slicer_resolve_s", {1, [](Params& p, const auto& v) { p.slicer_resolve_s = v[0]; }}},
        {"slicer_tau_s", {1, [](Params& p, const auto& v) { p.slicer_tau_s = v[0]; }}},
        {"slicer_sample_offset_s", {1, [](Params& p, const auto& v) { p.slicer_sample_offset_s = v[0]; }}},
        {"slicer_aperture_s", {1, [](Params& p, const auto& v) { p.slicer_aperture_s = v[0]; }}},
        {"latch_delay_s", {1, [](Params& p, const auto& v) { p.latch_delay_s = v[0]; }}},
        {"tap_settle_tau_s", {1, [](Params& p, const auto& v) { p.tap_settle_tau_s = v[0]; }}},
        {"noise_v_rms", {1, [](Params& p, const auto& v) { p.noise_v_rms = v[0]; }}},
        {"monitor_offset_v", {1, [](Params& p, const auto& v) { p.monitor_offset_v = v[0]; }}},
        {"monitor_kick_v", {1, [](Params& p, const auto& v) { p.monitor_kick_v = v[0]; }}},
        {"monitor_noise_v_rms", {1, [](Params& p, const auto& v) { p.monitor_noise_v_rms = v[0]; }}},
        {"bias_wake_s", {1, [](Params& p, const auto& v) { p.bias_wake_s = v[0]; }}},
    };
    return table;
}

bool parse_number(const std::string& word, double& value)
{
    const char* start = word.c_str();
    char* end = nullptr;
    value = std::strtod(start, &end);
    return end != start && *end == '\0' && std::isfinite(value);
}

}

Params parse_params(const std::string& text, const std::string& source)
{
    Params params;
    std::map<std::string, int> seen;
    std::istringstream lines(text);
    std::string line;
    int number = 0;

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        std::istringstream words(line);
        std::string name;
        if (!(words >> name) || name[0] == '#')
            continue;
        if (seen.count(name))
            throw ParamsError(where + ": " + name + " is given again (first on line " + std::to_string(seen[name]) + ")");
        seen[name] = number;

        std::vector<std::string> values;
        for (std::string word; words >> word;)
            values.push_back(word);

        if (name == "corner") {
            if (values.size() != 1)
                throw ParamsError(where + ": corner takes one name, found " + std::to_string(values.size()) + " values");
            params.corner = values[0];
            continue;
        }

        auto field = fields().find(name);
        if (field == fields().end())
            throw ParamsError(where + ": unknown name " + name);
        const int count = field->second.count;
        if (count == 0 ? values.size() < 2 : values.size() != static_cast<std::size_t>(count))
            throw ParamsError(where + ": " + name + " takes " + (count == 0 ? "at least 2" : std::to_string(count)) +
                              " values, found " + std::to_string(values.size()));

        std::vector<double> numbers(values.size());
        for (std::size_t i = 0; i < values.size(); ++i)
            if (!parse_number(values[i], numbers[i]))
                throw ParamsError(where + ": value " + std::to_string(i + 1) + " of " + name + " is not a number: '" +
                                  values[i] + "'");
        field->second.store(params, numbers);
    }

    // presence and shape
    std::vector<std::string> missing;
    if (!seen.count("corner"))
        missing.push_back("corner");
    for (const auto& [name, field] : fields())
        if (!seen.count(name))
            missing.push_back(name);
    if (!missing.empty()) {
        std::string list;
        for (const auto& name : missing)
            list += (list.empty() ? "" : ", ") + name;
        throw ParamsError(source + ": missing " + list);
    }

    auto line_of = [&](const std::string& name) { return source + ":" + std::to_string(seen[name]); };
    const std::size_t length = params.pulse_victim_v.size();
    for (const auto& [name, row] : {std::pair{"pulse_aggressor_a_v", &params.pulse_aggressor_a_v},
                                    std::pair{"pulse_aggressor_b_v", &params.pulse_aggressor_b_v},
                                    std::pair{"pad_victim_v", &params.pad_victim_v},
                                    std::pair{"pad_aggressor_a_v", &params.pad_aggressor_a_v},
                                    std::pair{"pad_aggressor_b_v", &params.pad_aggressor_b_v}})
        if (row->size() != length)
            throw ParamsError(line_of(name) + ": " + name + " has " + std::to_string(row->size()) +
                              " values, pulse_victim_v has " + std::to_string(length));
    if (params.summer_output_v.size() != params.summer_input_v.size())
        throw ParamsError(line_of("summer_output_v") + ": summer_output_v has " +
                          std::to_string(params.summer_output_v.size()) + " values, summer_input_v has " +
                          std::to_string(params.summer_input_v.size()));
    for (std::size_t i = 1; i < params.summer_input_v.size(); ++i)
        if (!(params.summer_input_v[i] > params.summer_input_v[i - 1]))
            throw ParamsError(line_of("summer_input_v") + ": summer_input_v must rise, but value " +
                              std::to_string(i + 1) + " does not");

    const std::pair<const char*, double> positive[] = {
        {"ui_s", params.ui_s}, {"pulse_step_s", params.pulse_step_s}, {"slicer_resolve_s", params.slicer_resolve_s},
        {"slicer_tau_s", params.slicer_tau_s}, {"tap_settle_tau_s", params.tap_settle_tau_s}};
    for (const auto& [name, value] : positive)
        if (!(value > 0))
            throw ParamsError(line_of(name) + ": " + name + " must be positive");
    const std::pair<const char*, double> not_negative[] = {
        {"slicer_aperture_s", params.slicer_aperture_s}, {"latch_delay_s", params.latch_delay_s},
        {"noise_v_rms", params.noise_v_rms}, {"monitor_noise_v_rms", params.monitor_noise_v_rms},
        {"bias_wake_s", params.bias_wake_s}};
    for (const auto& [name, value] : not_negative)
        if (value < 0)
            throw ParamsError(line_of(name) + ": " + name + " must not be negative");

    // summer pole from the block's own pulse
    const SummerFit fit = fit_summer(params);
    params.summer_tau_s = fit.tau_s;
    params.summer_fit_rms_v = fit.rms_v;
    const bool dead = fit.peak_v == 0 && std::all_of(params.pad_victim_v.begin(), params.pad_victim_v.end(),
                                                      [](double v) { return v == 0; });
    if (!dead && !(fit.rms_v <= 0.1 * fit.peak_v)) {
        char text[240];
        std::snprintf(text, sizeof text,
                      ": the summer chain does not describe pulse_victim_v, fit error %.3g mV rms at tau %.3g ps "
                      "against a pulse peak of %.3g mV (limit 10%%)",
                      fit.rms_v * 1e3, fit.tau_s * 1e12, fit.peak_v * 1e3);
        throw ParamsError(source + text);
    }
    return params;
}

Params read_params(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw ParamsError(path + ": cannot open the parameter file");
    std::stringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path);
}

}
