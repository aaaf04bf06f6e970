// Random jitter of the locked loop

#include "jitter.hpp"
#include "analysis.hpp"
#include "scenarios.hpp"

#include <unistd.h>

#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <sstream>

namespace bosun::model {

namespace {

const double pi = std::acos(-1.0);
const char* const noise_keys[] = {"dco_period_jitter_s", "detector_noise_s"};

bool noise_key(const std::string& word) {
    for (const char* key : noise_keys)
        if (word == key)
            return true;
    return false;
}

void fft(std::vector<std::complex<double>>& data) {
    const std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> unit = std::polar(1.0, -2 * pi / double(length));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                auto a = data[start + k], b = data[start + k + length / 2] * w;
                data[start + k] = a + b;
                data[start + k + length / 2] = a - b;
                w *= unit;
            }
        }
    }
}

}  // namespace

NoiseFigures read_noise_figures(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");
    NoiseFigures figures;
    bool seen[2] = {false, false};
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::string key, equals, value, extra;
        words >> key >> equals >> value;
        if (!noise_key(key))
            continue;
        std::string where = path + ":" + std::to_string(number);
        if (equals != "=" || value.empty() || (words >> extra))
            throw Error(where + ": expected '" + key + " = value'");
        char* end = nullptr;
        double number_value = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || !std::isfinite(number_value) || number_value < 0)
            throw Error(where + ": '" + value + "' is not a non-negative number");
        int index = key == noise_keys[0] ? 0 : 1;
        if (seen[index])
            throw Error(where + ": " + key + " given twice");
        seen[index] = true;
        (index == 0 ? figures.dco_period_jitter : figures.detector_noise) = number_value;
    }
    for (int index = 0; index < 2; ++index)
        if (!seen[index])
            throw Error(path + ": no " + noise_keys[index]);
    return figures;
}

Parameters read_parameters_without_noise(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");
    char name[] = "/tmp/bosun-parameters-XXXXXX";
    int handle = mkstemp(name);
    if (handle < 0)
        throw Error("cannot make a temporary parameter file");
    close(handle);

    // Keep every line but the noise keys, so that line numbers in errors still match
    {
        std::ofstream copy(name);
        std::string line;
        while (std::getline(file, line)) {
            std::istringstream words(line);
            std::string key;
            words >> key;
            copy << (noise_key(key) ? "" : line) << '\n';
        }
    }
    try {
        Parameters parameters = read_parameters(name);
        std::remove(name);
        return parameters;
    } catch (const Error& error) {
        std::remove(name);
        std::string text = error.what();
        auto at = text.find(name);
        if (at != std::string::npos)
            text.replace(at, std::string(name).size(), path);
        throw Error(text);
    }
}

Spectrum welch(const std::vector<double>& samples, double rate, std::size_t segment) {
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw Error("the Welch segment must be a power of two of at least 16");
    if (samples.size() < segment)
        throw Error("fewer samples (" + std::to_string(samples.size()) + ") than one segment (" +
                    std::to_string(segment) + ")");
    if (!(rate > 0))
        throw Error("the sample rate must be positive");

    std::vector<double> window(segment);
    double power = 0;
    for (std::size_t i = 0; i < segment; ++i) {
        window[i] = 0.5 - 0.5 * std::cos(2 * pi * double(i) / double(segment));
        power += window[i] * window[i];
    }

    Spectrum result;
    result.resolution = rate / double(segment);
    std::vector<double> sum(segment / 2 + 1, 0.0);
    std::size_t segments = 0;
    std::vector<std::complex<double>> data(segment);
    for (std::size_t start = 0; start + segment <= samples.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t i = 0; i < segment; ++i)
            mean += samples[start + i];
        mean /= double(segment);
        for (std::size_t i = 0; i < segment; ++i)
            data[i] = (samples[start + i] - mean) * window[i];
        fft(data);
        for (std::size_t k = 0; k <= segment / 2; ++k)
            sum[k] += std::norm(data[k]);
        ++segments;
    }

    // Scale to a one-sided density; the bins at 0 and at half the rate are not doubled
    for (std::size_t k = 0; k <= segment / 2; ++k) {
        double scale = (k == 0 || k == segment / 2 ? 1.0 : 2.0) / (rate * power * double(segments));
        result.frequency.push_back(double(k) * result.resolution);
        result.density.push_back(sum[k] * scale);
    }
    return result;
}

double integrate(const Spectrum& spectrum, double from, double to) {
    if (!(to > from) || !(from >= 0))
        throw Error("the band to integrate is empty or negative");
    if (spectrum.frequency.empty() || to > spectrum.frequency.back() + spectrum.resolution / 2)
        throw Error("the band reaches above the spectrum");
    if (from < 2 * spectrum.resolution)
        throw Error("the band starts below two bins of the spectrum");
    double total = 0;
    for (std::size_t k = 0; k < spectrum.frequency.size(); ++k)
        if (spectrum.frequency[k] >= from && spectrum.frequency[k] <= to)
            total += spectrum.density[k] * spectrum.resolution;
    return total;
}

FlickerFm::FlickerFm(double level, double step, double lowest, unsigned long seed) : random(seed) {
    if (!(level >= 0) || !(step > 0) || !(lowest > 0) || lowest * 4 * step >= 1)
        throw Error("flicker FM needs a level of zero or more and a lowest corner below a quarter of the rate");
    const double ratio = std::sqrt(10.0);
    for (double corner = lowest; corner <= 0.25 / step; corner *= ratio) {
        double a = std::exp(-2 * pi * corner * step);
        decay.push_back(a);
        drive.push_back(std::sqrt(level * std::log(ratio) * (1 - a * a)));
        state.push_back(0);
    }
}

double FlickerFm::next() {
    double sum = 0;
    for (std::size_t k = 0; k < state.size(); ++k) {
        state[k] = decay[k] * state[k] + drive[k] * gauss(random);
        sum += state[k];
    }
    return sum;
}

std::vector<double> time_error(const std::vector<double>& edges, double period) {
    if (edges.size() < 2)
        throw Error("fewer than two DCO edges");
    std::vector<double> error(edges.size());
    for (std::size_t i = 0; i < edges.size(); ++i) {
        error[i] = edges[i] - (edges.front() + double(i) * period);
        if (std::fabs(error[i]) > period / 2)
            throw Error("the DCO edges slip from the grid by half a period at edge " + std::to_string(i));
    }
    return error;
}

namespace {

const double ps = 1e-12;
const int modulus = 20;
const std::size_t segment = std::size_t(1) << 18;
const double band_low = 10e3, band_high = 25e6;

struct Source {
    const char* name;
    bool dco, detectors;
};

struct JitterRun {
    Spectrum spectrum;
    double rms = 0;
    int boosts = 0;
    bool held = false;
};

// Locked run at N = 20 with the chosen noise, long enough for four segments
JitterRun locked_jitter(const Parameters& parameters, const NoiseFigures& figures, const Source& source,
                        double flicker_level, unsigned long seed) {
    Noise noise;
    noise.seed = seed;
    noise.dco_jitter = source.dco ? figures.dco_period_jitter : 0;
    noise.detector_jitter = source.detectors ? figures.detector_noise : 0;
    Loop loop(parameters, noise, true);
    double first = warm_start(loop, modulus, 0, parameters.switch_a);
    const double ref = parameters.ref_period;
    const double period = ref / modulus;

    // Settle, then step one REF cycle at a time, moving the DCO's frequency by the flicker FM
    const long settle = 1000;
    const long cycles = long(4 * segment / modulus) + 2;
    FlickerFm flicker(source.dco ? flicker_level : 0, ref, 1e3, seed + 7919);
    for (long cycle = 1; cycle <= settle + cycles; ++cycle) {
        loop.run_until(first + double(cycle) * ref);
        if (source.dco && flicker_level > 0)
            loop.scale_periods(1 / (1 + flicker.next()));
    }

    const double from = first + double(settle) * ref;
    std::vector<double> edges;
    for (double edge : loop.trace().dco_edges)
        if (edge >= from)
            edges.push_back(edge);

    JitterRun run;
    run.spectrum = welch(time_error(edges, period), 1 / period, segment);
    run.rms = std::sqrt(integrate(run.spectrum, band_low, band_high));
    run.held = loop.codes().lock && lock_losses(loop.trace().lock, first) == 0;

    // Count kicks of four times the low-gear kick or more after the settling, each a boosted decision
    int smallest = 0;
    for (const auto& kick : loop.trace().kicks)
        if (kick.second != 0 && (smallest == 0 || std::abs(kick.second) < smallest))
            smallest = std::abs(kick.second);
    for (const auto& kick : loop.trace().kicks)
        if (kick.first >= from && smallest > 0 && std::abs(kick.second) >= 4 * smallest)
            ++run.boosts;
    return run;
}

double phase_noise_dbc(double time_density, double period) {
    double omega = 2 * pi / period;
    return 10 * std::log10(std::max(time_density, 1e-300) * omega * omega / 2);
}

int usage() {
    std::fprintf(stderr, "usage: bosun-model jitter PARAMETERS [--seed S] [--flicker-corner HZ] [--spectra FILE]\n");
    return 2;
}

}  // namespace

int jitter_command(int argc, char** argv) {
    if (argc < 3)
        return usage();
    unsigned long seed = 1;
    double corner = 0;
    std::string spectra;
    try {
        for (int i = 3; i < argc; i += 2) {
            std::string option = argv[i];
            if (i + 1 >= argc)
                return usage();
            std::string value = argv[i + 1];
            std::size_t used = 0;
            if (option == "--seed")
                seed = std::stoul(value, &used);
            else if (option == "--flicker-corner")
                corner = std::stod(value, &used);
            else if (option == "--spectra") {
                spectra = value;
                used = value.size();
            } else
                return usage();
            if (used != value.size() || !(corner >= 0))
                return usage();
        }
    } catch (const std::exception&) {
        return usage();
    }

    try {
        std::clock_t start = std::clock();
        const std::string path = argv[2];
        Parameters parameters = read_parameters_without_noise(path);
        NoiseFigures figures = read_noise_figures(path);
        const double period = parameters.ref_period / modulus;

        // White FM of a one-sided density 2 sigma^2 / T, and flicker FM above it below the corner
        const double white_level = 2 * figures.dco_period_jitter * figures.dco_period_jitter / period;
        const double flicker_level = white_level * corner;
        std::fprintf(stderr, "model: jitter: DCO %.4f ps a period%s, detectors %.4f ps a decision; "
                             "these are estimates from simulated sensitivities and device noise\n",
                     figures.dco_period_jitter / ps,
                     corner > 0 ? (", flicker corner " + std::to_string(corner / 1e3) + " kHz").c_str() : "",
                     figures.detector_noise / ps);

        const Source sources[] = {{"total", true, true}, {"dco", true, false}, {"detector", false, true},
                                  {"limit", false, false}};
        JitterRun runs[4];
        for (int k = 0; k < 4; ++k) {
            runs[k] = locked_jitter(parameters, figures, sources[k], flicker_level, seed);
            std::fprintf(stderr, "model: jitter: %-8s %.3f ps rms over 10 kHz to 25 MHz, %d boosted kicks, lock %s\n",
                         sources[k].name, runs[k].rms / ps, runs[k].boosts, runs[k].held ? "held" : "lost");
        }

        // Write the spectra by source, averaged over twenty log bands a decade
        if (!spectra.empty()) {
            std::ofstream file(spectra);
            file << "# phase noise by source in dBc/Hz at N = 20, 1 GHz, " << parameters.corner
                 << "; estimates from simulated sensitivities and device noise\n";
            file << "frequency dco_free dco_loop detector limit total\n";
            const Spectrum& grid = runs[0].spectrum;
            for (double low = band_low; low < band_high * 0.999; low *= std::pow(10.0, 0.05)) {
                double high = std::min(low * std::pow(10.0, 0.05), band_high);
                double sums[4] = {0, 0, 0, 0};
                int bins = 0;
                for (std::size_t i = 0; i < grid.frequency.size(); ++i)
                    if (grid.frequency[i] >= low && grid.frequency[i] < high) {
                        for (int k = 0; k < 4; ++k)
                            sums[k] += runs[k].spectrum.density[i];
                        ++bins;
                    }
                if (bins == 0)
                    continue;
                double centre = std::sqrt(low * high);
                double omega = 2 * pi * centre;
                double free_density = white_level * (1 + corner / centre) / (omega * omega);
                char row[160];
                std::snprintf(row, sizeof row, "%.6e %.3f %.3f %.3f %.3f %.3f\n", centre,
                              phase_noise_dbc(free_density, period), phase_noise_dbc(sums[1] / bins, period),
                              phase_noise_dbc(sums[2] / bins, period), phase_noise_dbc(sums[3] / bins, period),
                              phase_noise_dbc(sums[0] / bins, period));
                file << row;
            }
            if (!file.flush())
                throw Error("cannot write " + spectra);
        }

        std::fprintf(stderr, "model: jitter: four locked runs of %zu DCO periods (%.2f CPU-s)\n",
                     4 * segment, double(std::clock() - start) / CLOCKS_PER_SEC);
        std::printf("rj_ps = %.3f\n", runs[0].rms / ps);
        std::printf("rj_dco_ps = %.3f\n", runs[1].rms / ps);
        std::printf("rj_detector_ps = %.3f\n", runs[2].rms / ps);
        std::printf("rj_limit_cycle_ps = %.3f\n", runs[3].rms / ps);
        std::printf("rj_boosts = %d\n", runs[0].boosts);
        std::printf("rj_lock_held = %d\n", runs[0].held ? 1 : 0);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bosun-model: jitter: %s\n", error.what());
        return 1;
    }
}

}  // namespace bosun::model
