// Edge, period, duty, TIE, lock and phase measurements

#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace bosun {

namespace {

std::string show(double value) {
    std::ostringstream text;
    text.precision(6);
    text << value;
    return text.str();
}

Spread spread(const std::vector<double>& values) {
    Spread result{0.0, values.front(), values.front(), values.size()};
    for (double value : values) {
        result.mean += value / values.size();
        result.min = std::min(result.min, value);
        result.max = std::max(result.max, value);
    }
    return result;
}

// Signed offset of the edge nearest to t, edge minus t
double nearest(const std::vector<double>& edges, double t) {
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin())
        return *after - t;
    if (after == edges.end())
        return edges.back() - t;
    double late = *after - t;
    double early = *(after - 1) - t;
    return -early <= late ? early : late;
}

}  // namespace

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double level, Slope slope, double from, double to) {
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        bool was_high = value[i - 1] >= level;
        bool is_high = value[i] >= level;
        if (was_high == is_high)
            continue;
        if ((is_high && slope == Slope::falling) || (!is_high && slope == Slope::rising))
            continue;
        double t = time[i - 1] +
                   (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1]);
        if (t >= from && t <= to)
            found.push_back(t);
    }
    return found;
}

Spread period(const std::vector<double>& rising) {
    if (rising.size() < 2)
        throw Error("fewer than two rising edges (found " + std::to_string(rising.size()) + ")");
    std::vector<double> intervals;
    for (std::size_t k = 1; k < rising.size(); ++k)
        intervals.push_back(rising[k] - rising[k - 1]);
    return spread(intervals);
}

Spread duty(const std::vector<double>& rising, const std::vector<double>& falling) {
    if (rising.size() < 2)
        throw Error("fewer than two rising edges (found " + std::to_string(rising.size()) + ")");
    std::vector<double> ratios;
    for (std::size_t k = 1; k < rising.size(); ++k) {
        auto first = std::upper_bound(falling.begin(), falling.end(), rising[k - 1]);
        auto last = std::lower_bound(falling.begin(), falling.end(), rising[k]);
        if (last - first != 1)
            throw Error("cycle from " + show(rising[k - 1]) + " s has " +
                        std::to_string(last - first) + " falling edges, expected 1");
        ratios.push_back((*first - rising[k - 1]) / (rising[k] - rising[k - 1]));
    }
    return spread(ratios);
}

Tie tie(const std::vector<double>& edges, double period) {
    if (!(period > 0))
        throw Error("period must be positive");
    if (edges.size() < 2)
        throw Error("fewer than two edges (found " + std::to_string(edges.size()) + ")");

    // Check that every edge sits on the next grid point
    for (std::size_t k = 1; k < edges.size(); ++k) {
        double gap = edges[k] - edges[k - 1];
        if (gap > 1.5 * period)
            throw Error("edge missing after " + show(edges[k - 1]) + " s (gap " + show(gap) +
                        " s, more than 1.5 periods)");
        if (gap < 0.5 * period)
            throw Error("extra edge at " + show(edges[k]) + " s (gap " + show(gap) +
                        " s, less than half a period)");
    }

    // Measure from the grid, then take out the mean offset
    Tie result{{}, 0.0, 0.0};
    double mean = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        result.error.push_back(edges[k] - edges[0] - k * period);
        mean += result.error.back() / edges.size();
    }
    for (double& error : result.error)
        error -= mean;
    auto [low, high] = std::minmax_element(result.error.begin(), result.error.end());
    result.pp = *high - *low;
    for (double error : result.error)
        result.rms += error * error / edges.size();
    result.rms = std::sqrt(result.rms);
    return result;
}

Lock lock(const std::vector<double>& ref, const std::vector<double>& first,
          const std::vector<double>& second, std::size_t cycles, double tolerance) {
    if (cycles == 0)
        throw Error("lock needs at least one REF cycle");
    if (ref.size() < cycles)
        throw Error("fewer REF edges than cycles (found " + std::to_string(ref.size()) +
                    ", need " + std::to_string(cycles) + ")");
    if (first.empty() || second.empty())
        throw Error(std::string(first.empty() ? "first" : "second") + " feedback has no edges");

    const std::vector<double>* feedback[] = {&first, &second};
    Lock result{true, 0.0, 0, 0};
    bool seen = false;
    for (std::size_t k = ref.size() - cycles; k < ref.size(); ++k) {
        for (int signal = 0; signal < 2; ++signal) {
            double offset = nearest(*feedback[signal], ref[k]);
            if (std::fabs(offset) > tolerance)
                result.held = false;
            if (!seen || std::fabs(offset) > std::fabs(result.worst)) {
                result.worst = offset;
                result.signal = signal;
                result.cycle = k;
                seen = true;
            }
        }
    }
    return result;
}

std::vector<PhasePoint> phase(const std::vector<double>& ref, const std::vector<double>& feedback) {
    if (ref.empty())
        throw Error("REF has no edges");
    if (feedback.empty())
        throw Error("feedback has no edges");
    std::vector<PhasePoint> points;
    for (double t : ref)
        points.push_back({t, nearest(feedback, t)});
    return points;
}

}  // namespace bosun
