// Tests of the waveform measurements

#include "meas.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>

using namespace bosun;

namespace {

const double pi = std::acos(-1.0);
const double ps = 1e-12;
const double ns = 1e-9;
const double vdd = 1.8;
int failures = 0;

void check(const std::string& what, bool good) {
    std::printf("  %-64s %s\n", what.c_str(), good ? "ok" : "FAILED");
    if (!good)
        ++failures;
}

void near(const std::string& what, double got, double want, double tolerance = 1e-15) {
    bool good = std::fabs(got - want) <= tolerance;
    std::printf("  %-64s %s", what.c_str(), good ? "ok" : "FAILED");
    if (!good) {
        std::printf(" (got %.9g, want %.9g)", got, want);
        ++failures;
    }
    std::printf("\n");
}

void fails(const std::string& what, const std::function<void()>& action, const std::string& message) {
    try {
        action();
        check(what + " (no error raised)", false);
    } catch (const Error& error) {
        bool good = std::string(error.what()).find(message) != std::string::npos;
        check(what, good);
        if (!good)
            std::printf("    message was: %s\n", error.what());
    }
}

// Sampled trapezoid clock with its 50 % crossings at the given times
struct Wave {
    std::vector<double> time, value;
};

Wave clock(const std::vector<double>& rising, const std::vector<double>& falling, double rise,
           double fall, double end, double step = 5 * ps) {
    std::vector<std::pair<double, double>> corners{{0.0, 0.0}};
    std::size_t r = 0, f = 0;
    while (r < rising.size() || f < falling.size()) {
        if (f == falling.size() || (r < rising.size() && rising[r] < falling[f])) {
            corners.push_back({rising[r] - rise / 2, 0.0});
            corners.push_back({rising[r++] + rise / 2, vdd});
        } else {
            corners.push_back({falling[f] - fall / 2, vdd});
            corners.push_back({falling[f++] + fall / 2, 0.0});
        }
    }
    corners.push_back({end, corners.back().second});

    Wave wave;
    std::size_t segment = 0;
    for (std::size_t i = 0; i * step <= end; ++i) {
        double t = i * step;
        while (corners[segment + 1].first < t)
            ++segment;
        auto [t0, v0] = corners[segment];
        auto [t1, v1] = corners[segment + 1];
        wave.time.push_back(t);
        wave.value.push_back(v0 + (v1 - v0) * (t - t0) / (t1 - t0));
    }
    return wave;
}

// Evenly spaced edges, each moved by shift(k)
std::vector<double> grid(std::size_t count, double start, double period,
                         const std::function<double(std::size_t)>& shift) {
    std::vector<double> times;
    for (std::size_t k = 0; k < count; ++k)
        times.push_back(start + k * period + shift(k));
    return times;
}

std::vector<double> plus(const std::vector<double>& times, double offset) {
    std::vector<double> moved;
    for (double t : times)
        moved.push_back(t + offset);
    return moved;
}

void test_table() {
    std::string path = "meas_table_good.txt";
    std::ofstream(path) << " time            v(a)            V(Out)\n"
                           " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
                           " 1.00000000e-10\t9.00000000e-01  1.70000000e+00 \n"
                           " 2.00000000e-10  1.80000000e+00 -1.00000000e-03 \n";
    auto table = read_table(path);
    check("three columns read", table.names.size() == 3);
    check("three rows read", table.time().size() == 3);
    near("time of the last row", table.time()[2], 2e-10, 0);
    near("column found by name", table.column("v(a)")[1], 0.9, 0);
    near("name match ignores case", table.column("v(out)")[2], -1e-3, 0);
    fails("unknown column", [&] { table.column("v(b)"); }, path + ":1: no column 'v(b)'");
}

void test_edges() {
    // Rising crossings at 0.2 ns + k ns, falling at 0.6 ns + k ns, slow fall
    auto rising = grid(4, 0.2 * ns, 1 * ns, [](std::size_t) { return 0.0; });
    auto falling = plus(rising, 0.4 * ns);
    auto wave = clock(rising, falling, 40 * ps, 80 * ps, 4 * ns);
    const double all = INFINITY;

    auto up = edges(wave.time, wave.value, vdd / 2, Slope::rising, -all, all);
    auto down = edges(wave.time, wave.value, vdd / 2, Slope::falling, -all, all);
    auto both = edges(wave.time, wave.value, vdd / 2, Slope::both, -all, all);
    check("four rising edges", up.size() == 4);
    check("four falling edges", down.size() == 4);
    check("eight edges of both kinds", both.size() == 8);
    near("first rising edge at 0.2 ns", up[0], 0.2 * ns);
    near("last rising edge at 3.2 ns", up[3], 3.2 * ns);
    near("first falling edge at 0.6 ns", down[0], 0.6 * ns);
    near("both kinds alternate, rise first", both[0] - both[1], -0.4 * ns);

    // At a quarter of the swing the 40 ps rise and 80 ps fall move the edges apart
    auto low_up = edges(wave.time, wave.value, vdd / 4, Slope::rising, -all, all);
    auto low_down = edges(wave.time, wave.value, vdd / 4, Slope::falling, -all, all);
    near("rising edge at 25 % is 10 ps early", low_up[1], 1.2 * ns - 10 * ps);
    near("falling edge at 25 % is 20 ps late", low_down[1], 1.6 * ns + 20 * ps);

    auto window = edges(wave.time, wave.value, vdd / 2, Slope::rising, 1.2 * ns, 2.5 * ns);
    check("window keeps two edges", window.size() == 2);
    near("window starts at the edge on its bound", window[0], 1.2 * ns);
    check("level above the swing gives no edge",
          edges(wave.time, wave.value, 2.0, Slope::both, -all, all).empty());
}

void test_period() {
    const double all = INFINITY;
    auto measure = [&](const std::vector<double>& rising) {
        auto wave = clock(rising, plus(rising, 0.4 * ns), 40 * ps, 80 * ps, rising.back() + 1 * ns);
        return period(edges(wave.time, wave.value, vdd / 2, Slope::rising, -all, all));
    };

    auto steady = measure(grid(6, 0.2 * ns, 1 * ns, [](std::size_t) { return 0.0; }));
    near("steady clock mean period 1 ns", steady.mean, 1 * ns);
    near("steady clock min period 1 ns", steady.min, 1 * ns);
    near("steady clock max period 1 ns", steady.max, 1 * ns);
    check("five periods from six edges", steady.count == 5);

    // Long cycle first and short cycle last, then the other way round
    auto long_first = measure({0.2 * ns, 1.3 * ns, 2.3 * ns, 3.3 * ns, 4.2 * ns});
    near("long first: max 1.1 ns", long_first.max, 1.1 * ns);
    near("long first: min 0.9 ns", long_first.min, 0.9 * ns);
    near("long first: mean 1 ns", long_first.mean, 1 * ns);
    auto short_first = measure({0.2 * ns, 1.1 * ns, 2.1 * ns, 3.1 * ns, 4.2 * ns});
    near("short first: max 1.1 ns", short_first.max, 1.1 * ns);
    near("short first: min 0.9 ns", short_first.min, 0.9 * ns);

    fails("one edge has no period", [] { period({1 * ns}); }, "fewer than two rising edges (found 1)");
    fails("no edge has no period", [] { period({}); }, "found 0");
}

void test_duty() {
    const double all = INFINITY;
    auto measure = [&](const std::vector<double>& rising, const std::vector<double>& falling) {
        auto wave = clock(rising, falling, 40 * ps, 80 * ps, rising.back() + 1 * ns);
        return duty(edges(wave.time, wave.value, vdd / 2, Slope::rising, -all, all),
                    edges(wave.time, wave.value, vdd / 2, Slope::falling, -all, all));
    };

    // 40 % high: a swapped rise and fall would read 60 %
    auto rising = grid(5, 0.2 * ns, 1 * ns, [](std::size_t) { return 0.0; });
    auto even = measure(rising, plus(rising, 0.4 * ns));
    near("40 % duty mean", even.mean, 0.4, 1e-12);
    near("40 % duty min", even.min, 0.4, 1e-12);
    near("40 % duty max", even.max, 0.4, 1e-12);
    check("four cycles", even.count == 4);

    // One 30 % cycle and one 60 % cycle, in both orders
    auto wide_last = measure(rising, {0.5 * ns, 1.6 * ns, 2.6 * ns, 3.8 * ns, 4.6 * ns});
    near("narrow first: min 0.3", wide_last.min, 0.3, 1e-12);
    near("narrow first: max 0.6", wide_last.max, 0.6, 1e-12);
    near("narrow first: mean 0.425", wide_last.mean, 0.425, 1e-12);
    auto wide_first = measure(rising, {0.8 * ns, 1.6 * ns, 2.6 * ns, 3.5 * ns, 4.6 * ns});
    near("wide first: min 0.3", wide_first.min, 0.3, 1e-12);
    near("wide first: max 0.6", wide_first.max, 0.6, 1e-12);

    fails("cycle with no falling edge", [] { duty({0.0, 1 * ns, 2 * ns}, {0.5 * ns}); },
          "cycle from 1e-09 s has 0 falling edges");
    fails("cycle with two falling edges",
          [] { duty({0.0, 1 * ns}, {0.3 * ns, 0.6 * ns}); }, "has 2 falling edges");
    fails("one edge has no cycle", [] { duty({0.0}, {0.5 * ns}); }, "fewer than two rising edges");
}

void test_tie() {
    const double all = INFINITY;

    // Sinusoidal error of 20 ps peak, eight cycles a turn, on a 1 ns clock
    auto sine = [](std::size_t k) { return 20 * ps * std::sin(2 * pi * k / 8); };
    auto rising = grid(32, 0.5 * ns, 1 * ns, sine);
    auto wave = clock(rising, plus(rising, 0.5 * ns), 40 * ps, 80 * ps, 33 * ns);
    auto measured = tie(edges(wave.time, wave.value, vdd / 2, Slope::rising, -all, all), 1 * ns);
    near("sine: peak-to-peak 40 ps", measured.pp, 40 * ps, 1e-16);
    near("sine: rms 20 ps / sqrt 2", measured.rms, 20 * ps / std::sqrt(2.0), 1e-16);
    near("sine: late edge gives positive error", measured.error[2], 20 * ps, 1e-16);
    near("sine: early edge gives negative error", measured.error[6], -20 * ps, 1e-16);

    // Falling edges carry the same error as the rising ones here
    auto falling = tie(edges(wave.time, wave.value, vdd / 2, Slope::falling, -all, all), 1 * ns);
    near("sine on falling edges: 40 ps", falling.pp, 40 * ps, 1e-16);

    // A 30 ps step halfway: -15 ps before it, +15 ps after it
    auto step = tie(grid(16, 0.5 * ns, 1 * ns, [](std::size_t k) { return k < 8 ? 0.0 : 30 * ps; }), 1 * ns);
    near("step: peak-to-peak 30 ps", step.pp, 30 * ps, 1e-16);
    near("step: error before it -15 ps", step.error[0], -15 * ps, 1e-16);
    near("step: error after it +15 ps", step.error[15], 15 * ps, 1e-16);

    // One edge 32 ps late among 16 moves the mean by 2 ps
    auto single = tie(grid(16, 0.5 * ns, 1 * ns, [](std::size_t k) { return k == 5 ? 32 * ps : 0.0; }), 1 * ns);
    near("single late edge: peak-to-peak 32 ps", single.pp, 32 * ps, 1e-16);
    near("single late edge: error +30 ps", single.error[5], 30 * ps, 1e-16);
    near("single late edge: others -2 ps", single.error[9], -2 * ps, 1e-16);

    // A period 1 ps off the grid builds a 15 ps ramp over 16 edges
    auto ramp = tie(grid(16, 0.5 * ns, 1.001 * ns, [](std::size_t) { return 0.0; }), 1 * ns);
    near("ramp: peak-to-peak 15 ps", ramp.pp, 15 * ps, 1e-16);

    auto gapped = grid(10, 0.5 * ns, 1 * ns, [](std::size_t) { return 0.0; });
    gapped.erase(gapped.begin() + 4);
    fails("missing edge", [&] { tie(gapped, 1 * ns); }, "edge missing after 3.5e-09 s");
    fails("double the period misses every other edge",
          [&] { tie(grid(10, 0.5 * ns, 2 * ns, [](std::size_t) { return 0.0; }), 1 * ns); },
          "edge missing");
    auto glitched = grid(10, 0.5 * ns, 1 * ns, [](std::size_t) { return 0.0; });
    glitched.insert(glitched.begin() + 4, 3.8 * ns);
    fails("extra edge", [&] { tie(glitched, 1 * ns); }, "extra edge at 3.8e-09 s");
    fails("one edge has no error", [] { tie({1 * ns}, 1 * ns); }, "fewer than two edges");
    fails("zero period", [] { tie({1 * ns, 2 * ns}, 0.0); }, "period must be positive");
}

void test_lock() {
    // REF at 50 MHz; feedback A 10 ps late and B 5 ps early, then one cycle bent
    auto ref = grid(30, 1 * ns, 20 * ns, [](std::size_t) { return 0.0; });
    auto bent = [&](double offset, std::map<std::size_t, double> changes) {
        return grid(30, 1 * ns, 20 * ns, [=](std::size_t k) {
            return changes.count(k) ? changes.at(k) : offset;
        });
    };

    auto good = lock(ref, bent(10 * ps, {}), bent(-5 * ps, {}), 16, 100 * ps);
    check("aligned feedback holds lock", good.held);
    near("aligned: worst offset +10 ps", good.worst, 10 * ps, 1e-16);
    check("aligned: worst on the first feedback", good.signal == 0);

    // Worst cycle first in the window, then last
    auto early = lock(ref, bent(10 * ps, {{14, 150 * ps}, {29, 120 * ps}}), bent(-5 * ps, {}), 16, 100 * ps);
    check("bad cycle first: lock lost", !early.held);
    near("bad cycle first: worst +150 ps", early.worst, 150 * ps, 1e-16);
    check("bad cycle first: cycle 14", early.cycle == 14);
    auto late = lock(ref, bent(10 * ps, {{14, 120 * ps}, {29, 150 * ps}}), bent(-5 * ps, {}), 16, 100 * ps);
    near("bad cycle last: worst +150 ps", late.worst, 150 * ps, 1e-16);
    check("bad cycle last: cycle 29", late.cycle == 29);

    // Worst on the second feedback, then on the first, with opposite signs
    auto on_second = lock(ref, bent(10 * ps, {{20, 120 * ps}}), bent(-5 * ps, {{20, -150 * ps}}), 16, 100 * ps);
    check("second feedback worst: signal 1", on_second.signal == 1);
    near("second feedback worst: -150 ps", on_second.worst, -150 * ps, 1e-16);
    auto on_first = lock(ref, bent(10 * ps, {{20, -150 * ps}}), bent(-5 * ps, {{20, 120 * ps}}), 16, 100 * ps);
    check("first feedback worst: signal 0", on_first.signal == 0);
    near("first feedback worst: -150 ps", on_first.worst, -150 * ps, 1e-16);

    // Tolerance edges and cycles before the window
    check("99 ps holds against 100 ps",
          lock(ref, bent(99 * ps, {}), bent(0.0, {}), 16, 100 * ps).held);
    check("101 ps fails against 100 ps",
          !lock(ref, bent(0.0, {}), bent(-101 * ps, {}), 16, 100 * ps).held);
    auto before = lock(ref, bent(10 * ps, {{13, 500 * ps}}), bent(-5 * ps, {}), 16, 100 * ps);
    check("bad cycle before the window is ignored", before.held && before.cycle != 13);

    // A missing feedback edge reads as a whole REF period off
    auto missing = bent(10 * ps, {});
    missing.erase(missing.begin() + 25);
    auto gap = lock(ref, missing, bent(0.0, {}), 16, 100 * ps);
    check("missing feedback edge loses lock", !gap.held && gap.cycle == 25);

    fails("too few REF cycles", [&] { lock(ref, ref, ref, 31, 100 * ps); },
          "fewer REF edges than cycles (found 30, need 31)");
    fails("feedback with no edges", [&] { lock(ref, ref, {}, 16, 100 * ps); },
          "second feedback has no edges");
    fails("zero cycles", [&] { lock(ref, ref, ref, 0, 100 * ps); }, "at least one REF cycle");
}

void test_phase() {
    // Feedback settling from 300 ps late, 20 % less each cycle, then one early cycle
    auto ref = grid(12, 1 * ns, 20 * ns, [](std::size_t) { return 0.0; });
    auto offset = [](std::size_t k) { return k == 11 ? -40 * ps : 300 * ps * std::pow(0.8, k); };
    auto feedback = grid(12, 1 * ns, 20 * ns, offset);
    const double all = INFINITY;
    auto wave = clock(feedback, plus(feedback, 10 * ns), 40 * ps, 80 * ps, 242 * ns, 10 * ps);
    auto points = phase(ref, edges(wave.time, wave.value, vdd / 2, Slope::rising, -all, all));
    check("one point per REF cycle", points.size() == 12);
    near("first point at the first REF edge", points[0].ref, 1 * ns);
    near("cycle 0: +300 ps", points[0].offset, 300 * ps, 1e-16);
    near("cycle 5: +300 ps * 0.8^5", points[5].offset, 300 * ps * std::pow(0.8, 5), 1e-16);
    near("cycle 11: -40 ps", points[11].offset, -40 * ps, 1e-16);

    // An extra feedback edge between REF edges does not move the nearest one
    auto doubled = feedback;
    doubled.push_back(11 * ns + 600 * ps);
    std::sort(doubled.begin(), doubled.end());
    near("extra feedback edge ignored", phase(ref, doubled)[0].offset, 300 * ps, 1e-16);

    fails("no feedback edges", [&] { phase(ref, {}); }, "feedback has no edges");
    fails("no REF edges", [&] { phase({}, ref); }, "REF has no edges");
}


// One phase point for each REF cycle of 20 ns, from offsets in ps
std::vector<PhasePoint> cycles_of(const std::vector<double>& offsets) {
    std::vector<PhasePoint> points;
    for (std::size_t k = 0; k < offsets.size(); ++k)
        points.push_back({10 * ns + k * 20 * ns, offsets[k] * ps});
    return points;
}

void test_settle() {
    // Settling from 300 ps early, the strike in cycle 6, divider one count late for three
    // cycles, then a restart cycle without an edge
    const std::vector<double> run{-300, -45, 0, -20, 10, 5, 12, 1005, 1010, 1012, -19000, 3, -7, 11, -2};
    const SettleSettings settings{6, 30 * ps, 4, 1 * ns};
    Settle result = settle(cycles_of(run), settings);
    near("REF period from the rows", result.ref_period, 20 * ns, 1e-18);
    near("pre-strike mean of cycles 1 to 5", result.centre, -10 * ps, 1e-16);
    check("settled at cycle 2", result.settle_cycle == 2 && result.settled);
    near("peak to peak over the last 4", result.pp, 18 * ps, 1e-16);
    check("shift of one count late", result.shift == 1);
    check("three upset cycles", result.upset_cycles == 3);
    check("one cycle without an edge", result.missing_cycles == 1);

    // A band that the last cycle before the strike leaves gives the strike cycle
    Settle tight = settle(cycles_of(run), {6, 5 * ps, 4, 1 * ns});
    check("not settled in a 5 ps band", tight.settle_cycle == 6 && !tight.settled);

    // Early upsets, and none at all
    std::vector<double> early = run;
    for (std::size_t k = 7; k < 10; ++k)
        early[k] -= 3000;
    check("shift of two counts early", settle(cycles_of(early), settings).shift == -2);
    std::vector<double> quiet = run;
    quiet[7] = quiet[8] = quiet[9] = quiet[10] = 0;
    Settle calm = settle(cycles_of(quiet), settings);
    check("no upset, no shift", calm.shift == 0 && calm.upset_cycles == 0 && calm.missing_cycles == 0);

    fails("upset among the last cycles", [&] { settle(cycles_of(run), {6, 30 * ps, 6, 1 * ns}); },
          "cycle 9 is one of the last 6 but is 1.022 DCO periods off the pre-strike mean");
    fails("no edge among the last cycles", [&] { settle(cycles_of(run), {6, 30 * ps, 5, 1 * ns}); },
          "cycle 10 is one of the last 5 but has no feedback edge");
    fails("no edge before the strike", [&] { settle(cycles_of(run), {11, 30 * ps, 2, 1 * ns}); },
          "cycle 10 before the strike has no feedback edge");
    fails("strike too early", [&] { settle(cycles_of(run), {4, 30 * ps, 4, 1 * ns}); },
          "fewer than five cycles before the strike (found 4)");
    fails("too few cycles after the strike", [&] { settle(cycles_of(run), {6, 30 * ps, 9, 1 * ns}); },
          "found 15, need 16");
    auto gap = cycles_of(run);
    gap.erase(gap.begin() + 3);
    fails("a row left out", [&] { settle(gap, settings); }, "cycle 3 starts 4e-08 s after the one before");
    fails("band of zero", [&] { settle(cycles_of(run), {6, 0, 4, 1 * ns}); }, "must be positive");
}

// Piecewise-linear signal through its corners, flat beyond them
using Corners = std::vector<std::pair<double, double>>;

double at(const Corners& corners, double t) {
    if (t <= corners.front().first)
        return corners.front().second;
    for (std::size_t i = 1; i < corners.size(); ++i)
        if (t <= corners[i].first) {
            auto [t0, v0] = corners[i - 1];
            auto [t1, v1] = corners[i];
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
        }
    return corners.back().second;
}

// Corner times sit on a 10 fs grid, so that rows written to a file never share a time
double on_grid(double t) { return std::round(t / 1e-14) * 1e-14; }

// Signal that is high over the given intervals, with its 50 % crossings at their ends
Corners intervals(const std::vector<std::pair<double, double>>& high, double top, double ramp) {
    Corners corners{{0.0, 0.0}};
    for (auto [rise, fall] : high) {
        corners.push_back({on_grid(rise - ramp / 2), 0.0});
        corners.push_back({on_grid(rise + ramp / 2), top});
        corners.push_back({on_grid(fall - ramp / 2), top});
        corners.push_back({on_grid(fall + ramp / 2), 0.0});
    }
    return corners;
}

// Columns of every signal sampled at every corner of any of them, time first
std::vector<std::vector<double>> sample(const std::vector<Corners>& signals, double end) {
    std::set<long long> grid{0, std::llround(end / 1e-14)};
    for (const auto& corners : signals)
        for (auto corner : corners)
            if (corner.first > 0 && corner.first < end)
                grid.insert(std::llround(corner.first / 1e-14));
    std::vector<std::vector<double>> columns(signals.size() + 1);
    for (long long step : grid) {
        double t = step * 1e-14;
        columns[0].push_back(t);
        for (std::size_t i = 0; i < signals.size(); ++i)
            columns[i + 1].push_back(at(signals[i], t));
    }
    return columns;
}

// Table in the form ngspice wrdata writes it
std::string table_text(const std::vector<std::string>& names,
                       const std::vector<std::vector<double>>& columns) {
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : " ") + name;
    text += "\n";
    char field[32];
    for (std::size_t row = 0; row < columns[0].size(); ++row) {
        for (std::size_t i = 0; i < columns.size(); ++i) {
            std::snprintf(field, sizeof field, i == 0 ? "%.9e" : " %.6e", columns[i][row]);
            text += field;
        }
        text += "\n";
    }
    return text;
}

std::vector<std::string> lines_of(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

// Table text that ends halfway through the given line, counted from 1
std::string cut_text(const std::string& text, std::size_t line) {
    auto lines = lines_of(text);
    std::string cut;
    for (std::size_t i = 0; i + 1 < line; ++i)
        cut += lines[i] + "\n";
    return cut + lines[line - 1].substr(0, lines[line - 1].size() / 2);
}

// Table text with a letter O for the first decimal of one field, both counted from 1
std::string garbled_text(const std::string& text, std::size_t line, std::size_t field) {
    auto lines = lines_of(text);
    std::size_t start = 0;
    for (std::size_t skip = 1; skip < field; ++skip)
        start = lines[line - 1].find(' ', start) + 1;
    lines[line - 1][start + 2] = 'O';
    std::string garbled;
    for (const auto& each : lines)
        garbled += each + "\n";
    return garbled;
}

// Locked run around a strike, small enough to write out: REF at 500 MHz with rising edges at
// 1 ns + k * 2 ns, a 2 GHz DCO whose edge 4k+1 is due at REF edge k, and the strike before REF edge 6
const double strike_ref_period = 2 * ns;
const double strike_dco_period = 0.5 * ns;
const double strike_switch_b = 30 * ps;
const double strike_time = 11.5 * ns;
const double strike_end = 25 * ns;
const std::size_t strike_ref_edges = 12;

double ref_edge(std::size_t k) { return 1 * ns + k * strike_ref_period; }

// Decisions: 1 SLOW high, -1 FAST high, 0 both low, 2 both high
struct StrikeCase {
    std::vector<int> decision{1, 1, -1, 0, 1, -1, 1, 1, -1, 1, 2, -1};
    std::vector<double> b_error{10 * ps, -5 * ps, 5 * ps, 0, 5 * ps, 3 * ps,
                                -1 * ps, -6 * ps, -4 * ps, 6 * ps, 0, -10 * ps};
    std::map<std::size_t, double> dco_after{{6, 10 * ps}, {7, 40 * ps}, {8, -30 * ps},
                                            {9, -55 * ps}, {10, 50 * ps}};
    double dco_stop = INFINITY;
    bool feedback = true;
    std::vector<std::pair<double, double>> lock_low{{6.5 * ns, 7.5 * ns}, {16.5 * ns, 19.5 * ns},
                                                    {22.5 * ns, 30 * ns}};
    std::vector<std::pair<double, double>> mismatch{{4.2 * ns, 4.6 * ns}, {13.7 * ns, 21.5 * ns}};
    std::vector<std::pair<double, double>> arm_a{{5.1 * ns, 5.9 * ns}, {18.1 * ns, 21.5 * ns}};
    std::vector<std::pair<double, double>> arm_b{{5.1 * ns, 5.9 * ns}, {20.1 * ns, 21.5 * ns}};

    // Shift of DCO edge j: 0 before the averaging window except -80 ps at 2 ns, 20 +/- 5 ps
    // inside it, then 20 ps plus the phase chosen for the REF cycle the edge belongs to
    double dco_shift(std::size_t j) const {
        if (j < 5)
            return j == 3 ? -80 * ps : 0.0;
        if (j < 25)
            return 20 * ps + (j % 2 ? -5 * ps : 5 * ps);
        auto found = dco_after.find((j - 1) / 4);
        return 20 * ps + (found == dco_after.end() ? 0.0 : found->second);
    }
};

const std::vector<std::string> strike_names = {"time",    "v(refb)",   "v(fb_b)",  "v(dco_out)",
                                               "v(lock)", "v(slow)",   "v(fast)",  "v(mismatch)",
                                               "v(arm_a)", "v(arm_b)", "v(quiet)"};

struct StrikeWaves {
    std::vector<std::vector<double>> columns;

    StrikeTrace trace() const {
        const auto& c = columns;
        return {c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], c[9]};
    }
};

StrikeWaves build(const StrikeCase& run) {
    std::vector<Corners> signals;

    // Clocks
    std::vector<std::pair<double, double>> ref, feedback, dco, slow, fast;
    for (std::size_t k = 0; k < strike_ref_edges; ++k) {
        ref.push_back({ref_edge(k), ref_edge(k) + strike_ref_period / 2});
        double b = ref_edge(k) + strike_switch_b + run.b_error[k];
        if (run.feedback)
            feedback.push_back({b, b + strike_ref_period / 2});
    }
    for (std::size_t j = 0; 0.5 * ns + (j + 1) * strike_dco_period < strike_end; ++j) {
        double due = 0.5 * ns + j * strike_dco_period;
        if (due >= run.dco_stop)
            break;
        double rise = due + run.dco_shift(j);
        dco.push_back({rise, rise + strike_dco_period / 2});
    }
    signals.push_back(intervals(ref, vdd, 40 * ps));
    signals.push_back(intervals(feedback, vdd, 40 * ps));
    signals.push_back(intervals(dco, vdd, 20 * ps));
    signals.push_back(intervals(run.lock_low, 1.0, 10 * ps));
    for (auto& corner : signals.back())
        corner.second = 1.0 - corner.second;

    // Sampler outputs, set 300 ps after each REF rising edge
    auto hold = [](std::vector<std::pair<double, double>>& high, double from, double to) {
        if (!high.empty() && high.back().second == from)
            high.back().second = to;
        else
            high.push_back({from, to});
    };
    for (std::size_t k = 0; k < strike_ref_edges; ++k) {
        int d = run.decision[k];
        double from = ref_edge(k) + 0.3 * ns;
        double to = k + 1 < strike_ref_edges ? from + strike_ref_period : 30 * ns;
        if (d == 1 || d == 2)
            hold(slow, from, to);
        if (d == -1 || d == 2)
            hold(fast, from, to);
    }
    signals.push_back(intervals(slow, vdd, 40 * ps));
    signals.push_back(intervals(fast, vdd, 40 * ps));

    // Flags
    signals.push_back(intervals(run.mismatch, vdd, 80 * ps));
    signals.push_back(intervals(run.arm_a, vdd, 80 * ps));
    signals.push_back(intervals(run.arm_b, vdd, 80 * ps));
    signals.push_back(intervals({{1.5 * ns, 2.0 * ns}}, vdd, 80 * ps));

    return {sample(signals, strike_end)};
}

// The tool's strike inputs: the base case, the same cut off in row 200, and a letter O in the
// DCO field of row 150
std::map<std::string, std::string> strike_files() {
    std::string good = table_text(strike_names, build(StrikeCase{}).columns);
    return {{"strike.txt", good},
            {"strike_cut.txt", cut_text(good, 200)},
            {"strike_garbled.txt", garbled_text(good, 150, 4)}};
}

const StrikeSettings strike_settings{vdd / 2, strike_time, strike_dco_period, strike_switch_b,
                                     13 * ps, 2 * ps};

void test_strike() {
    auto base = strike(build(StrikeCase{}).trace(), strike_settings);

    // Per-cycle readings
    check("strike cycle is REF edge 6", base.cycle == 6);
    near("strike cycle starts at 13 ns", base.ref, 13 * ns, 1e-16);
    check("cycles 1 to 10 judged", base.cycles.size() == 10 && base.cycles.front().index == 1 &&
                                        base.cycles.back().index == 10);
    auto cycle = [&](std::size_t k) { return base.cycles.at(k - 1); };
    check("cycle 6: SLOW alone reads +1", cycle(6).decision == 1);
    check("cycle 8: FAST alone reads -1", cycle(8).decision == -1);
    check("cycle 3: neither reads hold", cycle(3).decision == 0);
    check("cycle 10: both read hold", cycle(10).decision == 0);
    near("cycle 9: B 6 ps late", cycle(9).b_error, 6 * ps, 1e-16);
    near("cycle 8: B 4 ps early", cycle(8).b_error, -4 * ps, 1e-16);
    near("cycle 1: DCO 5 ps early against the window mean", cycle(1).dco_phase, -5 * ps, 1e-16);
    near("cycle 7: DCO 40 ps late", cycle(7).dco_phase, 40 * ps, 1e-16);
    near("cycle 9: DCO 55 ps early", cycle(9).dco_phase, -55 * ps, 1e-16);
    check("cycle 7: slow-down with the DCO late is wrong by the grid",
          cycle(7).wrong_by_grid && !cycle(7).wrong_by_b);
    check("cycle 8: speed-up with both early is wrong both ways",
          cycle(8).wrong_by_grid && cycle(8).wrong_by_b);
    check("cycle 9: slow-down with B late is wrong by B", cycle(9).wrong_by_b && !cycle(9).wrong_by_grid);
    check("cycle 10: hold is never wrong", !cycle(10).wrong_by_b && !cycle(10).wrong_by_grid);

    // Figures, with cycle 0 and the incomplete cycle 11 left out
    check("four decisions passed after the strike", base.decisions == 4);
    check("three wrong decisions, cycle 8 counted once", base.wrong_sign == 3);
    check("two wrong by B", base.wrong_by_b == 2);
    check("two wrong by the grid", base.wrong_by_grid == 2);
    check("one wrong before the strike (cycle 4)", base.prestrike_wrong_sign == 1);
    near("worst phase -55 ps", base.phase, -55 * ps, 1e-16);
    check("worst phase on an edge of cycle 9", base.phase_time > 18.9 * ns && base.phase_time < 20.6 * ns);
    check("two cycles unlocked (8 and 9)", base.unlocked_cycles == 2);
    check("mismatch seen", base.mismatch);
    check("restart at REF edge 10", base.restarted && base.restart_cycle == 10);
    check("resynchronised in 4 cycles", base.resync_cycles == 4);

    // Worst phase late first then early, and early first then late
    StrikeCase late_first;
    late_first.dco_after = {{7, 60 * ps}, {9, -45 * ps}};
    auto late = strike(build(late_first).trace(), strike_settings);
    near("late first: worst +60 ps", late.phase, 60 * ps, 1e-16);
    check("late first: on an edge of cycle 7", late.phase_time > 14.9 * ns && late.phase_time < 16.6 * ns);
    StrikeCase early_first;
    early_first.dco_after = {{7, -60 * ps}, {9, 45 * ps}};
    auto early = strike(build(early_first).trace(), strike_settings);
    near("early first: worst -60 ps", early.phase, -60 * ps, 1e-16);
    check("early first: on an edge of cycle 7", early.phase_time > 14.9 * ns && early.phase_time < 16.6 * ns);

    // B's margin: 3 ps is beyond 2 ps and 1.5 ps is not, in either direction
    StrikeCase margin;
    margin.decision = {0, 0, 0, 0, 0, 0, 1, 1, -1, -1, 0, 0};
    margin.b_error = {0, 0, 0, 0, 0, 0, 3 * ps, 1.5 * ps, -3 * ps, -1.5 * ps, 0, 0};
    margin.dco_after = {};
    auto by_b = strike(build(margin).trace(), strike_settings);
    check("margin: 3 ps late and 3 ps early are wrong", by_b.cycles[5].wrong_by_b && by_b.cycles[7].wrong_by_b);
    check("margin: 1.5 ps either way is not", !by_b.cycles[6].wrong_by_b && !by_b.cycles[8].wrong_by_b);
    check("margin: two wrong in all", by_b.wrong_sign == 2 && by_b.wrong_by_grid == 0);
    auto wide_margin = strike_settings;
    wide_margin.margin_b = 4 * ps;
    check("margin of 4 ps passes them all", strike(build(margin).trace(), wide_margin).wrong_sign == 0);

    // Dither: 20 ps is beyond 13 ps and 10 ps is not, in either direction
    StrikeCase dither = margin;
    dither.b_error.assign(12, 0.0);
    dither.dco_after = {{6, 20 * ps}, {7, 10 * ps}, {8, -20 * ps}, {9, -10 * ps}};
    auto by_grid = strike(build(dither).trace(), strike_settings);
    check("dither: 20 ps late and 20 ps early are wrong",
          by_grid.cycles[5].wrong_by_grid && by_grid.cycles[7].wrong_by_grid);
    check("dither: 10 ps either way is not", !by_grid.cycles[6].wrong_by_grid && !by_grid.cycles[8].wrong_by_grid);
    check("dither: two wrong in all", by_grid.wrong_sign == 2 && by_grid.wrong_by_b == 0);
    auto wide_dither = strike_settings;
    wide_dither.dither = 25 * ps;
    check("dither of 25 ps passes them all", strike(build(dither).trace(), wide_dither).wrong_sign == 0);

    // Lock low in the strike cycle and the last complete one, not in the incomplete one
    StrikeCase ends;
    ends.lock_low = {{12.5 * ns, 14 * ns}, {20.5 * ns, 21.5 * ns}, {22.5 * ns, 30 * ns}};
    check("lock low at REF edges 6 and 10 counts 2",
          strike(build(ends).trace(), strike_settings).unlocked_cycles == 2);
    StrikeCase locked;
    locked.lock_low = {};
    check("lock high throughout counts 0", strike(build(locked).trace(), strike_settings).unlocked_cycles == 0);

    // Restart from the arms, in either order, one cycle later, and held from before
    StrikeCase swapped;
    std::swap(swapped.arm_a, swapped.arm_b);
    auto arms_swapped = strike(build(swapped).trace(), strike_settings);
    check("B armed first: still 4 cycles", arms_swapped.restarted && arms_swapped.resync_cycles == 4);
    StrikeCase later;
    later.arm_b = {{5.1 * ns, 5.9 * ns}, {22.1 * ns, 22.5 * ns}};
    later.arm_a = {{5.1 * ns, 5.9 * ns}, {18.1 * ns, 22.5 * ns}};
    check("both armed in cycle 10: 5 cycles", strike(build(later).trace(), strike_settings).resync_cycles == 5);
    StrikeCase held;
    held.arm_a = {{5.1 * ns, 21.5 * ns}};
    held.arm_b = {{5.1 * ns, 21.5 * ns}};
    auto never = strike(build(held).trace(), strike_settings);
    check("arms high from before the strike: no restart", !never.restarted && never.mismatch);
    check("no restart counts past the file: 12 - 6 + 1", never.resync_cycles == 7);
    StrikeCase early_flag;
    early_flag.mismatch = {{11 * ns, 21.5 * ns}};
    auto flagged = strike(build(early_flag).trace(), strike_settings);
    check("mismatch already high at the strike", flagged.mismatch && flagged.resync_cycles == 4);
    StrikeCase quiet;
    quiet.mismatch = {{4.2 * ns, 4.6 * ns}};
    auto calm = strike(build(quiet).trace(), strike_settings);
    check("no mismatch after the strike: 0 cycles", !calm.mismatch && !calm.restarted && calm.resync_cycles == 0);

    // Figures that can't be measured
    auto moved = [](double when) {
        auto settings = strike_settings;
        settings.strike = when;
        return settings;
    };
    auto waves = build(StrikeCase{});
    fails("strike at REF edge 4", [&] { strike(waves.trace(), moved(8.5 * ns)); },
          "fewer than five REF cycles before the strike (found 4)");
    fails("strike in the last REF cycle", [&] { strike(waves.trace(), moved(22.5 * ns)); },
          "no complete REF cycle after the strike");
    fails("strike after the last REF edge", [&] { strike(waves.trace(), moved(24 * ns)); },
          "no complete REF cycle after the strike");
    StrikeCase stopped;
    stopped.dco_stop = 0;
    fails("DCO never starts", [&] { strike(build(stopped).trace(), strike_settings); },
          "DCO has no rising edge in the five REF cycles before the strike");
    stopped.dco_stop = 16 * ns;
    fails("DCO stops after the strike", [&] { strike(build(stopped).trace(), strike_settings); },
          "no DCO edge within one DCO period of the REF edge at 1.7e-08 s");
    StrikeCase silent;
    silent.feedback = false;
    fails("feedback B never rises", [&] { strike(build(silent).trace(), strike_settings); },
          "feedback B has no rising edges");
    auto no_period = strike_settings;
    no_period.dco_period = 0;
    fails("zero DCO period", [&] { strike(waves.trace(), no_period); }, "DCO period must be positive");

    // Check the tool's inputs against their generator
    for (const auto& [name, text] : strike_files()) {
        std::ifstream in(std::string(MEAS_CASES) + "/" + name, std::ios::binary);
        std::ostringstream stored;
        stored << in.rdbuf();
        check(name + " matches meas_tests write-strike", in && stored.str() == text);
    }
}

// Settled run of one detector: REF at 500 MHz with rising edges at 1 ns + k * 2 ns and falling
// edges 1 ns later, the feedback's rising edge at its phase from each REF edge, and the detector's
// outputs set 300 ps after each REF edge and held for the cycle
const double switch_ref_period = 2 * ns;
const double switch_end = 29 * ns;

// Decisions: 1 EARLY high, -1 LATE high, 0 both low, 2 both high. The last REF edge at 27 ns has
// no cycle after it, and its early decision at 40 ps would be wrong if it were read.
struct SwitchCase {
    std::vector<double> phase{-12 * ps, 14 * ps, -3 * ps, 9 * ps,  5 * ps,   22 * ps, 7 * ps,
                              -8 * ps,  11 * ps, 2 * ps,  16 * ps, -20 * ps, 30 * ps, 40 * ps};
    std::vector<int> decision{1, -1, 1, -1, 1, -1, 2, 1, -1, 1, -1, 1, 0, 1};
    bool feedback = true;
};

// One consistent run in time order, early phases first or last, and an undecided REF edge
// that ends it
SwitchCase ordered(bool early_first) {
    SwitchCase run;
    run.phase = {-20 * ps, -12 * ps, -8 * ps, -3 * ps, 2 * ps, 5 * ps,
                 9 * ps,   11 * ps,  14 * ps, 16 * ps, 22 * ps};
    run.decision = {1, 1, 1, 1, 1, 1, -1, -1, -1, -1, -1};
    if (!early_first) {
        std::reverse(run.phase.begin(), run.phase.end());
        std::reverse(run.decision.begin(), run.decision.end());
    }
    run.phase.push_back(0.0);
    run.decision.push_back(0);
    return run;
}

const std::vector<std::string> switch_names = {"time",    "v(refb)",    "v(fb_b)",    "early_b",
                                               "late_b",  "early_flip", "late_flip",  "quiet"};

struct SwitchWaves {
    std::vector<std::vector<double>> columns;

    SwitchTrace trace() const {
        const auto& c = columns;
        return {c[0], c[1], c[2], c[3], c[4]};
    }
};

// The flipped outputs read late at -8 ps, so one decision lies on the wrong side
SwitchWaves build(const SwitchCase& run) {
    std::vector<std::pair<double, double>> ref, feedback;
    std::vector<std::pair<double, double>> early, late, early_flip, late_flip;
    auto hold = [](std::vector<std::pair<double, double>>& high, double from, double to) {
        if (!high.empty() && high.back().second == from)
            high.back().second = to;
        else
            high.push_back({from, to});
    };

    // Clocks and outputs, cycle by cycle
    for (std::size_t k = 0; k < run.phase.size(); ++k) {
        double edge = 1 * ns + k * switch_ref_period;
        ref.push_back({edge, edge + switch_ref_period / 2});
        if (run.feedback)
            feedback.push_back({edge + run.phase[k], edge + run.phase[k] + switch_ref_period / 2});

        int d = run.decision[k];
        int flipped = run.phase[k] == -8 * ps ? -1 : d;
        double from = edge + 0.3 * ns;
        double to = k + 1 < run.phase.size() ? from + switch_ref_period : switch_end + 1 * ns;
        if (d == 1 || d == 2)
            hold(early, from, to);
        if (d == -1 || d == 2)
            hold(late, from, to);
        if (flipped == 1 || flipped == 2)
            hold(early_flip, from, to);
        if (flipped == -1 || flipped == 2)
            hold(late_flip, from, to);
    }

    std::vector<Corners> signals;
    for (const auto* high : {&ref, &feedback, &early, &late, &early_flip, &late_flip})
        signals.push_back(intervals(*high, vdd, 40 * ps));
    signals.push_back(intervals({}, vdd, 40 * ps));
    return {sample(signals, switch_end)};
}

// The tool's switching-point inputs: the base case, the same cut off in line 100, and a letter O
// in the EARLY field of line 80
std::map<std::string, std::string> switch_files() {
    std::string good = table_text(switch_names, build(SwitchCase{}).columns);
    return {{"switch.txt", good},
            {"switch_cut.txt", cut_text(good, 100)},
            {"switch_garbled.txt", garbled_text(good, 80, 4)}};
}

SwitchPoint switch_of(const SwitchCase& run, double from = -INFINITY, double to = INFINITY) {
    return switch_point(switch_cycles(build(run).trace(), vdd / 2, from, to));
}

// Decided cycles straight from their phases in ps, 1 early and -1 late
std::vector<SwitchCycle> decided(const std::vector<std::pair<double, int>>& list) {
    std::vector<SwitchCycle> cycles;
    for (auto [phase, decision] : list)
        cycles.push_back({0.0, phase * ps, decision});
    return cycles;
}

void test_switch() {
    auto waves = build(SwitchCase{});
    auto cycles = switch_cycles(waves.trace(), vdd / 2, -INFINITY, INFINITY);

    // Per-cycle readings
    check("13 complete cycles, the last REF edge left out", cycles.size() == 13);
    near("cycle 0 starts at 1 ns", cycles[0].ref, 1 * ns, 1e-16);
    near("cycle 0: feedback 12 ps early", cycles[0].phase, -12 * ps, 1e-16);
    near("cycle 5: feedback 22 ps late", cycles[5].phase, 22 * ps, 1e-16);
    check("cycle 0: EARLY alone reads early", cycles[0].decision == 1);
    check("cycle 1: LATE alone reads late", cycles[1].decision == -1);
    check("cycle 6: both high is undecided", cycles[6].decision == 0);
    check("cycle 12: both low is undecided", cycles[12].decision == 0);

    // Switching point between 5 ps early-side and 9 ps late-side phases
    auto base = switch_point(cycles);
    near("switching point 7 ps", base.point, 7 * ps, 1e-15);
    near("bracket 4 ps", base.bracket, 4 * ps, 1e-15);
    check("6 early, 5 late, 2 undecided", base.early == 6 && base.late == 5 && base.undecided == 2);
    check("no decision on the wrong side", base.inconsistent == 0);
    check("one gap reaches the fewest", base.gaps == 1);

    // Swapped outputs and swapped clocks put every decision on the wrong side
    const auto& c = waves.columns;
    fails("EARLY and LATE swapped",
          [&] { switch_point(switch_cycles({c[0], c[1], c[2], c[4], c[3]}, vdd / 2, -INFINITY, INFINITY)); },
          "every gap between the phases leaves more decisions on the wrong side than 5 beyond them");
    fails("REF and feedback swapped",
          [&] { switch_point(switch_cycles({c[0], c[2], c[1], c[3], c[4]}, vdd / 2, -INFINITY, INFINITY)); },
          "no switching point is bracketed");

    // One decision on the wrong side, a late one among the early phases and then the reverse
    auto flipped = switch_point(switch_cycles({c[0], c[1], c[2], c[5], c[6]}, vdd / 2, -INFINITY, INFINITY));
    near("late at -8 ps: still 7 ps", flipped.point, 7 * ps, 1e-15);
    check("late at -8 ps: one inconsistent", flipped.inconsistent == 1 && flipped.gaps == 1);
    check("late at -8 ps: 5 early, 6 late", flipped.early == 5 && flipped.late == 6);
    SwitchCase early_high;
    early_high.decision[10] = 1;
    auto high = switch_of(early_high);
    near("early at 16 ps: still 7 ps", high.point, 7 * ps, 1e-15);
    check("early at 16 ps: one inconsistent", high.inconsistent == 1 && high.gaps == 1);

    // Early phases first in time, then last
    auto early_first = switch_of(ordered(true));
    near("early first: 7 ps", early_first.point, 7 * ps, 1e-15);
    check("early first: 6 early, 5 late, 0 inconsistent",
          early_first.early == 6 && early_first.late == 5 && early_first.inconsistent == 0);
    auto early_last = switch_of(ordered(false));
    near("early last: 7 ps", early_last.point, 7 * ps, 1e-15);
    near("early last: bracket 4 ps", early_last.bracket, 4 * ps, 1e-15);

    // A window from REF edge 6 to 11 holds 2 ps early and 11 ps late as the nearest pair
    auto window = switch_of(SwitchCase{}, 12.5 * ns, 23.5 * ns);
    near("window: 6.5 ps", window.point, 6.5 * ps, 1e-15);
    near("window: bracket 9 ps", window.bracket, 9 * ps, 1e-15);
    check("window: 3 early, 2 late, 1 undecided",
          window.early == 3 && window.late == 2 && window.undecided == 1);

    // Ties: the widest gap whatever its place, then the lowest of equal widths
    auto wide_low = switch_point(decided({{0, 1}, {10, -1}, {20, 1}, {24, -1}}));
    near("wide gap below: 5 ps", wide_low.point, 5 * ps, 1e-15);
    check("wide gap below: one inconsistent in two gaps", wide_low.inconsistent == 1 && wide_low.gaps == 2);
    auto wide_high = switch_point(decided({{0, 1}, {4, -1}, {14, 1}, {24, -1}}));
    near("wide gap above: 19 ps", wide_high.point, 19 * ps, 1e-15);
    near("wide gap above: bracket 10 ps", wide_high.bracket, 10 * ps, 1e-15);
    near("equal gaps: the lower", switch_point(decided({{-16, 1}, {-8, -1}, {8, 1}, {16, -1}})).point,
         -12 * ps, 1e-15);
    auto shared = switch_point(decided({{-10, 1}, {0, 1}, {0, -1}, {10, -1}}));
    check("early and late at one phase: one inconsistent", shared.inconsistent == 1);
    near("early and late at one phase: the gap below it", shared.point, -5 * ps, 1e-15);

    // Figures that can't be measured
    fails("only early decisions", [] { switch_of(SwitchCase{}, 0, 2 * ns); },
          "no late decision in the window (1 early, 0 late, 0 undecided)");
    fails("only late decisions", [] { switch_point(decided({{3, -1}, {4, -1}})); },
          "no early decision");
    fails("nothing decided", [] { switch_point(decided({{3, 0}})); }, "no early decision");
    fails("early above late", [] { switch_point(decided({{10, 1}, {0, -1}})); },
          "than 1 beyond them");
    fails("early and late at one phase only", [] { switch_point(decided({{5, 1}, {5, -1}})); },
          "no switching point is bracketed");
    fails("window after the last complete cycle", [] { switch_of(SwitchCase{}, 26 * ns, 30 * ns); },
          "no complete REF cycle starts in the window");
    SwitchCase silent;
    silent.feedback = false;
    fails("feedback never rises", [&] { switch_of(silent); }, "feedback has no rising edges");

    // Check the tool's inputs against their generator
    for (const auto& [name, text] : switch_files()) {
        std::ifstream in(std::string(MEAS_CASES) + "/" + name, std::ios::binary);
        std::ostringstream stored;
        stored << in.rdbuf();
        check(name + " matches meas_tests write-switch", in && stored.str() == text);
    }
}

}  // namespace

// Kicks of known shift on an ideal 1 ns clock
void test_isf() {
    std::vector<double> reference, kicked;
    for (int k = 0; k <= 60; ++k) {
        double edge = 0.2 * ns + k * ns;
        reference.push_back(edge);
        kicked.push_back(edge + (edge > 10.25 * ns ? 2 * ps : 0) + (edge > 20.5 * ns ? -1 * ps : 0));
    }
    std::vector<Kick> kicks{{0, 1, 10.45 * ns, 5e-15}, {1, 2, 20.7 * ns, 5e-15}};
    auto result = impulse_sensitivity(kicked, reference, kicks);
    near("period", result.period, 1 * ns, 1e-18);
    near("floor before the first kick", result.floor, 0, 1e-18);
    near("first kick delays by 2 ps", result.kicks[0].shift, 2 * ps, 1e-18);
    near("second kick advances by 1 ps", result.kicks[1].shift, -1 * ps, 1e-18);
    near("a delay is a negative sensitivity", result.kicks[0].sensitivity, -2 * pi * 2 * ps / (ns * 5e-15), 1e6);
    near("an advance is a positive sensitivity", result.kicks[1].sensitivity, 2 * pi * ps / (ns * 5e-15), 1e6);
    near("first kick a quarter into the cycle", result.kicks[0].theta, pi / 2, 1e-9);
    near("second kick half into the cycle", result.kicks[1].theta, pi, 1e-9);

    // A missing edge, kicks out of order, and kicks too close to measure must fail
    auto short_run = kicked;
    short_run.pop_back();
    fails("edge missing in the kicked run", [&] { impulse_sensitivity(short_run, reference, kicks); },
          "the kicked run has 60 rising edges and the reference 61");
    auto reversed = kicks;
    std::swap(reversed[0], reversed[1]);
    fails("kicks out of order", [&] { impulse_sensitivity(kicked, reference, reversed); }, "is not later");
    std::vector<Kick> close{{0, 1, 10.45 * ns, 5e-15}, {1, 2, 11.45 * ns, 5e-15}};
    fails("kicks closer than two periods", [&] { impulse_sensitivity(kicked, reference, close); }, "no edge between");
}

// Code switches that change the period and shift the edges
void test_glitch() {
    // 1 ns, then 1.002 ns from 10.45 ns with the edges 3 ps late, then 1 ns from 20.7 ns 1 ps early
    std::vector<double> rising;
    double edge = 0.2 * ns, period = 1 * ns;
    std::vector<double> switches{10.45 * ns, 20.7 * ns};
    std::size_t next = 0;
    while (edge < 32 * ns) {
        rising.push_back(edge);
        double step = period;
        if (next < switches.size() && edge + period > switches[next]) {
            double done = (switches[next] - edge) / period;
            period = next == 0 ? 1.002 * ns : 1 * ns;
            step = switches[next] - edge + (1 - done) * period + (next == 0 ? 3 * ps : -1 * ps);
            ++next;
        }
        edge += step;
    }
    auto result = switch_shifts(rising, switches);
    check("two switches", result.size() == 2);
    near("first switch 3 ps late", result[0].shift, 3 * ps, 1e-16);
    near("second switch 1 ps early", result[1].shift, -1 * ps, 1e-16);
    near("period after the first switch", result[0].period_after, 1.002 * ns, 1e-18);
    near("first switch a quarter into its period", result[0].phase, 0.25, 1e-6);

    // One switch, switches out of order and a run too short to fit must fail
    fails("one switch", [&] { switch_shifts(rising, {10.45 * ns}); }, "fewer than two switches");
    fails("switches out of order", [&] { switch_shifts(rising, {20.7 * ns, 10.45 * ns}); }, "is not later");
    fails("switches too close", [&] { switch_shifts(rising, {10.45 * ns, 11.45 * ns, 20.7 * ns}); },
          "fewer than three edges");
}

// White and flicker parts of a synthetic density, and densities that can't be fitted
void test_noise_fit() {
    std::vector<double> frequency, density;
    for (int step = 0; step <= 30; ++step) {
        frequency.push_back(1e3 * std::pow(10.0, step / 5.0));
        density.push_back(1e-24 + 1e-18 / frequency.back());
    }
    auto fit = fit_noise(frequency, density, 100e6);
    near("white part", fit.white, 1e-24, 1e-27);
    near("flicker part", fit.flicker, 1e-18, 1e-21);
    fails("too few points", [&] { fit_noise(frequency, density, 2e3); }, "fewer than three");
    density[4] = 0;
    fails("a zero density", [&] { fit_noise(frequency, density, 100e6); }, "not positive");
}

// Phase noise of one node with a known sensitivity, and kick sets that must fail
void test_phase_noise() {
    auto kick = [](double theta, double h, double white, double flicker) {
        return KickNoise{1, theta, h, 100e-15, NoiseFit{white, flicker}};
    };
    std::vector<KickNoise> alternating{kick(0, 1e12, 1e-24, 0), kick(pi / 2, -1e12, 1e-24, 0),
                                       kick(pi, 1e12, 1e-24, 0), kick(3 * pi / 2, -1e12, 1e-24, 0)};
    auto result = phase_noise(alternating, 1 * ns, 1.8);
    near("white FM of mean(h^2 S)", result.white, 1.0, 1e-12);
    near("no flicker FM", result.flicker, 0, 1e-12);
    near("gamma rms is h C vdd", result.gamma_rms, 0.18, 1e-12);
    near("gamma dc cancels", result.gamma_dc, 0, 1e-12);
    near("period jitter", result.period_jitter, std::sqrt(0.5e-9) / (2 * pi * 1e9), 1e-20);
    near("L(1 MHz)", result.at(1e6), 10 * std::log10(1 / std::pow(2 * pi * 1e6, 2) / 2), 1e-9);

    // A second node of the same kind doubles the white FM
    auto both = alternating;
    for (auto each : alternating) {
        each.node = 2;
        both.push_back(each);
    }
    near("two nodes add", phase_noise(both, 1 * ns, 1.8).white, 2.0, 1e-12);

    // A kick at a phase already taken carries almost no weight
    auto crowded = alternating;
    crowded.push_back(kick(pi + 1e-9, 1e12, 1e-24, 0));
    near("crowded phases are weighted by spacing", phase_noise(crowded, 1 * ns, 1.8).white, 1.0, 1e-6);

    // A flicker source seen through a dc sensitivity sets the corner
    std::vector<KickNoise> steady{kick(0, 1e12, 1e-24, 1e-20), kick(pi / 2, 1e12, 1e-24, 1e-20),
                                  kick(pi, 1e12, 1e-24, 1e-20), kick(3 * pi / 2, 1e12, 1e-24, 1e-20)};
    auto flicker = phase_noise(steady, 1 * ns, 1.8);
    near("flicker FM of mean(h sqrt(F))^2", flicker.flicker, 1e4, 1e-6);
    near("flicker corner", flicker.corner, 1e4, 1e-6);
    near("gamma dc", flicker.gamma_dc, 0.18, 1e-12);

    auto few = alternating;
    few.pop_back();
    fails("a node with three kicks", [&] { phase_noise(few, 1 * ns, 1.8); }, "fewer than four kicks");
    auto open = alternating;
    open[0].capacitance = 0;
    fails("no capacitance", [&] { phase_noise(open, 1 * ns, 1.8); }, "capacitance is not positive");
    auto outside = alternating;
    outside[0].theta = 7;
    fails("a phase outside the cycle", [&] { phase_noise(outside, 1 * ns, 1.8); }, "outside 0 to 2 pi");
}

// Restart sweep, small enough to write out: a 400 ps capture clock with rising edges from 2 ns,
// the load clock its complement, modulus 4 and an output 150 ps after n - 1 periods. Restart k
// aims at clock edge 4 + 8 (k - 1); REF edge 0 is a probe at 1 ns.
const double restart_period = 400 * ps;
const std::size_t restart_modulus = 4;
const double restart_delay = 150 * ps;
const std::size_t restart_edges = 61;
const double restart_end = 2 * ns + restart_edges * restart_period;

double restart_clock(std::size_t j) { return 2 * ns + j * restart_period; }

// Outcome 0 acts on the nearest edge, 1 on the next and -1 puts the output half a period off
struct RestartCase {
    std::vector<double> offset{-180 * ps, -150 * ps, -120 * ps, -30 * ps, 10 * ps, 30 * ps, 150 * ps};
    std::vector<int> outcome{0, 0, 0, -1, 1, 1, 0};
    std::vector<double> peak{vdd, vdd, 1.2, vdd, vdd, 1.4, vdd};
    std::vector<double> lead{20 * ps, -60 * ps, 20 * ps, 20 * ps, 20 * ps, 20 * ps, 20 * ps};
    std::vector<double> hold{170 * ps, 250 * ps, 170 * ps, 170 * ps, 170 * ps, 170 * ps, 170 * ps};
    std::map<std::size_t, double> stray{{5, 0.4}};
};

const std::vector<std::string> restart_names = {"time", "v(refb)", "v(xdiv.ck)", "v(fb)",
                                                "v(xdiv.ckn)", "v(xdiv.force)", "v(quiet)"};

// Pulse that crosses vdd / 2 at the given times, or only rises to its peak and falls
void add_pulse(Corners& corners, double rise, double fall, double peak, double ramp) {
    double part = std::min(1.0, vdd / 2 / peak);
    double start = rise - ramp * part;
    double end = fall - ramp * (1 - part);
    corners.push_back({on_grid(start), 0.0});
    corners.push_back({on_grid(start + ramp), peak});
    corners.push_back({on_grid(end), peak});
    corners.push_back({on_grid(end + ramp), 0.0});
}

std::vector<std::vector<double>> build(const RestartCase& run) {
    std::vector<std::pair<double, double>> ref{{1 * ns, 1.5 * ns}}, clock, load, output;
    for (std::size_t j = 0; j < restart_edges; ++j) {
        clock.push_back({restart_clock(j), restart_clock(j) + restart_period / 2});
        load.push_back({restart_clock(j) + restart_period / 2, restart_clock(j + 1)});
    }
    Corners force{{0.0, 0.0}};
    for (std::size_t k = 0; k < run.offset.size(); ++k) {
        std::size_t edge = 4 + 8 * k;
        ref.push_back({restart_clock(edge) + run.offset[k], restart_clock(edge) + run.offset[k] + 1.5 * ns});
        std::size_t acting = edge + (run.outcome[k] == 1 ? 1 : 0);
        double first = restart_clock(acting) + (restart_modulus - 1) * restart_period + restart_delay +
                       (run.outcome[k] == -1 ? restart_period / 2 : 0.0);
        output.push_back({first, first + 300 * ps});
        auto stray = run.stray.find(k + 1);
        if (stray != run.stray.end())
            add_pulse(force, restart_clock(edge) + 100 * ps, restart_clock(edge) + 200 * ps, stray->second, 40 * ps);
        double load_edge = restart_clock(acting) + restart_period / 2;
        add_pulse(force, load_edge - run.lead[k], load_edge + run.hold[k], run.peak[k], 40 * ps);
    }
    force.push_back({restart_end, 0.0});
    std::vector<Corners> signals{intervals(ref, vdd, 60 * ps), intervals(clock, vdd, 30 * ps),
                                 intervals(output, vdd, 40 * ps), intervals(load, vdd, 30 * ps), force,
                                 Corners{{0.0, 0.0}}};
    return sample(signals, restart_end);
}

struct RestartWaves {
    std::vector<std::vector<double>> columns;

    RestartTrace trace(std::size_t output = 3) const {
        const auto& c = columns;
        return {c[0], c[1], c[2], c[output], c[4], c[5]};
    }
};

// The tool's restart inputs: the base case, the same cut off in row 300, and a letter O in the
// force field of row 200
std::map<std::string, std::string> restart_files() {
    std::string good = table_text(restart_names, build(RestartCase{}));
    return {{"restart.txt", good},
            {"restart_cut.txt", cut_text(good, 300)},
            {"restart_garbled.txt", garbled_text(good, 200, 6)}};
}

const RestartSettings restart_settings{vdd / 2, restart_modulus, restart_period, 7, 25 * ps, 80 * ps};

void test_restart() {
    RestartWaves waves{build(RestartCase{})};
    auto base = restart_sweep(waves.trace(), restart_settings);
    auto phase = [&](std::size_t k) { return base.phases.at(k - 1); };

    // Placement and outcome of each restart
    check("seven restarts judged", base.phases.size() == 7);
    near("delay from the three far ahead: 150 ps", base.delay, 150 * ps, 1e-16);
    near("restart 1 is 180 ps ahead of its edge", phase(1).offset, -180 * ps, 1e-16);
    near("restart 7 is 150 ps behind its edge", phase(7).offset, 150 * ps, 1e-16);
    check("restarts 1 to 3 act on their edge",
          phase(1).outcome == Outcome::this_edge && phase(3).outcome == Outcome::this_edge);
    check("restarts 5 and 6 act on the next edge",
          phase(5).outcome == Outcome::next_edge && phase(6).outcome == Outcome::next_edge);
    near("restart 5's first output one period late", phase(5).first, 1.0, 1e-9);
    check("restart 4 half a period off: no outcome, wrong", phase(4).outcome == Outcome::none && phase(4).wrong);
    check("restart 7 far behind but on its edge: wrong", phase(7).wrong);
    check("two wrong", base.errors == 2);

    // Force pulse of the edge that acted
    near("restart 1 is high 170 ps over the load", phase(1).overlap, 170 * ps, 0.1 * ps);
    near("restart 2 rises 60 ps late and is cut by the load's fall", phase(2).overlap, 140 * ps, 0.1 * ps);
    near("restart 2 falls 150 ps before the next load edge", phase(2).release, 150 * ps, 0.1 * ps);
    near("restart 6 is measured on the next edge", phase(6).peak, 1.4, 1e-9);
    near("shortest overlap", base.overlap_min, 140 * ps, 0.1 * ps);
    near("shortest release", base.release_min, 150 * ps, 0.1 * ps);
    near("stray force on restart 5's nearest edge", phase(5).stray, 0.4, 1e-9);
    near("highest stray", base.stray_max, 0.4, 1e-9);

    // Lowest peak first and last
    check("lowest peak on restart 3", base.worst == 2);
    near("lowest peak 1.2 V", phase(3).peak, 1.2, 1e-9);
    RestartCase swapped;
    swapped.peak = {vdd, vdd, 1.4, vdd, vdd, 1.2, vdd};
    auto later = restart_sweep(RestartWaves{build(swapped)}.trace(), restart_settings);
    check("swapped: lowest peak on restart 6", later.worst == 5);
    near("swapped: lowest peak 1.2 V", later.phases[5].peak, 1.2, 1e-9);

    // A pulse that never reaches half the supply has no overlap
    RestartCase weak;
    weak.peak[0] = 0.6;
    auto faint = restart_sweep(RestartWaves{build(weak)}.trace(), restart_settings);
    check("a 0.6 V pulse has no overlap and no release",
          faint.phases[0].overlap == 0 && std::isinf(faint.phases[0].release) && faint.overlap_min == 0);

    // Settings and runs that must fail
    auto more = restart_settings;
    more.restarts = 8;
    fails("one restart fewer than told", [&] { restart_sweep(waves.trace(), more); },
          "8 REF edges, expected a probe and 8 restarts");
    fails("no output edge", [&] { restart_sweep(waves.trace(6), restart_settings); },
          "restart 1 at 3.42e-09 s has no output edge after it");
    RestartCase near_edge;
    near_edge.offset[0] = -60 * ps;
    fails("two restarts far ahead", [&] { restart_sweep(RestartWaves{build(near_edge)}.trace(), restart_settings); },
          "fewer than 3 restarts more than 8e-11 s ahead of their edge (found 2)");
    auto no_period = restart_settings;
    no_period.period = 0;
    fails("zero period", [&] { restart_sweep(waves.trace(), no_period); }, "must be positive");

    // Check the tool's inputs against their generator
    for (const auto& [name, text] : restart_files()) {
        std::ifstream in(std::string(MEAS_CASES) + "/" + name, std::ios::binary);
        std::ostringstream stored;
        stored << in.rdbuf();
        check(name + " matches meas_tests write-restart", in && stored.str() == text);
    }
}

int main(int argc, char** argv) {
    const std::map<std::string, void (*)()> groups = {
        {"table", test_table}, {"edges", test_edges}, {"period", test_period}, {"duty", test_duty},
        {"tie", test_tie},     {"lock", test_lock},   {"phase", test_phase},   {"strike", test_strike},
        {"switch", test_switch}, {"settle", test_settle}, {"restart", test_restart}, {"isf", test_isf},
        {"glitch", test_glitch}, {"noise_fit", test_noise_fit}, {"phase_noise", test_phase_noise}};
    const std::map<std::string, std::map<std::string, std::string> (*)()> writers = {
        {"write-strike", strike_files}, {"write-switch", switch_files},
        {"write-restart", restart_files}};
    std::vector<std::string> chosen(argv + 1, argv + argc);

    // Write the tool's generated inputs into a folder
    if (chosen.size() == 2 && writers.count(chosen[0])) {
        for (const auto& [name, text] : writers.at(chosen[0])()) {
            std::ofstream out(chosen[1] + "/" + name, std::ios::binary);
            out << text;
            std::printf("wrote %s/%s\n", chosen[1].c_str(), name.c_str());
            if (!out.flush())
                return 1;
        }
        return 0;
    }
    if (chosen.empty())
        for (const auto& group : groups)
            chosen.push_back(group.first);

    for (const auto& name : chosen) {
        auto group = groups.find(name);
        if (group == groups.end()) {
            std::printf("unknown test group %s\n", name.c_str());
            return 2;
        }
        std::printf("%s\n", name.c_str());

        // Count an error that escapes a check as a failure and go on with the next group
        try {
            group->second();
        } catch (const Error& error) {
            check(std::string("unexpected error: ") + error.what(), false);
        }
    }
    std::printf("%d check%s failed\n", failures, failures == 1 ? "" : "s");
    return failures == 0 ? 0 : 1;
}
