// Loop model measurements

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdlib>
#include <string>

namespace bosun::model {

namespace {

const double pi = std::acos(-1.0);

std::string show(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

void fft(std::vector<std::complex<double>>& data) {
    std::size_t size = data.size();
    for (std::size_t i = 1, j = 0; i < size; ++i) {
        std::size_t bit = size >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= size; length <<= 1) {
        std::complex<double> turn = std::polar(1.0, -2 * pi / length);
        for (std::size_t start = 0; start < size; start += length) {
            std::complex<double> w = 1;
            for (std::size_t k = 0; k < length / 2; ++k) {
                auto even = data[start + k];
                auto odd = data[start + k + length / 2] * w;
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= turn;
            }
        }
    }
}

}  // namespace

std::vector<PhaseSample> phase_errors(const std::vector<double>& ref, const std::vector<double>& feedback,
                                      double switching, double ref_period) {
    std::vector<PhaseSample> result;
    std::size_t next = 0;
    for (double edge : ref) {
        while (next < feedback.size() && feedback[next] < edge - ref_period / 2)
            ++next;
        if (next < feedback.size() && feedback[next] < edge + ref_period / 2)
            result.push_back({edge, feedback[next] - edge - switching});
    }
    return result;
}

double mean_error(const std::vector<PhaseSample>& errors, double from, double to) {
    double sum = 0;
    std::size_t count = 0;
    for (const PhaseSample& sample : errors)
        if (sample.time >= from && sample.time < to) {
            sum += sample.error;
            ++count;
        }
    if (count == 0)
        throw Error("no phase sample between " + show(from) + " and " + show(to) + " s");
    return sum / count;
}

double recovery_time(const std::vector<PhaseSample>& errors, double from, double centre, double tolerance) {
    double settled = -1;
    std::size_t after = 0;
    for (const PhaseSample& sample : errors) {
        if (sample.time < from)
            continue;
        ++after;
        bool inside = std::fabs(sample.error - centre) <= tolerance;
        if (!inside)
            settled = -1;
        else if (settled < 0)
            settled = sample.time;
    }
    if (after < 2)
        throw Error("fewer than two phase samples after " + show(from) + " s");
    if (settled < 0)
        throw Error("phase error still outside " + show(tolerance) + " s at the end of the run");
    return settled - from;
}

double tone_gain(const std::vector<double>& times, const std::vector<double>& input,
                 const std::vector<double>& output, double frequency) {
    if (times.size() != input.size() || times.size() != output.size())
        throw Error("tone gain needs as many input and output samples as times");
    if (!(frequency > 0))
        throw Error("tone frequency must be positive");

    // Keep whole tone periods from the first sample
    double whole = std::floor((times.back() - times[0]) * frequency) / frequency;
    if (whole * frequency < 2)
        throw Error("fewer than two tone periods in the samples");
    std::size_t used = 0;
    while (used < times.size() && times[used] - times[0] < whole - 1e-15)
        ++used;

    // Project both on the tone, with the output's mean taken out
    double mean = 0;
    for (std::size_t k = 0; k < used; ++k)
        mean += output[k] / used;
    std::complex<double> in = 0, out = 0;
    for (std::size_t k = 0; k < used; ++k) {
        auto turn = std::polar(1.0, -2 * pi * frequency * times[k]);
        in += input[k] * turn;
        out += (output[k] - mean) * turn;
    }
    if (std::abs(in) == 0)
        throw Error("the input carries no tone at " + show(frequency) + " Hz");
    return std::abs(out) / std::abs(in);
}

double bandwidth(const std::vector<double>& frequencies, const std::vector<double>& gains) {
    if (frequencies.size() != gains.size() || frequencies.size() < 2)
        throw Error("bandwidth needs at least two gains, one for each frequency");
    for (std::size_t k = 1; k < frequencies.size(); ++k)
        if (!(frequencies[k] > frequencies[k - 1]))
            throw Error("bandwidth frequencies must rise");
    const double corner = 1 / std::sqrt(2.0);
    if (gains.back() >= corner)
        throw Error("gain above -3 dB at the highest tone, " + show(frequencies.back()) + " Hz");
    if (gains.front() < corner)
        throw Error("gain below -3 dB at the lowest tone, " + show(frequencies.front()) + " Hz");

    // Take the last fall through the corner
    for (std::size_t k = frequencies.size() - 1; k > 0; --k)
        if (gains[k - 1] >= corner && gains[k] < corner) {
            double low = std::log(frequencies[k - 1]), high = std::log(frequencies[k]);
            double share = (gains[k - 1] - corner) / (gains[k - 1] - gains[k]);
            return std::exp(low + share * (high - low));
        }
    throw Error("no fall through -3 dB");
}

Worst largest(const std::vector<double>& values) {
    if (values.empty())
        throw Error("no values to take the largest of");
    Worst worst{values[0], 0};
    for (std::size_t k = 1; k < values.size(); ++k) {
        if (!std::isfinite(values[k]))
            throw Error("value " + std::to_string(k) + " is not finite");
        if (values[k] > worst.value)
            worst = {values[k], k};
    }
    if (!std::isfinite(worst.value))
        throw Error("value 0 is not finite");
    return worst;
}

Worst worst_window_pp(const std::vector<double>& edges, double period, std::size_t window, std::size_t stride) {
    if (window < 2 || stride < 1)
        throw Error("a window needs two edges and a stride of one");
    if (edges.size() < window)
        throw Error("fewer edges than one window (found " + std::to_string(edges.size()) + ")");
    for (std::size_t k = 1; k < edges.size(); ++k) {
        double gap = edges[k] - edges[k - 1];
        if (gap > 1.5 * period || gap < 0.5 * period)
            throw Error("edge missing or extra after " + show(edges[k - 1]) + " s");
    }

    std::vector<double> pp;
    for (std::size_t start = 0; start + window <= edges.size(); start += stride) {
        double low = 0, high = 0;
        for (std::size_t k = 0; k < window; ++k) {
            double error = edges[start + k] - edges[start] - k * period;
            low = std::min(low, error);
            high = std::max(high, error);
        }
        pp.push_back(high - low);
    }
    Worst worst = largest(pp);
    worst.index *= stride;
    return worst;
}

Spur largest_spur(const std::vector<double>& edges, double period, double min_offset) {
    std::size_t size = 1;
    while (2 * size <= edges.size())
        size *= 2;
    if (size < 256)
        throw Error("fewer than 256 edges for a spectrum (found " + std::to_string(edges.size()) + ")");
    for (std::size_t k = 1; k < size; ++k) {
        double gap = edges[k] - edges[k - 1];
        if (gap > 1.5 * period || gap < 0.5 * period)
            throw Error("edge missing or extra after " + show(edges[k - 1]) + " s");
    }

    // Phase in radians of the carrier, with its mean and slope taken out
    std::vector<double> phase(size);
    double sum_k = 0, sum_e = 0, sum_kk = 0, sum_ke = 0;
    for (std::size_t k = 0; k < size; ++k) {
        double error = edges[k] - edges[0] - k * period;
        phase[k] = error;
        sum_k += k;
        sum_e += error;
        sum_kk += double(k) * k;
        sum_ke += k * error;
    }
    double slope = (size * sum_ke - sum_k * sum_e) / (size * sum_kk - sum_k * sum_k);
    double offset = (sum_e - slope * sum_k) / size;

    // Flat-top window, so that a line between bins keeps its amplitude
    const double a[] = {0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368};
    std::vector<std::complex<double>> data(size);
    double window_sum = 0;
    for (std::size_t k = 0; k < size; ++k) {
        double x = 2 * pi * k / size;
        double w = a[0] - a[1] * std::cos(x) + a[2] * std::cos(2 * x) - a[3] * std::cos(3 * x) + a[4] * std::cos(4 * x);
        window_sum += w;
        data[k] = w * 2 * pi / period * (phase[k] - offset - slope * k);
    }
    fft(data);

    // A narrow phase modulation of peak beta gives sidebands of beta / 2
    Spur spur{-1e9, 0};
    double resolution = 1 / (size * period);
    for (std::size_t bin = 1; bin < size / 2; ++bin) {
        double frequency = bin * resolution;
        if (frequency < min_offset)
            continue;
        double beta = 2 * std::abs(data[bin]) / window_sum;
        double dbc = 20 * std::log10(std::max(beta / 2, 1e-30));
        if (dbc > spur.dbc)
            spur = {dbc, frequency};
    }
    if (spur.offset == 0)
        throw Error("no spectrum bin above " + show(min_offset) + " Hz");
    return spur;
}

double lock_time(const std::vector<Transition>& lock, double from) {
    double rise = -1;
    bool level = false;
    for (const Transition& change : lock) {
        level = change.level;
        if (change.level && change.time >= from)
            rise = change.time;
    }
    if (!level || rise < 0)
        throw Error("lock is not set at the end of the run");
    return rise - from;
}

int lock_losses(const std::vector<Transition>& lock, double from) {
    int losses = 0;
    for (const Transition& change : lock)
        losses += !change.level && change.time >= from;
    return losses;
}

double low_gear_k(const Loop& loop, int modulus, double from) {
    int steps = 0;
    for (const auto& [time, kick] : loop.trace().kicks)
        if (time >= from && kick != 0 && (steps == 0 || std::abs(kick) < steps))
            steps = std::abs(kick);
    return steps * modulus * loop.parameters().kick_unit_at(loop.codes().coarse);
}

}  // namespace bosun::model
