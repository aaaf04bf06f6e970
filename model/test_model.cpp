// Tests of the loop model and its measurements

#include "analysis.hpp"
#include "scenarios.hpp"
#include "test_checks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <map>
#include <string>

using namespace bosun::model;
using namespace bosun::model::testing;

namespace {

const double pi = std::acos(-1.0);
const double ps = 1e-12;
const std::string cases = "tests/cases/model/";

Parameters known() {
    return read_parameters(cases + "known.txt");
}

// Partial band and modulus table, as the loop bench writes it

void test_partial() {
    Parameters p = read_parameters(cases + "partial.txt");
    near("band 29 at fine 255", p.band(29).fine255, 1.03e-9, 1e-18);
    near("kick code step in band 27", p.kick_unit_at(27), 0.125 * ps, 1e-18);
    check("high time at N = 20", p.high_cycles(20) == 10);
    fails("band 30 used", [&] { p.period(30, 0, 0, kick_half); }, "band 30 is not in the parameter file");
    fails("kick unit in band 26", [&] { p.kick_unit_at(26); }, "band 26 is not in the parameter file");
    fails("N = 10 used", [&] { p.high_cycles(10); }, "no divider high time for modulus 10");

    Setting setting = setting_for(p, 1e9);
    check("1 GHz still in band 28", setting.coarse == 28);
    fails("no band at 500 MHz", [&] { setting_for(p, 500e6); }, "no band holds");

    // Run the locked scenario on it, and a warm start at N = 10 that needs what it lacks
    Loop loop(p);
    double first = warm_start(loop, 20, 0, 300 * ps);
    auto points = bench_run(loop, first, 50, 20, 1);
    check("locked scenario runs on bands 27 to 29", points.size() == 51);
    fails("warm start at N = 10", [&] {
        Loop other(p);
        warm_start(other, 10, 0, 300 * ps);
    }, "no band holds");

    fails("kick band missing", [] { read_parameters(cases + "partial_no_kick_band.txt"); },
          "no band 28, where the kick unit was measured");
    fails("no band at all", [] { read_parameters(cases + "partial_no_band.txt"); }, ": no band");
}

// Parameter file

void test_parameters() {
    Parameters p = known();
    check("corner read", p.corner == "synthetic");
    near("band 28 at fine 0", p.bands[28].fine0, 0.98e-9, 1e-18);
    near("band 28 at fine 255", p.bands[28].fine255, 1.02e-9, 1e-18);
    check("high time at N = 15", p.high_cycles(15) == 7);
    near("switching point of loop B", p.switch_b, 10 * ps, 1e-18);

    fails("missing file", [] { read_parameters(cases + "no_such_file.txt"); }, "cannot open file");
    fails("empty file", [] { read_parameters(cases + "empty.txt"); }, "no corner");
    fails("band missing, then used", [] { read_parameters(cases + "missing_band.txt").period(17, 0, 0, kick_half); },
          "band 17 is not in the parameter file");
    fails("garbled number", [] { read_parameters(cases + "garbled_number.txt"); },
          "garbled_number.txt:8: '0.125e-1x' is not a number");
    fails("file cut in a band row", [] { read_parameters(cases + "cut_mid_row.txt"); },
          "cut_mid_row.txt:30: band needs 3 values, found 2");
    fails("modulus missing, then used", [] { read_parameters(cases + "missing_modulus.txt").high_cycles(15); },
          "no divider high time for modulus 15");
    fails("key missing", [] { read_parameters(cases + "missing_key.txt"); }, "no switch_b_s");
    fails("band repeated", [] { read_parameters(cases + "repeated_band.txt"); }, "band 5 given twice");

    // Noise figures
    check("no noise in the synthetic set", !p.noise_measured());
    fails("run with noise on a set without it", [&] { measured_noise(p, 1); }, "no dco_period_jitter_s");
    Parameters noisy = read_parameters(cases + "known_noise.txt");
    Noise noise = measured_noise(noisy, 7);
    near("DCO period jitter read", noise.dco_jitter, 0.5 * ps, 1e-18);
    near("detector noise read", noise.detector_jitter, 1 * ps, 1e-18);
    check("seed passed on", noise.seed == 7);
    fails("one noise figure alone", [] { read_parameters(cases + "noise_one_key.txt"); }, "must be given together");
    fails("zero period jitter", [] { read_parameters(cases + "noise_zero.txt"); },
          "dco_period_jitter_s must be positive");

    test_partial();
}

// DCO period from the band table, and the edges of a running model

void test_dco() {
    Parameters p = known();
    double hold = p.period(28, 0, 0, kick_half);
    near("period at fine 0, hold", hold, 0.98e-9, 1e-18);
    near("period at fine 255, hold", p.period(28, 255, 0, kick_half), 1.02e-9, 1e-18);
    near("period at fine 51", p.period(28, 51, 0, kick_half), 0.988e-9, 1e-18);
    near("slow kick of 16 steps", p.period(28, 0, 16, kick_half) - hold, 2 * ps, 1e-18);
    near("fast kick of 16 steps", p.period(28, 0, 0, kick_half - 16) - hold, -2 * ps, 1e-18);
    near("slow kick of 200 steps", p.period(28, 0, 200, kick_half) - hold, 25 * ps, 1e-18);
    near("fast half fully on", p.period(28, 0, 0, 0) - hold, -31.875 * ps, 1e-18);
    near("kick code step scaled by the band's fine range", p.kick_unit_at(0), 0.125 * ps, 1e-18);

    // Kick bits weighed one by one
    Parameters weighed = read_parameters(cases + "known_kick_bits.txt");
    check("kick bits read", weighed.kick_bits_measured() && !p.kick_bits_measured());
    double weighed_hold = weighed.period(28, 0, 0, kick_half);
    near("hold unchanged by the bit weights", weighed_hold, 0.98e-9, 1e-18);
    near("slow code 48 from bits 4 and 5", weighed.period(28, 0, 48, kick_half) - weighed_hold, 46 * 0.125 * ps, 1e-18);
    near("fast code 48 from bits 4 and 5", weighed.period(28, 0, 0, kick_half - 48) - weighed_hold, -47 * 0.125 * ps, 1e-18);
    near("slow code 3 from bits 0 and 1", weighed.period(28, 0, 3, kick_half) - weighed_hold, 3 * 0.125 * ps, 1e-18);
    near("bit weights scaled by the band's fine range", weighed.period(0, 0, 48, kick_half) - weighed.period(0, 0, 0, kick_half),
         46 * 0.125 * ps, 1e-18);
    fails("one kick bit missing", [] { read_parameters(cases + "kick_bits_one_short.txt"); }, "15 of 16 kick bits given");
    fails("kick bit repeated", [] { read_parameters(cases + "kick_bit_repeated.txt"); }, "kick bit slow 3 given twice");

    // Kick line glitches against the phase at which the lines switch
    Parameters glitchy = read_parameters(cases + "known_glitch.txt");
    near("no glitch without a table", p.kick_glitch(28, 0.1, 0, kick_half, 48, kick_half), 0, 1e-18);
    near("slow lines up at 0.1", glitchy.kick_glitch(28, 0.1, 0, kick_half, 48, kick_half), -4.8 * ps, 1e-18);
    near("slow lines up at 1.1, a period later", glitchy.kick_glitch(28, 1.1, 0, kick_half, 48, kick_half), -4.8 * ps, 1e-18);
    near("slow lines up midway between the rows", glitchy.kick_glitch(28, 0.35, 0, kick_half, 48, kick_half), 0, 1e-18);
    near("slow lines up at 0, across the wrap", glitchy.kick_glitch(28, 0, 0, kick_half, 48, kick_half), -0.06 * 48 * ps, 1e-18);
    near("a boost's exit, both halves down, at 0.1", glitchy.kick_glitch(28, 0.1, 48, kick_half, 0, kick_half - 48),
         9.6 * ps, 1e-18);
    near("a low-gear flip, bit 2 up in both halves, at 0.6", glitchy.kick_glitch(28, 0.6, 0, kick_half - 4, 4, kick_half),
         0.8 * ps, 1e-18);
    // The offset's binary carry 7 to 8 switches four lines but changes the area by one code
    near("offset carry 7 to 8 at 0.1", glitchy.kick_glitch(28, 0.1, 7, kick_half, 8, kick_half), -0.1 * ps, 1e-18);
    near("offset kept under a fast kick of 4 at 0.1", glitchy.kick_glitch(28, 0.1, 6, kick_half, 6, kick_half - 4),
         0.4 * ps, 1e-18);
    near("offset 6 to 7 under a fast kick of 4 at 0.1", glitchy.kick_glitch(28, 0.1, 6, kick_half, 7, kick_half - 4),
         0.3 * ps, 1e-18);
    near("slow kick of 4 on the offset at 0.1", glitchy.kick_glitch(28, 0.1, 6, kick_half, 10, kick_half), -0.4 * ps,
         1e-18);
    fails("one glitch phase", [] { read_parameters(cases + "glitch_one_phase.txt"); }, "one kick glitch phase");
    fails("glitch phases out of order", [] { read_parameters(cases + "glitch_out_of_order.txt"); },
          "kick glitch phase 0.1 is not above the one before");

    Setting setting = setting_for(p, 1e9);
    check("1 GHz in band 28", setting.coarse == 28);
    near("1 GHz at fine 127.5", setting.fine, 127.5, 1e-6);
    fails("no band at 2 GHz", [&] { setting_for(p, 2e9); }, "no band holds");

    // Warm start: the edges before REF's stream follow the preset codes
    Loop loop(p, {}, true);
    double first = warm_start(loop, 20, 0, 0);
    const auto& edges = loop.trace().dco_edges;
    check("DCO runs before the stream", edges.size() > 40);
    const Codes& codes = loop.codes();
    check("preset band applied", codes.coarse == 28 && codes.kick_slow == 0 && codes.kick_fast == kick_half);
    double expected = p.period(28, codes.fine, 0, kick_half);
    near("DCO period at the applied fine code", edges[20] - edges[19], expected, 1e-18);
    check("stream starts after the divider's edges", first > loop.trace().fb_a_rises.back());
}

// Warm starts at both ends of the modulus range

void test_modulus() {
    Parameters p = read_parameters(cases + "typical.txt");
    for (int modulus : {10, 20}) {
        std::string name = "N = " + std::to_string(modulus) + ": ";
        Loop loop(p, {}, true);
        double first = warm_start(loop, modulus, 0, 300 * ps);
        const auto& rises = loop.trace().fb_a_rises;
        double period = p.period(loop.codes().coarse, loop.codes().fine, 0, kick_half);
        near(name + "output period of N DCO periods", rises[rises.size() - 1] - rises[rises.size() - 2],
             modulus * period, 1e-15);
        near(name + "DCO within 1 % of N x 50 MHz", period * modulus / p.ref_period, 1, 0.01);
        loop.run_until(first + 300 * p.ref_period);
        check(name + "lock held from a 300 ps start", loop.codes().lock && lock_losses(loop.trace().lock, first) == 0);
        auto errors = phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, p.switch_a, p.ref_period);
        double worst = 0;
        for (std::size_t k = errors.size() - 16; k < errors.size(); ++k)
            worst = std::max(worst, std::fabs(errors[k].error));
        check(name + "last 16 phase errors within 50 ps", worst < 50 * ps);
    }
}

// Divider counts and delay

void test_divider() {
    Parameters p = known();
    Loop loop(p, {}, true);
    warm_start(loop, 20, 0, 0);
    const auto& rises = loop.trace().fb_a_rises;
    const auto& edges = loop.trace().dco_edges;
    check("divider A has rising edges", rises.size() >= 2);
    double period = p.period(28, loop.codes().fine, 0, kick_half);
    near("one output period of 20 DCO periods", rises[1] - rises[0], 20 * period, 1e-15);
    double behind = 0;
    for (double edge : edges)
        if (edge < rises[1])
            behind = edge;
    near("output edge one rise delay after its DCO edge", rises[1] - behind, 250 * ps, 1e-15);
    near("divider B follows divider A", loop.trace().fb_b_rises[1], rises[1], 1e-18);
}

// Restart of both dividers after an upset of divider B

void test_restart() {
    Parameters p = known();
    Loop loop(p, {}, true);
    double first = warm_start(loop, 20, 0, p.switch_a);
    loop.run_until(first + 300 * p.ref_period + p.ref_period / 4);
    double struck = loop.now();
    loop.shift_divider(1, 3);
    loop.run_until(struck + 40 * p.ref_period);

    const Trace& trace = loop.trace();
    check("one restart of each divider", trace.restarts_a.size() == 1 && trace.restarts_b.size() == 1);
    if (trace.restarts_a.empty() || trace.restarts_b.empty())
        return;
    check("both on the same DCO edge", trace.restarts_a[0] == trace.restarts_b[0]);
    check("within 10 REF cycles of the upset", trace.restarts_a[0] - struck < 10 * p.ref_period);

    // The next output edge comes N - 1 DCO cycles after the capturing edge
    double capture = trace.restarts_a[0];
    double rise = 0;
    for (double edge : trace.fb_a_rises)
        if (edge > capture) {
            rise = edge;
            break;
        }
    int cycles = 0;
    double behind = 0;
    for (double edge : trace.dco_edges)
        if (edge > capture && edge < rise) {
            ++cycles;
            behind = edge;
        }
    check("19 DCO cycles from capture to the next output edge", cycles == 19);
    near("output edge one rise delay after its DCO edge", rise - behind, 250 * ps, 1e-15);
    check("dividers together again", trace.fb_a_rises.back() == trace.fb_b_rises.back());
}

// Tone gain

void test_gain() {
    const double frequency = 1e6, step = 20e-9;
    std::vector<double> times, input, output, doubled;
    for (int k = 0; k < 1000; ++k) {
        double t = k * step;
        times.push_back(t);
        input.push_back(20 * ps * std::sin(2 * pi * frequency * t));
        output.push_back(5 * ps + 10 * ps * std::sin(2 * pi * frequency * t - 0.3));
        doubled.push_back(40 * ps * std::sin(2 * pi * frequency * t));
    }
    near("half gain with a delay and an offset", tone_gain(times, input, output, frequency), 0.5, 1e-9);
    near("gain of two", tone_gain(times, input, doubled, frequency), 2, 1e-9);
    auto short_output = output;
    short_output.pop_back();
    fails("fewer outputs than times", [&] { tone_gain(times, input, short_output, frequency); }, "as many");
    fails("under two tone periods", [&] { tone_gain(times, input, output, 0.05e6); }, "fewer than two");
    std::vector<double> silent(times.size(), 0.0);
    fails("no tone in the input", [&] { tone_gain(times, silent, output, frequency); }, "carries no tone");
}

// Bandwidth and the largest of several

void test_bandwidth() {
    near("fall between 3 and 4 MHz", bandwidth({1e6, 2e6, 3e6, 4e6, 5e6}, {1, 1, 0.9, 0.5, 0.2}),
         3e6 * std::pow(4.0 / 3, (0.9 - 1 / std::sqrt(2.0)) / 0.4), 1);
    near("last fall taken after a dip", bandwidth({1e6, 2e6, 3e6, 4e6}, {1, 0.6, 1.2, 0.5}),
         3e6 * std::pow(4.0 / 3, (1.2 - 1 / std::sqrt(2.0)) / 0.7), 1);
    fails("gain still high at the top tone", [] { bandwidth({1e6, 2e6}, {1, 0.9}); }, "above -3 dB");
    fails("gain low at the first tone", [] { bandwidth({1e6, 2e6}, {0.5, 0.2}); }, "below -3 dB");
    fails("frequencies out of order", [] { bandwidth({2e6, 1e6}, {1, 0.2}); }, "must rise");
    fails("one gain", [] { bandwidth({1e6}, {1}); }, "at least two");

    Worst first = largest({7.5, 3.25});
    Worst second = largest({3.25, 7.5});
    check("largest first of two", first.value == 7.5 && first.index == 0);
    check("largest second of two", second.value == 7.5 && second.index == 1);
    fails("no values", [] { largest({}); }, "no values");
    fails("not a number", [] { largest({1, std::nan("")}); }, "not finite");
}

// Recovery after a step

void test_recovery() {
    std::vector<PhaseSample> errors;
    const double values[] = {5, 1000, 500, 100, 40, -30, 20, 60, 10, -45, 5, 0};
    for (int k = 0; k < 12; ++k)
        errors.push_back({k * 1e-6, values[k] * ps});
    near("inside from the ninth sample", recovery_time(errors, 1e-6, 0, 50 * ps), 7e-6, 1e-15);
    near("centre moved by 20 ps", recovery_time(errors, 1e-6, 20 * ps, 50 * ps), 9e-6, 1e-15);
    near("mean of the first two", mean_error(errors, 0, 2e-6), 502.5 * ps, 1e-18);
    errors.push_back({12e-6, 70 * ps});
    fails("outside at the end", [&] { recovery_time(errors, 1e-6, 0, 50 * ps); }, "still outside");
    fails("no samples after the step", [&] { recovery_time(errors, 20e-6, 0, 50 * ps); }, "fewer than two");

    std::vector<double> ref{0, 20e-9, 40e-9, 60e-9};
    std::vector<double> feedback{-5e-12, 40.03e-9, 60e-9 - 12e-12};
    auto phase = phase_errors(ref, feedback, 2e-12, 20e-9);
    check("three REF edges with feedback", phase.size() == 3);
    near("feedback 5 ps ahead", phase[0].error, -7 * ps, 1e-18);
    near("feedback 30 ps behind", phase[1].error, 28 * ps, 1e-18);
}

// Worst DJ window

void test_window() {
    const double period = 1e-9;
    auto grid = [&](double first_shift, double second_shift) {
        std::vector<double> edges;
        for (int k = 0; k < 400; ++k)
            edges.push_back(k * period + (k == 50 ? first_shift : 0) + (k == 300 ? second_shift : 0));
        return edges;
    };
    Worst early = worst_window_pp(grid(30 * ps, -20 * ps), period, 21, 20);
    Worst late = worst_window_pp(grid(-20 * ps, 30 * ps), period, 21, 20);
    near("larger shift first", early.value, 30 * ps, 1e-15);
    check("its window holds edge 50", early.index <= 50 && early.index + 21 > 50);
    near("larger shift second", late.value, 30 * ps, 1e-15);
    check("its window holds edge 300", late.index <= 300 && late.index + 21 > 300);
    auto gap = grid(0, 0);
    gap.erase(gap.begin() + 100);
    fails("edge missing", [&] { worst_window_pp(gap, period, 21, 20); }, "edge missing");
    fails("shorter than a window", [&] { worst_window_pp({0, 1e-9}, period, 21, 20); }, "fewer edges");
}

// Spur

void test_spur() {
    const double period = 1e-9;
    auto modulated = [&](double first_dbc, double first_offset, double second_dbc, double second_offset) {
        std::vector<double> edges;
        for (int k = 0; k < 40000; ++k) {
            double t = k * period;
            // a sideband of beta / 2 from a phase tone of peak beta
            double a = 2 * std::pow(10, first_dbc / 20) / (2 * pi / period);
            double b = 2 * std::pow(10, second_dbc / 20) / (2 * pi / period);
            edges.push_back(t + a * std::sin(2 * pi * first_offset * t) + b * std::sin(2 * pi * second_offset * t));
        }
        return edges;
    };
    Spur one = largest_spur(modulated(-40, 2.5e6, -80, 7e6), period, 300e3);
    near("-40 dBc line", one.dbc, -40, 0.05);
    near("at 2.5 MHz", one.offset, 2.5e6, 100e3);
    Spur two = largest_spur(modulated(-60, 1.25e6, -45, 6.25e6), period, 300e3);
    near("larger line second", two.dbc, -45, 0.05);
    near("at 6.25 MHz", two.offset, 6.25e6, 100e3);
    Spur three = largest_spur(modulated(-45, 1.25e6, -60, 6.25e6), period, 300e3);
    near("larger line first", three.dbc, -45, 0.05);
    near("at 1.25 MHz", three.offset, 1.25e6, 100e3);
    fails("too few edges", [] { largest_spur({0, 1e-9, 2e-9}, 1e-9, 300e3); }, "fewer than 256");
    auto gap = modulated(-40, 2.5e6, -80, 7e6);
    gap.erase(gap.begin() + 1000);
    fails("edge missing", [&] { largest_spur(gap, period, 300e3); }, "edge missing");
}

// Lock time, and a locked model

void test_lock() {
    near("last rise of lock", lock_time({{1e-6, true}, {2e-6, false}, {3e-6, true}}, 0), 3e-6, 1e-18);
    near("rise counted from the start", lock_time({{5e-6, true}}, 1e-6), 4e-6, 1e-18);
    fails("lock low at the end", [] { lock_time({{1e-6, true}, {2e-6, false}}, 0); }, "not set");
    fails("lock never set", [] { lock_time({}, 0); }, "not set");
    check("two losses after the start", lock_losses({{1e-6, true}, {2e-6, false}, {3e-6, true}, {4e-6, false}}, 0) == 2);
    check("one loss after 3 us", lock_losses({{1e-6, true}, {2e-6, false}, {3e-6, true}, {4e-6, false}}, 3e-6) == 1);

    // The warm-started model holds lock with its feedback edge near REF
    Parameters p = known();
    Loop loop(p);
    double first = warm_start(loop, 20, 0, 300 * ps);
    loop.run_until(first + 300 * p.ref_period);
    auto errors = phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, p.switch_a, p.ref_period);
    check("lock held from a 300 ps start", loop.codes().lock && lock_losses(loop.trace().lock, first) == 0);
    near("first phase error", errors.front().error, -300 * ps - p.switch_a, 1e-15);
    double worst = 0;
    for (std::size_t k = errors.size() - 16; k < errors.size(); ++k)
        worst = std::max(worst, std::fabs(errors[k].error));
    check("last 16 phase errors within 50 ps", worst < 50 * ps);
    std::printf("    worst of the last 16: %.1f ps\n", worst / ps);

    // In lock the fraction rides on the slow half, and the trace keeps the decision's kick apart
    Parameters typical = read_parameters(cases + "typical.txt");
    Loop held(typical);
    first = warm_start(held, 20, 0.5, typical.switch_a);
    held.run_until(first + 300 * typical.ref_period);
    int integral = held.read(Registers::integral);
    int ratio = held.read(Registers::kick_ratio);
    int whole = (integral & 0xff) * ratio >> 16;
    const Codes& codes = held.codes();
    check("lock held with the fraction on the slow half", codes.lock && lock_losses(held.trace().lock, first) == 0);
    check("offset from the fraction and the ratio", codes.kick_offset == whole || codes.kick_offset == whole + 1);
    check("fine code at the integral's integer part", codes.fine == integral >> 8);
    int smallest = 0;
    for (const auto& [time, kick] : held.trace().kicks)
        if (time > first && kick != 0 && (smallest == 0 || std::abs(kick) < smallest))
            smallest = std::abs(kick);
    bool whole_kicks = smallest > 0;
    for (const auto& [time, kick] : held.trace().kicks)
        if (time > first && kick != 0 && std::abs(kick) % smallest != 0)
            whole_kicks = false;
    check("every kick a multiple of the low gear's", whole_kicks);
    std::printf("    integral %.3f LSB, offset %d codes at ratio %.2f, low-gear kick %d codes\n", integral / 256.0,
                codes.kick_offset, ratio / 256.0, smallest);
}

// Kick entry picked by the switched load, which follows the measured coarse step

// Smallest kick code after `from`, the low gear's entry
int low_gear_entry(const Loop& loop, double from) {
    int smallest = 0;
    for (const auto& [time, kick] : loop.trace().kicks)
        if (time >= from && kick != 0 && (smallest == 0 || std::abs(kick) < smallest))
            smallest = std::abs(kick);
    return smallest;
}

// Table entry of the load, with the header's offset of 259 LSB and groups of 512
int table_entry(int table, int coarse, int fine, int kick_step) {
    int load = coarse * kick_step / 256 + fine;
    int group = std::min((load + 259) >> 9, 7);
    return (table >> (4 * group)) & 15;
}

void test_kick() {
    // Take the step at the boundary whose lower band is even, from evenly spaced bands
    Parameters even = known();
    for (int code = 0; code < 64; ++code)
        even.bands[code] = {1e-9 + code * 30 * ps, 1e-9 + code * 30 * ps + 255 * 0.3 * ps};
    check("step next to band 10", learned_step(even, 10, 1.35e-9) == 100 * 256);
    check("step next to band 11", learned_step(even, 11, 1.35e-9) == 100 * 256);
    even.bands[11] = {};
    check("no step without band 11", learned_step(even, 10, 1.35e-9) == -1);

    // Restore the step at a warm start, and pick the entry from the load it implies
    Parameters p = read_parameters(cases + "ss_125C_1v71_rc_low.txt");
    const int modulus = 14;
    Setting setting = setting_for(p, modulus / p.ref_period);
    int step = learned_step(p, setting.coarse, p.ref_period / modulus);
    check("step learned at the crossing", step > 40 * 256 && step < 90 * 256);
    Loop loop(p);
    double first = warm_start(loop, modulus, 0, p.switch_a);
    loop.run_until(first + 300 * p.ref_period);
    int table = loop.read(5) << 16 | loop.read(4);
    int kick_step = loop.read(Registers::kick_step);
    check("kick step written back", kick_step == step);
    int entry = low_gear_entry(loop, first + 200 * p.ref_period);
    int fine = static_cast<int>(std::lround(setting.fine));
    check("entry of the load group", entry == table_entry(table, setting.coarse, fine, kick_step) ||
                                         entry == table_entry(table, setting.coarse, fine + 1, kick_step) ||
                                         entry == table_entry(table, setting.coarse, fine - 1, kick_step));
    std::printf("    band %d, fine %d, step %.1f LSB: entry %d\n", setting.coarse, fine, kick_step / 256.0, entry);

    // A larger step, as at a high-C MIM corner, gives a larger entry in the same band
    Loop larger(p);
    first = warm_start_at(larger, modulus, setting.coarse, fine * 256, p.switch_a, step * 3 / 2);
    larger.run_until(first + 300 * p.ref_period);
    int larger_entry = low_gear_entry(larger, first + 200 * p.ref_period);
    check("larger step, larger entry", larger_entry > entry);
    std::printf("    step %.1f LSB: entry %d\n", larger.read(Registers::kick_step) / 256.0, larger_entry);

    // Keep the reset step in the loop bench's warm start, as the transistor deck does
    Loop bench(p);
    warm_start(bench, 20, 0, 300 * ps, false);
    check("reset step without the write", bench.read(Registers::kick_step) == 0x5300);
}

// The loop bench's scenario, with divider A upset either way

void test_bench() {
    Parameters p = known();
    const double dco_period = p.ref_period / 20;

    // Write the set's own fine LSB in kick codes, 1.25, because the reset ratio is the DCO's 12.5
    // and would put ten times the fraction on the slow half
    const Band& kick_band = p.band(p.kick_band);
    int ratio = static_cast<int>(std::lround(256 * (kick_band.fine255 - kick_band.fine0) / 255 / p.kick_unit));
    Setting setting = setting_for(p, 20 / p.ref_period);
    int integral = static_cast<int>(std::lround(setting.fine * 256));
    int step = learned_step(p, setting.coarse, p.ref_period / 20);
    for (int shift : {0, 1, -1}) {
        Loop loop(p);
        double first = warm_start_at(loop, 20, setting.coarse, integral, 300 * ps, step, ratio);
        check("set's own ratio written", loop.read(Registers::kick_ratio) == ratio);
        auto points = bench_run(loop, first, 50, 20, shift);
        bosun::Settle settle = bosun::settle(points, {20, 30 * ps, 16, dco_period});
        std::string name = "shift " + std::to_string(shift) + ": ";
        check(name + "one point for each REF cycle 0 to 50", points.size() == 51);
        near(name + "first phase error", points.front().offset, -300 * ps - p.switch_a, 1e-15);
        check(name + "settled before the strike", settle.settled && settle.settle_cycle > 0);
        check(name + "shift read back from the phase", settle.shift == shift);
        near(name + "cycle 21 moved by the shift", points[21].offset - settle.centre, shift * dco_period, 100 * ps);
        check(name + (shift == 0 ? "no upset cycle" : "upset cycles after the strike"),
              (settle.upset_cycles > 0) == (shift != 0));
        check(name + "last 16 cycles within 50 ps peak to peak", settle.pp < 50 * ps);
        std::printf("    settled at cycle %zu, peak to peak %.1f ps\n", settle.settle_cycle, settle.pp / ps);
    }
    fails("strike after the run", [&] {
        Loop loop(p);
        bench_run(loop, warm_start(loop, 20, 0, 300 * ps), 20, 20, 1);
    }, "strike cycle must fall inside the run");
}

}  // namespace

int main(int argc, char** argv) {
    const std::map<std::string, std::function<void()>> groups{
        {"parameters", test_parameters}, {"dco", test_dco},   {"divider", test_divider}, {"modulus", test_modulus},
        {"restart", test_restart},       {"gain", test_gain},             {"bandwidth", test_bandwidth}, {"recovery", test_recovery},
        {"window", test_window},         {"spur", test_spur}, {"lock", test_lock},
        {"bench", test_bench},           {"kick", test_kick}};
    return run_groups(groups, argc, argv);
}
