// Tests of the waveform measurements

#include "meas.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>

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

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, void (*)()> groups = {
        {"table", test_table}, {"edges", test_edges}, {"period", test_period}, {"duty", test_duty},
        {"tie", test_tie},     {"lock", test_lock},   {"phase", test_phase}};
    std::vector<std::string> chosen(argv + 1, argv + argc);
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
        group->second();
    }
    std::printf("%d check%s failed\n", failures, failures == 1 ? "" : "s");
    return failures == 0 ? 0 : 1;
}
