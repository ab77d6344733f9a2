#pragma once

#include "params.hpp"

#include <vector>

namespace cliveq {

// summer output against pad voltage less VREF, linear between points and held beyond the ends
class Transfer {
public:
    Transfer(std::vector<double> input, std::vector<double> output);
    double operator()(double x) const;

private:
    std::vector<double> input_, output_;
};

// one pole driven by samples that are linear between steps, from a given start value
std::vector<double> one_pole(const std::vector<double>& input, double step, double tau, double start);

// the same pole in its steady state over a waveform that repeats after its last sample
std::vector<double> one_pole_periodic(const std::vector<double>& input, double step, double tau);

// summer output for the isolated one on the victim through pad, transfer and pole, on the pulse steps
std::vector<double> isolated_response(const Params& params, double tau);

struct SummerFit {
    double tau_s = 0;
    double rms_v = 0;
    double peak_v = 0;
};

SummerFit fit_summer(const Params& params);

}
