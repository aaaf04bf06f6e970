// Oscillator and detector noise

#include "noise.hpp"
#include "meas.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace bosun {

namespace {

const double pi = std::acos(-1.0);

Error at(const std::string& path, std::size_t line, const std::string& what) {
    return Error(path + ":" + std::to_string(line) + ": " + what);
}

}  // namespace

std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t width, bool header) {
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open file");
    std::vector<std::vector<double>> rows;
    std::string text;
    std::size_t line = 0;
    while (std::getline(in, text)) {
        ++line;
        if (in.eof())
            throw at(path, line, "file ends in the middle of a row");
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (header && line == 1)
            continue;
        if (fields.empty())
            continue;
        if (fields.size() != width)
            throw at(path, line, "expected " + std::to_string(width) + " fields, found " +
                                     std::to_string(fields.size()));
        std::vector<double> row;
        for (std::size_t i = 0; i < fields.size(); ++i) {
            char* end = nullptr;
            double value = std::strtod(fields[i].c_str(), &end);
            if (end == fields[i].c_str() || *end != '\0' || !std::isfinite(value))
                throw at(path, line, "field " + std::to_string(i + 1) + " ('" + fields[i] + "') is not a number");
            row.push_back(value);
        }
        rows.push_back(row);
    }
    if (rows.empty())
        throw Error(path + ": no rows of data");
    return rows;
}

std::vector<SwitchShift> switch_shifts(const std::vector<double>& rising, const std::vector<double>& switches) {
    if (switches.size() < 2)
        throw Error("fewer than two switches");
    for (std::size_t k = 1; k < switches.size(); ++k)
        if (!(switches[k] > switches[k - 1]))
            throw Error("switch " + std::to_string(k) + " is not later than the one before");
    if (rising.size() < 4)
        throw Error("fewer than four rising edges");

    // Take a rough period from the median interval
    std::vector<double> intervals;
    for (std::size_t i = 1; i < rising.size(); ++i)
        intervals.push_back(rising[i] - rising[i - 1]);
    std::nth_element(intervals.begin(), intervals.begin() + intervals.size() / 2, intervals.end());
    const double rough = intervals[intervals.size() / 2];

    // Fit each run between switches to a line in the edge index
    struct Line {
        double start, period;
    };
    const double spacing = switches[1] - switches[0];
    auto fit = [&](double from, double to) {
        double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (std::size_t i = 0; i < rising.size(); ++i)
            if (rising[i] >= from && rising[i] <= to) {
                double x = double(i), y = rising[i] - rising.front();
                n += 1;
                sx += x;
                sy += y;
                sxx += x * x;
                sxy += x * y;
            }
        if (n < 3)
            throw Error("fewer than three edges between " + std::to_string(from) + " and " + std::to_string(to) + " s");
        double period = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        return Line{rising.front() + (sy - period * sx) / n, period};
    };
    std::vector<Line> lines;
    lines.push_back(fit(switches.front() - spacing, switches.front() - 0.3 * rough));
    for (std::size_t k = 0; k < switches.size(); ++k) {
        double end = k + 1 < switches.size() ? switches[k + 1] - 0.3 * rough : switches[k] + spacing;
        lines.push_back(fit(switches[k] + 1.5 * rough, end));
    }
    if (rising.back() < switches.back() + spacing - rough)
        throw Error("the run ends before the last switch's interval does");

    // Meet each switch's edge index from both sides
    std::vector<SwitchShift> result;
    for (std::size_t k = 0; k < switches.size(); ++k) {
        const Line& before = lines[k];
        const Line& after = lines[k + 1];
        double index = (switches[k] - before.start) / before.period;
        auto edge = std::upper_bound(rising.begin(), rising.end(), switches[k]);
        if (edge == rising.begin())
            throw Error("no edge before switch " + std::to_string(k));
        double since = switches[k] - *(edge - 1);
        result.push_back({k, switches[k], std::fmod(since / before.period, 1.0),
                          after.start + after.period * index - switches[k], before.period, after.period});
    }
    return result;
}

Isf impulse_sensitivity(const std::vector<double>& kicked, const std::vector<double>& reference,
                        const std::vector<Kick>& kicks) {
    if (kicks.empty())
        throw Error("no kicks");
    if (reference.size() < 4)
        throw Error("fewer than four reference edges");
    if (kicked.size() != reference.size())
        throw Error("the kicked run has " + std::to_string(kicked.size()) + " rising edges and the reference " +
                    std::to_string(reference.size()));
    for (std::size_t k = 1; k < kicks.size(); ++k)
        if (!(kicks[k].time > kicks[k - 1].time))
            throw Error("kick " + std::to_string(kicks[k].index) + " is not later than the one before");

    // Take the period from the reference edges over the kicks
    Isf result{};
    auto first = std::lower_bound(reference.begin(), reference.end(), kicks.front().time);
    auto last = std::lower_bound(reference.begin(), reference.end(), kicks.back().time);
    if (first == reference.begin() || last == reference.end() || last - first < 1)
        throw Error("the reference edges do not span the kicks");
    result.period = (*last - *first) / double(last - first);
    const double period = result.period;

    std::vector<double> difference(reference.size());
    for (std::size_t i = 0; i < reference.size(); ++i) {
        difference[i] = kicked[i] - reference[i];
        if (std::fabs(difference[i]) > period / 4)
            throw Error("edge " + std::to_string(i) + " of the kicked run is a quarter period or more off the reference");
    }

    // Average the edge difference over a window; a window without an edge fails
    auto window_mean = [&](double from, double to) {
        double sum = 0;
        std::size_t count = 0;
        for (std::size_t i = 0; i < reference.size(); ++i)
            if (reference[i] >= from && reference[i] <= to) {
                sum += difference[i];
                ++count;
            }
        if (count == 0)
            throw Error("no edge between " + std::to_string(from) + " and " + std::to_string(to) + " s");
        return sum / count;
    };

    double before = window_mean(kicks.front().time - 3 * period, kicks.front().time - 0.3 * period);
    result.floor = std::fabs(before);
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const Kick& kick = kicks[k];
        if (!(kick.charge != 0))
            throw Error("kick " + std::to_string(kick.index) + " has no charge");
        double end = k + 1 < kicks.size() ? kicks[k + 1].time : reference.back() + 0.1 * period;
        double after = window_mean(kick.time + 1.5 * period, end - 0.3 * period);
        auto edge = std::upper_bound(reference.begin(), reference.end(), kick.time);
        double since = kick.time - *(edge - 1);
        KickResult row;
        row.index = kick.index;
        row.node = kick.node;
        row.time = kick.time;
        row.theta = 2 * pi * std::fmod(since / period, 1.0);
        row.shift = after - before;
        row.sensitivity = -2 * pi * row.shift / (period * kick.charge);
        result.kicks.push_back(row);
        before = after;
    }
    return result;
}

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double top) {
    if (frequency.size() != density.size())
        throw Error("frequency and density differ in length");

    // Solve the 2 x 2 normal equations of sum ((w + c / f) / S - 1)^2
    double a = 0, b = 0, c = 0, p = 0, q = 0;
    std::size_t used = 0;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        if (!(frequency[i] > 0) || !(density[i] > 0))
            throw Error("a noise density or frequency is not positive");
        if (frequency[i] > top)
            continue;
        double u = 1 / density[i], v = 1 / (frequency[i] * density[i]);
        a += u * u;
        b += u * v;
        c += v * v;
        p += u;
        q += v;
        ++used;
    }
    if (used < 3)
        throw Error("fewer than three noise points to fit");
    double determinant = a * c - b * b;
    if (!(std::fabs(determinant) > 0))
        throw Error("the noise points do not separate white and flicker parts");
    NoiseFit fit{(p * c - q * b) / determinant, (a * q - b * p) / determinant};

    // A part that fits below zero is taken as absent and the other refitted alone
    if (fit.white < 0)
        fit = {0, q / c};
    else if (fit.flicker < 0)
        fit = {p / a, 0};
    return fit;
}

double PhaseNoise::at(double frequency) const {
    double omega = 2 * pi * frequency;
    return 10 * std::log10((white + flicker / frequency) / (omega * omega) / 2);
}

PhaseNoise phase_noise(const std::vector<KickNoise>& kicks, double period, double vdd) {
    if (kicks.empty())
        throw Error("no kicks");
    if (!(period > 0) || !(vdd > 0))
        throw Error("the period and supply must be positive");

    // Group the kicks by node, in order of phase
    std::map<int, std::vector<const KickNoise*>> nodes;
    for (const auto& kick : kicks) {
        if (!(kick.capacitance > 0))
            throw Error("a node capacitance is not positive");
        if (!(kick.theta >= 0 && kick.theta < 2 * pi))
            throw Error("a kick phase is outside 0 to 2 pi");
        nodes[kick.node].push_back(&kick);
    }

    PhaseNoise result{};
    double gamma_square = 0, gamma_sum = 0, weights = 0;
    for (auto& node : nodes) {
        auto& list = node.second;
        if (list.size() < 4)
            throw Error("node " + std::to_string(node.first) + " has fewer than four kicks");
        std::sort(list.begin(), list.end(), [](const KickNoise* a, const KickNoise* b) { return a->theta < b->theta; });

        // Weight each kick by half the phase to either neighbour, around the cycle
        double white = 0, flicker = 0;
        const std::size_t count = list.size();
        for (std::size_t i = 0; i < count; ++i) {
            double next = list[(i + 1) % count]->theta + (i + 1 == count ? 2 * pi : 0);
            double previous = list[(i + count - 1) % count]->theta - (i == 0 ? 2 * pi : 0);
            double weight = (next - previous) / (4 * pi);
            const KickNoise& kick = *list[i];
            white += weight * kick.sensitivity * kick.sensitivity * kick.noise.white;
            flicker += weight * kick.sensitivity * std::sqrt(kick.noise.flicker);
            double gamma = kick.sensitivity * kick.capacitance * vdd;
            gamma_square += weight * gamma * gamma;
            gamma_sum += weight * gamma;
            weights += weight;
        }
        result.white += white;
        result.flicker += flicker * flicker;
    }
    result.gamma_rms = std::sqrt(gamma_square / weights);
    result.gamma_dc = gamma_sum / weights;

    // White FM: the phase diffuses by white / 2 rad^2 per second
    double omega = 2 * pi / period;
    result.period_jitter = std::sqrt(result.white * period / 2) / omega;
    result.corner = result.white > 0 ? result.flicker / result.white : 0;
    return result;
}

}  // namespace bosun
