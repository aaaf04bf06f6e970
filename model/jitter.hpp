// Random jitter of the locked loop
#pragma once

#include "loop.hpp"

#include <cstddef>
#include <random>
#include <string>
#include <vector>

namespace bosun::model {

// Device-noise figures appended to the parameter file, in seconds rms
struct NoiseFigures {
    double dco_period_jitter = 0;
    double detector_noise = 0;
};

NoiseFigures read_noise_figures(const std::string& path);

// The parameter file without the noise keys, for a reader that does not know them
Parameters read_parameters_without_noise(const std::string& path);

// One-sided power spectral density by Welch's method, Hann windows of `segment` samples (a power
// of two) with half overlap, each segment's mean removed
struct Spectrum {
    double resolution = 0;
    std::vector<double> frequency, density;
};

Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment);

// Integral of the density over the bins whose centres lie in [from, to]
double integrate(const Spectrum& spectrum, double from, double to);

// Fractional frequency noise with a one-sided density of `level` / f, from a sum of first-order
// processes with corners every half decade between `lowest` and a quarter of the update rate
class FlickerFm {
public:
    FlickerFm(double level, double step, double lowest, unsigned long seed);
    double next();

private:
    std::vector<double> decay, drive, state;
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};
};

// The DCO's time error against an ideal grid of `period`, one sample an edge
std::vector<double> time_error(const std::vector<double>& edges, double period);

int jitter_command(int argc, char** argv);

}  // namespace bosun::model
