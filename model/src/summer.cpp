#include "summer.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace cliveq {

Transfer::Transfer(std::vector<double> input, std::vector<double> output)
    : input_(std::move(input)), output_(std::move(output))
{
}

double Transfer::operator()(double x) const
{
    if (x <= input_.front())
        return output_.front();
    if (x >= input_.back())
        return output_.back();
    const auto above = std::upper_bound(input_.begin(), input_.end(), x);
    const std::size_t i = static_cast<std::size_t>(above - input_.begin()) - 1;
    const double fraction = (x - input_[i]) / (input_[i + 1] - input_[i]);
    return output_[i] + fraction * (output_[i + 1] - output_[i]);
}

namespace {

// exact step of the pole for an input ramping from x0 to x1 over one step
struct PoleStep {
    double decay, lag;
    PoleStep(double step, double tau) : decay(std::exp(-step / tau)), lag(tau / step * (1 - std::exp(-step / tau)))
    {
        if (!(tau > 0) || !(step > 0))
            throw std::invalid_argument("the summer pole needs a positive time constant and step");
    }
    double operator()(double y, double x0, double x1) const { return x1 + (y - x0) * decay - (x1 - x0) * lag; }
};

}

std::vector<double> one_pole(const std::vector<double>& input, double step, double tau, double start)
{
    std::vector<double> output(input.size());
    if (input.empty())
        return output;
    const PoleStep pole(step, tau);
    output[0] = start;
    for (std::size_t n = 0; n + 1 < input.size(); ++n)
        output[n + 1] = pole(output[n], input[n], input[n + 1]);
    return output;
}

std::vector<double> one_pole_periodic(const std::vector<double>& input, double step, double tau)
{
    const std::size_t count = input.size();
    std::vector<double> output(count);
    if (count == 0)
        return output;
    const PoleStep pole(step, tau);
    auto next = [&](std::size_t n) { return input[(n + 1) % count]; };

    // the end of a period is linear in its start, so the fixed point follows from one pass from zero
    double y = 0;
    for (std::size_t n = 0; n < count; ++n)
        y = pole(y, input[n], next(n));
    y /= 1 - std::exp(-static_cast<double>(count) * step / tau);

    for (std::size_t n = 0; n < count; ++n) {
        output[n] = y;
        y = pole(y, input[n], next(n));
    }
    return output;
}

std::vector<double> isolated_response(const Params& params, double tau)
{
    const Transfer transfer(params.summer_input_v, params.summer_output_v);
    const double zero = params.pad_zero_v - params.vref_v;
    std::vector<double> drive(params.pad_victim_v.size());
    for (std::size_t i = 0; i < drive.size(); ++i)
        drive[i] = transfer(zero + params.pad_victim_v[i]);
    return one_pole(drive, params.pulse_step_s, tau, transfer(zero));
}

SummerFit fit_summer(const Params& params)
{
    const auto& measured = params.pulse_victim_v;
    SummerFit fit;
    for (double v : measured)
        fit.peak_v = std::max(fit.peak_v, std::fabs(v));

    // error over the span where the measured pulse is at least 2% of its peak
    std::size_t first = 0, last = measured.size() - 1;
    if (fit.peak_v > 0) {
        first = measured.size();
        for (std::size_t i = 0; i < measured.size(); ++i)
            if (std::fabs(measured[i]) >= 0.02 * fit.peak_v) {
                first = std::min(first, i);
                last = i;
            }
    }
    auto error = [&](double log_tau) {
        const std::vector<double> response = isolated_response(params, std::exp(log_tau));
        double sum = 0;
        for (std::size_t i = first; i <= last; ++i)
            sum += std::pow(response[i] - params.summer_zero_v - measured[i], 2);
        return std::sqrt(sum / static_cast<double>(last - first + 1));
    };

    // a dead channel leaves the pole undetermined, so it is put at one pulse step
    if (fit.peak_v == 0) {
        fit.tau_s = params.pulse_step_s;
        fit.rms_v = error(std::log(fit.tau_s));
        return fit;
    }

    // log grid from a tenth of a pulse step to two UI, then golden section around the best point
    const double low = std::log(params.pulse_step_s / 10), high = std::log(2 * params.ui_s);
    constexpr int grid = 48;
    int best = 0;
    std::vector<double> errors(grid + 1);
    for (int i = 0; i <= grid; ++i) {
        errors[i] = error(low + (high - low) * i / grid);
        if (errors[i] < errors[best])
            best = i;
    }
    double a = low + (high - low) * std::max(best - 1, 0) / grid;
    double b = low + (high - low) * std::min(best + 1, grid) / grid;
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double c = b - ratio * (b - a), d = a + ratio * (b - a);
    double error_c = error(c), error_d = error(d);
    for (int n = 0; n < 40; ++n) {
        if (error_c < error_d) {
            b = d;
            d = c;
            error_d = error_c;
            c = b - ratio * (b - a);
            error_c = error(c);
        } else {
            a = c;
            c = d;
            error_c = error_d;
            d = a + ratio * (b - a);
            error_d = error(d);
        }
    }
    const double centre = (a + b) / 2;
    fit.tau_s = std::exp(centre);
    fit.rms_v = error(centre);
    if (errors[best] < fit.rms_v) {
        fit.tau_s = std::exp(low + (high - low) * best / grid);
        fit.rms_v = errors[best];
    }
    return fit;
}

}
