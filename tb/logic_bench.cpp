// Loop logic bench around the model

#include "analysis.hpp"
#include "scenarios.hpp"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <string>
#include <vector>

using namespace bosun::model;

namespace {

const double ps = 1e-12, us = 1e-6;

struct Case {
    std::string name;
    std::function<std::string(const Parameters&)> run;
};

// Every period of every band times a factor
Parameters scaled(const Parameters& parameters, double factor) {
    Parameters result = parameters;
    for (Band& band : result.bands) {
        band.fine0 *= factor;
        band.fine255 *= factor;
    }
    return result;
}

// Largest phase error of divider A over the last `cycles` REF edges
double last_error(const Loop& loop, int cycles) {
    auto errors = phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, loop.parameters().switch_a,
                               loop.parameters().ref_period);
    if (errors.size() < static_cast<std::size_t>(cycles))
        return 1;
    double worst = 0;
    for (std::size_t k = errors.size() - cycles; k < errors.size(); ++k)
        worst = std::max(worst, std::fabs(errors[k].error));
    return worst;
}

std::string describe(const Loop& loop) {
    char text[160];
    std::snprintf(text, sizeof text, "lock %d, cal_fail %d, coarse %d, fine %d, last 16 phase errors within %.0f ps",
                  int(loop.codes().lock), int(loop.codes().cal_fail), loop.codes().coarse, loop.codes().fine,
                  last_error(loop, 16) / ps);
    return text;
}

// Cold start: lock within 20 us with the feedback on REF, from the dividers' power-up counts
// and with loop B's switching point moved by `offset` from loop A's
std::string cold(const Parameters& parameters, int modulus, double offset = 0, int count = 0) {
    Parameters pair = parameters;
    pair.switch_b += offset;
    Loop loop(pair);
    loop.preset_divider(0, count);
    loop.preset_divider(1, count);
    cold_start(loop, modulus, 5e-9);
    loop.run_until(20 * us);
    std::string state = describe(loop);
    if (!loop.codes().lock || loop.codes().cal_fail || last_error(loop, 16) > 100 * ps)
        return "no lock in 20 us: " + state;
    if (lock_losses(loop.trace().lock, 0) > 0)
        return "lock fell after it was set: " + state;
    return "";
}

// The same from both dividers at 0, a quarter and a half of N
std::string cold_counts(const Parameters& parameters, int modulus, double offset) {
    for (int count : {0, modulus / 4, modulus / 2}) {
        std::string problem = cold(parameters, modulus, offset, count);
        if (!problem.empty())
            return "dividers from " + std::to_string(count) + ", " + problem;
    }
    return "";
}

// Warm start 300 ps off with the switching points apart and the preset up to half an LSB off:
// the boost must bring the phase within 30 ps of REF by cycle 16 and keep lock, whatever
// holds the pair gives on the way
std::string warm_pair(const Parameters& parameters, double offset) {
    Parameters pair = parameters;
    pair.switch_b += offset;
    for (double residual : {-0.5, -0.25, 0.0, 0.25, 0.5}) {
        Loop loop(pair);
        double first = warm_start(loop, 20, residual, 300 * ps);
        auto points = bench_run(loop, first, 50, 20, 0);
        int arrival = -1;
        for (std::size_t k = 0; k < points.size() && arrival < 0; ++k)
            if (std::fabs(points[k].offset) <= 30 * ps)
                arrival = static_cast<int>(k);
        char text[40];
        std::snprintf(text, sizeof text, "preset %+.2f LSB off, ", residual);
        std::string state = text + describe(loop) + ", within 30 ps at cycle " + std::to_string(arrival);
        if (arrival < 0 || arrival > 16)
            return "not within 30 ps by cycle 16: " + state;
        if (!loop.codes().lock || lock_losses(loop.trace().lock, first) > 0)
            return "lock fell: " + state;
    }
    return "";
}

// Top band at exactly 1000 MHz: the search must recount at fine 0 and lock at code 0
std::string top_band(const Parameters& parameters) {
    Parameters top = scaled(parameters, 1e-9 / parameters.bands[0].fine0);
    Loop loop(top);
    cold_start(loop, 20, 5e-9);
    loop.run_until(20 * us);
    std::string state = describe(loop);
    if (loop.codes().cal_fail)
        return "cal_fail raised: " + state;
    if (!loop.codes().lock || loop.codes().coarse != 0 || last_error(loop, 16) > 100 * ps)
        return "no lock at code 0 in 20 us: " + state;
    return "";
}

// A DCO whose range stops short of 1000 MHz cannot reach N = 20
std::string out_of_range(const Parameters& parameters, double top) {
    Parameters slow = scaled(parameters, 1 / top / parameters.bands[0].fine0);
    Loop loop(slow);
    cold_start(loop, 20, 5e-9);
    loop.run_until(20 * us);
    std::string state = describe(loop);
    if (!loop.codes().cal_fail)
        return "cal_fail not raised: " + state;
    if (loop.codes().lock)
        return "lock set: " + state;
    return "";
}

// N written in lock: lock must fall and the loop relock at the new modulus
std::string modulus_write(const Parameters& parameters) {
    Loop loop(parameters);
    cold_start(loop, 20, 5e-9);
    loop.run_until(20 * us);
    if (!loop.codes().lock)
        return "no lock at N = 20 before the write: " + describe(loop);
    double written = loop.now();
    loop.write(Registers::control, Registers::control_word(true, false, 18));
    loop.run_until(written + 2 * us);
    if (lock_losses(loop.trace().lock, written) == 0)
        return "lock did not fall within 2 us of the write: " + describe(loop);
    loop.run_until(written + 22 * us);
    std::string state = describe(loop);
    if (!loop.codes().lock || loop.codes().cal_fail || last_error(loop, 16) > 100 * ps)
        return "no relock at N = 18 within 20 us: " + state;
    return "";
}

// Slow drift in lock: bands move, lock holds, no cal_fail. After a warm start the logic has
// learned no band step, after a cold start it has.
std::string drift(const Parameters& parameters, bool cold) {
    Loop loop(parameters);
    double first = 0;
    if (cold) {
        cold_start(loop, 20, 5e-9);
        loop.run_until(20 * us);
        if (!loop.codes().lock)
            return "no lock before the drift: " + describe(loop);
        first = loop.now();
    } else {
        first = warm_start(loop, 20, 0, parameters.switch_a);
        loop.run_until(first + 200 * parameters.ref_period);
    }
    const Band& band = parameters.bands[loop.codes().coarse];
    double range = (band.fine255 - band.fine0) / band.fine0;

    // Slow the DCO by 1.5 times its fine range over 2 ms, stepped every microsecond
    double start = loop.now();
    const int steps = 2000;
    for (int k = 1; k <= steps; ++k) {
        loop.scale_periods(1 + 1.5 * range * k / steps);
        loop.run_until(start + k * us);
    }
    loop.run_until(loop.now() + 20 * us);
    std::string state = describe(loop) + ", " + std::to_string(loop.trace().coarse.size()) + " band moves";
    if (loop.codes().cal_fail)
        return "cal_fail raised: " + state;
    if (loop.trace().coarse.empty())
        return "no band move: " + state;
    if (!loop.codes().lock || lock_losses(loop.trace().lock, first) > 0)
        return "lock fell: " + state;
    if (last_error(loop, 16) > 100 * ps)
        return "feedback off REF at the end: " + state;
    return "";
}

// Passed decisions at the rail: the target needs fine 256.5 in the preset band, so the loop
// must move one band slower before the rail and keep lock
std::string rail(const Parameters& parameters) {
    Setting setting = setting_for(parameters, 1e9);
    const Band& band = parameters.bands[setting.coarse];
    double needed = band.fine0 + (band.fine255 - band.fine0) * 256.5 / 255;
    Parameters shifted = scaled(parameters, 1e-9 / needed);
    Loop loop(shifted);
    double first = warm_start_at(loop, 20, setting.coarse, 255 * 256, shifted.switch_a);
    loop.run_until(first + 20 * us);
    std::string state = describe(loop);
    if (loop.codes().cal_fail)
        return "cal_fail raised: " + state;
    if (loop.codes().coarse != setting.coarse + 1)
        return "no move to band " + std::to_string(setting.coarse + 1) + ": " + state;
    if (!loop.codes().lock || last_error(loop, 16) > 100 * ps)
        return "no lock after the move: " + state;
    return "";
}

// Divider B upset by three counts in lock: both dividers restart within 10 REF cycles on the
// same DCO edge, and the output phase keeps its place
std::string upset(const Parameters& parameters) {
    Loop loop(parameters);
    double first = warm_start(loop, 20, 0, parameters.switch_a);
    loop.run_until(first + 300 * parameters.ref_period + parameters.ref_period / 4);
    auto before = phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, parameters.switch_a,
                               parameters.ref_period);
    double struck = loop.now();
    double mean = mean_error(before, struck - 5 * parameters.ref_period, struck);
    loop.shift_divider(1, 3);
    loop.run_until(struck + 40 * parameters.ref_period);

    const Trace& trace = loop.trace();
    char text[200];
    std::snprintf(text, sizeof text, "%zu restarts of A, %zu of B, %s", trace.restarts_a.size(),
                  trace.restarts_b.size(), describe(loop).c_str());
    std::string state = text;
    if (trace.restarts_a.size() != 1 || trace.restarts_b.size() != 1)
        return "not one restart of each divider: " + state;
    if (trace.restarts_a[0] != trace.restarts_b[0])
        return "dividers restarted on different DCO edges: " + state;
    if (trace.restarts_a[0] - struck > 10 * parameters.ref_period)
        return "restart more than 10 REF cycles after the upset: " + state;
    if (trace.fb_a_rises.back() != trace.fb_b_rises.back())
        return "dividers still apart: " + state;
    if (lock_losses(trace.lock, first) > 0)
        return "lock fell: " + state;
    auto after = phase_errors(trace.ref_rises, trace.fb_a_rises, parameters.switch_a, parameters.ref_period);
    for (const PhaseSample& sample : after)
        if (sample.time > struck && std::fabs(sample.error - mean) > 100 * ps)
            return "phase moved by more than 100 ps: " + state;
    return "";
}

// A 50 ps reference tone at 5 MHz in lock must not enter the boost, which only a tone below
// f_ref/16 may do
std::string tone_boost(const Parameters& parameters) {
    Noise noise{1, 0, 0, 50 * ps, 5e6};
    Loop loop(parameters, noise);
    double first = warm_start(loop, 20, 0, parameters.switch_a);
    double from = first + 100 * parameters.ref_period;
    loop.run_until(from + 1000 * parameters.ref_period);
    int smallest = kick_half + 1, largest = 0;
    for (const auto& [time, kick] : loop.trace().kicks)
        if (time > first && kick != 0) {
            smallest = std::min(smallest, std::abs(kick));
            if (time > from)
                largest = std::max(largest, std::abs(kick));
        }
    std::string state = describe(loop) + ", kicks of " + std::to_string(smallest) + " to " +
                        std::to_string(largest) + " code steps";
    if (largest >= 4 * smallest)
        return "boost entered: " + state;
    if (!loop.codes().lock || lock_losses(loop.trace().lock, first) > 0)
        return "lock fell: " + state;
    return "";
}

// Cold start with the divider high for 30 % or 70 % of its period at every modulus, where the
// fine search reads the detectors' sign on the shorter half period
std::string duty(const Parameters& parameters, double fraction, int modulus) {
    Parameters changed = parameters;
    for (auto& [n, high] : changed.divider_high)
        high = static_cast<int>(std::lround(fraction * n));
    Loop loop(changed);
    cold_start(loop, modulus, 5e-9);
    loop.run_until(20 * us);
    std::string state = describe(loop);
    if (!loop.codes().lock || loop.codes().cal_fail || last_error(loop, 16) > 100 * ps)
        return "no lock in 20 us: " + state;
    return "";
}

// Warm start with codes 10 % fast: the frequency count in lock must clear lock and the loop
// must find its band again
std::string wrong_warm_start(const Parameters& parameters) {
    Setting setting = setting_for(parameters, 1e9);
    Parameters fast = scaled(parameters, 1 / 1.1);
    Loop loop(fast);
    double first = warm_start_at(loop, 20, setting.coarse, static_cast<int>(setting.fine * 256), 0);
    loop.run_until(first + 5 * us);
    if (lock_losses(loop.trace().lock, first) == 0)
        return "lock held 10 % off for 5 us: " + describe(loop);
    loop.run_until(first + 25 * us);
    std::string state = describe(loop);
    if (!loop.codes().lock || loop.codes().cal_fail || last_error(loop, 16) > 100 * ps)
        return "no relock within 20 us: " + state;
    return "";
}

// Every kick weight of the parameters times a factor
Parameters kick_scaled(const Parameters& parameters, double factor) {
    Parameters result = parameters;
    result.kick_unit *= factor;
    for (double& bit : result.kick_slow_bits)
        bit *= factor;
    for (double& bit : result.kick_fast_bits)
        bit *= factor;
    for (auto& [phase, shift] : result.kick_glitch_table)
        shift *= factor;
    return result;
}

// A strike on a DCO node in lock: one DCO period of phase in either direction must leave lock
// set and settle within 50 ps of the phase before the step in 1.5 us. With `smallest_k` the kick
// is scaled to 2.03 ps a REF cycle, the least that the kick table gives.
std::string period_step(const Parameters& parameters, int modulus, bool smallest_k) {
    Parameters fit = parameters;
    if (smallest_k) {
        Loop probe(parameters);
        double first = warm_start(probe, modulus, 0, parameters.switch_a);
        probe.run_until(first + 300 * parameters.ref_period);
        double k = low_gear_k(probe, modulus, first + 100 * parameters.ref_period);
        if (k <= 0)
            return "no low-gear kick to scale";
        fit = kick_scaled(parameters, 2.03 * ps / k);
    }
    for (double periods : {1.0, -1.0}) {
        Loop loop(fit);
        double first = warm_start(loop, modulus, 0, fit.switch_a);
        loop.run_until(first + 300 * fit.ref_period);
        double stepped = loop.now();
        double k = low_gear_k(loop, modulus, first + 100 * fit.ref_period);
        dco_phase_step(loop, periods);
        loop.run_until(stepped + 10 * us);

        auto errors = phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, fit.switch_a, fit.ref_period);
        double centre = mean_error(errors, stepped - 100 * fit.ref_period, stepped);
        // A phase that never stays within 50 ps keeps the run's length as its figure
        double recovery = 10 * us;
        try {
            recovery = recovery_time(errors, stepped, centre, 50 * ps);
        } catch (const Error&) {
        }
        char text[120];
        std::snprintf(text, sizeof text, "step %+.0f period, K %.2f ps, settled in %.2f us, ", periods, k / ps,
                      recovery / us);
        std::string state = text + describe(loop);
        if (lock_losses(loop.trace().lock, first) > 0)
            return "lock fell: " + state;
        if (recovery > 1.5 * us)
            return "not settled in 1.5 us: " + state;
        std::fprintf(stderr, "logic-bench: %s\n", state.c_str());
    }
    return "";
}

// Time from `from` to the first fall of lock, or -1
double lock_fall(const Loop& loop, double from) {
    for (const Transition& change : loop.trace().lock)
        if (change.time > from && !change.level)
            return change.time - from;
    return -1;
}

// A frequency error in lock that the 64-cycle count may not see: lock must fall within 2.5 us
// for every error of 40 to 400 ps a REF cycle, either way
std::string frequency_loss(const Parameters& parameters, int modulus) {
    double slowest = 0;
    std::string worst;
    for (double error : {40, 70, 100, 150, 200, 250, 300, 350, 400})
        for (double sign : {1.0, -1.0}) {
            Loop loop(parameters);
            double first = warm_start(loop, modulus, 0, parameters.switch_a);
            loop.run_until(first + 300 * parameters.ref_period);
            double stepped = loop.now();
            frequency_step(loop, sign * error * ps);
            loop.run_until(stepped + 2.5 * us);
            double fall = lock_fall(loop, stepped);
            char text[80];
            std::snprintf(text, sizeof text, "%+.0f ps a REF cycle, ", sign * error);
            if (fall < 0)
                return "lock held 2.5 us at " + std::string(text) + describe(loop);
            if (fall > slowest) {
                slowest = fall;
                worst = text;
            }
        }
    std::fprintf(stderr, "logic-bench: slowest fall of lock %.2f us, at %s\n", slowest / us,
                 worst.substr(0, worst.size() - 2).c_str());
    return "";
}

// Warm start at a band off the codes of lock: lock must fall within 2.5 us, and at N = 10 a band
// is under the 312 ps a REF cycle that the frequency count can see
std::string band_off(const Parameters& parameters, int modulus, int bands) {
    Setting setting = setting_for(parameters, modulus / parameters.ref_period);
    int coarse = setting.coarse + bands;
    if (coarse < 0 || coarse > 63)
        return "no band " + std::to_string(coarse);
    int integral = static_cast<int>(std::lround(setting.fine * 256));
    Loop loop(parameters);
    double first = warm_start_at(loop, modulus, coarse, integral, parameters.switch_a,
                                 learned_step(parameters, setting.coarse, parameters.ref_period / modulus));
    double error = modulus * (parameters.period(coarse, integral >> 8, 0, kick_half) - parameters.ref_period / modulus);
    loop.run_until(first + 2.5 * us);
    double fall = lock_fall(loop, first);
    char text[120];
    std::snprintf(text, sizeof text, "band %d for %d, %+.0f ps a REF cycle, ", coarse, setting.coarse, error / ps);
    std::string state = text + describe(loop);
    if (fall < 0)
        return "lock held 2.5 us: " + state;
    std::fprintf(stderr, "logic-bench: %slock fell after %.2f us\n", text, fall / us);
    return "";
}

// Dump the logic over `cycles` REF cycles of lock at N = 20, after a cold start
// The flow's power run reads this VCD. Lock must hold over the whole dump, so that the
// activity is that of the locked loop.
int locked_vcd(const Parameters& parameters, const std::string& path, int cycles) {
    Loop loop(parameters);
    cold_start(loop, 20, 5e-9);
    loop.run_until(20 * us);
    if (!loop.codes().lock || loop.codes().cal_fail) {
        std::fprintf(stderr, "logic-bench: no lock in 20 us for the VCD: %s\n", describe(loop).c_str());
        return 1;
    }
    double from = loop.now();
    loop.trace_logic(path);
    loop.run_until(from + cycles * parameters.ref_period);
    if (!loop.codes().lock || lock_losses(loop.trace().lock, from) > 0) {
        std::fprintf(stderr, "logic-bench: lock fell during the VCD: %s\n", describe(loop).c_str());
        return 1;
    }
    std::fprintf(stderr, "logic-bench: %d locked REF cycles from %.3f us in %s: %s\n", cycles, from / us,
                 path.c_str(), describe(loop).c_str());
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    bool vcd = argc == 4 || argc == 6;
    if (!(argc == 2 || (vcd && std::string(argv[2]) == "--vcd" && (argc == 4 || std::string(argv[4]) == "--cycles")))) {
        std::fprintf(stderr, "usage: logic-bench PARAMETERS [--vcd FILE [--cycles N]]\n");
        return 2;
    }
    Parameters parameters;
    try {
        parameters = read_parameters(argv[1]);
        if (vcd)
            return locked_vcd(parameters, argv[3], argc == 6 ? std::stoi(argv[5]) : 2000);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic-bench: %s\n", error.what());
        return 1;
    }

    const std::vector<Case> cases{
        {"cold start at N = 10", [](const Parameters& p) { return cold(p, 10); }},
        {"cold start at N = 15", [](const Parameters& p) { return cold(p, 15); }},
        {"cold start at N = 20", [](const Parameters& p) { return cold(p, 20); }},
        {"cold start at N = 12, pair 8.78 ps apart", [](const Parameters& p) { return cold_counts(p, 12, 8.78 * ps); }},
        {"cold start at N = 12, pair 15 ps apart", [](const Parameters& p) { return cold_counts(p, 12, 15 * ps); }},
        {"cold start at N = 20, pair 15 ps apart", [](const Parameters& p) { return cold_counts(p, 20, 15 * ps); }},
        {"warm start 300 ps off, pair 15 ps apart", [](const Parameters& p) { return warm_pair(p, 15 * ps); }},
        {"warm start 300 ps off, pair -15 ps apart", [](const Parameters& p) { return warm_pair(p, -15 * ps); }},
        {"top band at exactly 1000 MHz", top_band},
        {"DCO range stops at 980 MHz", [](const Parameters& p) { return out_of_range(p, 980e6); }},
        {"DCO range stops at 950 MHz", [](const Parameters& p) { return out_of_range(p, 950e6); }},
        {"N written in lock", modulus_write},
        {"drift in lock after a warm start", [](const Parameters& p) { return drift(p, false); }},
        {"drift in lock after a cold start", [](const Parameters& p) { return drift(p, true); }},
        {"passed decisions at the rail", rail},
        {"divider upset", upset},
        {"50 ps tone at 5 MHz in lock", tone_boost},
        {"30 % divider duty at N = 20", [](const Parameters& p) { return duty(p, 0.3, 20); }},
        {"70 % divider duty at N = 20", [](const Parameters& p) { return duty(p, 0.7, 20); }},
        {"30 % divider duty at N = 10", [](const Parameters& p) { return duty(p, 0.3, 10); }},
        {"70 % divider duty at N = 10", [](const Parameters& p) { return duty(p, 0.7, 10); }},
        {"warm start 10 % off", wrong_warm_start},
        {"one-period phase step at N = 10", [](const Parameters& p) { return period_step(p, 10, false); }},
        {"one-period phase step at N = 20", [](const Parameters& p) { return period_step(p, 20, false); }},
        {"one-period phase step at N = 10, K 2.03 ps", [](const Parameters& p) { return period_step(p, 10, true); }},
        {"one-period phase step at N = 20, K 2.03 ps", [](const Parameters& p) { return period_step(p, 20, true); }},
        {"warm start one band fast at N = 10", [](const Parameters& p) { return band_off(p, 10, -1); }},
        {"warm start one band slow at N = 10", [](const Parameters& p) { return band_off(p, 10, 1); }},
        {"warm start three bands fast at N = 20", [](const Parameters& p) { return band_off(p, 20, -3); }},
        {"frequency errors of 40 to 400 ps at N = 10", [](const Parameters& p) { return frequency_loss(p, 10); }},
        {"frequency errors of 40 to 400 ps at N = 20", [](const Parameters& p) { return frequency_loss(p, 20); }},
    };

    int failures = 0;
    std::vector<std::string> missed;
    for (const Case& test : cases) {
        std::clock_t start = std::clock();
        std::string problem;
        try {
            problem = test.run(parameters);
        } catch (const std::exception& error) {
            problem = std::string("error: ") + error.what();
        }
        double seconds = double(std::clock() - start) / CLOCKS_PER_SEC;
        std::fprintf(stderr, "logic-bench: %-42s %s (%.2f CPU-s)\n", test.name.c_str(),
                     problem.empty() ? "ok" : ("FAILED, " + problem).c_str(), seconds);
        if (!problem.empty()) {
            ++failures;
            missed.push_back(test.name);
        }
    }
    for (const std::string& name : missed)
        std::fprintf(stderr, "logic-bench: missed: %s\n", name.c_str());
    std::printf("failures = %d\n", failures);
    return 0;
}
