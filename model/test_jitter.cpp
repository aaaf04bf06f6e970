// Tests of the random jitter estimate

#include "jitter.hpp"
#include "test_checks.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <string>

using namespace bosun::model;
using namespace bosun::model::testing;

namespace {

const double pi = std::acos(-1.0);

// A 20 ps tone at 1 MHz in band and a 50 ps tone at 60 MHz above it, sampled at 1 GHz
void test_integration() {
    const double rate = 1e9;
    const std::size_t segment = 1 << 16;
    std::vector<double> samples(4 * segment);
    for (std::size_t i = 0; i < samples.size(); ++i) {
        double t = double(i) / rate;
        samples[i] = 20e-12 * std::sin(2 * pi * 1.0e6 * t) + 50e-12 * std::sin(2 * pi * 60e6 * t + 0.3);
    }
    Spectrum spectrum = welch(samples, rate, segment);
    near("bin width", spectrum.resolution, rate / segment, 1e-9);
    near("in-band rms is the tone's", std::sqrt(integrate(spectrum, 100e3, 25e6)), 20e-12 / std::sqrt(2.0), 0.2e-12);
    near("both tones in the whole band", std::sqrt(integrate(spectrum, 2 * spectrum.resolution, 5e8)),
         std::sqrt(200e-24 + 1250e-24), 2.5e-12);

    // White noise keeps its variance over the whole band
    std::mt19937_64 random(3);
    std::normal_distribution<double> gauss(0.0, 1e-12);
    for (auto& sample : samples)
        sample = gauss(random);
    Spectrum white = welch(samples, rate, segment);
    near("white noise keeps its variance", std::sqrt(integrate(white, 2 * white.resolution, 5e8)), 1e-12, 0.02e-12);
    near("white noise splits by bandwidth", integrate(white, 2 * white.resolution, 2.5e8) / 1e-24, 0.5, 0.02);

    fails("a band above the spectrum", [&] { integrate(white, 1e3 * white.resolution, 1e9); }, "above the spectrum");
    fails("too few samples", [&] { welch(std::vector<double>(100, 0.0), rate, 128); }, "fewer samples");
    fails("a segment not a power of two", [&] { welch(samples, rate, 1000); }, "power of two");
}

// Flicker FM follows level / f between its corners
void test_flicker() {
    const double step = 20e-9, level = 1e-20;
    FlickerFm flicker(level, step, 1e3, 5);
    std::vector<double> samples(1 << 20);
    for (auto& sample : samples)
        sample = flicker.next();
    Spectrum spectrum = welch(samples, 1 / step, 1 << 16);
    for (double frequency : {30e3, 300e3, 3e6}) {
        double band = integrate(spectrum, frequency / 1.5, frequency * 1.5);
        double want = level * std::log(2.25);
        near("flicker FM power in a band round " + std::to_string(int(frequency / 1e3)) + " kHz, relative",
             band / want, 1.0, 0.25);
    }
    fails("a corner above the rate", [&] { FlickerFm(level, step, 2e7, 1); }, "lowest corner");
}

// The two noise keys and their errors
void test_figures() {
    const std::string good = "build/jitter_figures.txt", missing = "build/jitter_missing.txt",
                      garbled = "build/jitter_garbled.txt";
    std::ofstream(good) << "corner = tt\n# noise\ndco_period_jitter_s = 1.5e-13\ndetector_noise_s = 6e-14\n";
    std::ofstream(missing) << "corner = tt\ndco_period_jitter_s = 1.5e-13\n";
    std::ofstream(garbled) << "dco_period_jitter_s = 1.5e-13\ndetector_noise_s = 6.O0e-14\n";
    NoiseFigures figures = read_noise_figures(good);
    near("DCO period jitter", figures.dco_period_jitter, 1.5e-13, 1e-25);
    near("detector noise", figures.detector_noise, 6e-14, 1e-25);
    fails("a missing key", [&] { read_noise_figures(missing); }, "jitter_missing.txt: no detector_noise_s");
    fails("a garbled value", [&] { read_noise_figures(garbled); }, "jitter_garbled.txt:2: '6.O0e-14' is not");
    fails("no file", [&] { read_noise_figures("build/no_such_file.txt"); }, "cannot open file");

    // A grid slip of half a period or more is refused
    fails("edges that slip", [&] { time_error({0, 1e-9, 2.6e-9}, 1e-9); }, "slip from the grid");
    auto error = time_error({0, 1.01e-9, 1.98e-9}, 1e-9);
    near("time error of an early edge", error[2], -0.02e-9, 1e-18);
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void()>> groups = {
        {"integration", test_integration}, {"flicker", test_flicker}, {"figures", test_figures}};
    return run_groups(groups, argc, argv);
}
