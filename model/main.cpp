// Loop model runs

#include "analysis.hpp"
#include "jitter.hpp"
#include "scenarios.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <string>
#include <vector>

using namespace bosun::model;

namespace {

const double ps = 1e-12, us = 1e-6;

// Random jitter is not simulated here; these rms figures are estimates that only keep the
// loop's bang-bang decisions from lining up with a noiseless tone
const double dco_jitter_estimate = 0.5 * ps;
const double detector_jitter_estimate = 1 * ps;

struct Timer {
    std::clock_t start = std::clock();
    double seconds() const { return double(std::clock() - start) / CLOCKS_PER_SEC; }
};

std::vector<PhaseSample> errors_a(const Loop& loop) {
    return phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, loop.parameters().switch_a,
                        loop.parameters().ref_period);
}

// Recover from a 1 ns output phase step in lock
int step(const Parameters& parameters) {
    Timer timer;
    Loop loop(parameters);
    double first = warm_start(loop, 20, 0, parameters.switch_a);
    loop.run_until(first + 300 * parameters.ref_period);
    double step_time = loop.now();
    loop.delay_output(1e-9);
    const double span = 10 * us;
    loop.run_until(step_time + span);

    auto errors = errors_a(loop);
    double centre = mean_error(errors, step_time - 100 * parameters.ref_period, step_time);
    double recovery;
    try {
        recovery = recovery_time(errors, step_time, centre, 50 * ps);
    } catch (const Error& error) {
        std::fprintf(stderr, "model: step: %s; the run length stands as the figure\n", error.what());
        recovery = span;
    }
    std::fprintf(stderr, "model: step of 1 ns at N = 20 from a locked phase of %.1f ps: %.3f us (%.2f CPU-s)\n",
                 centre / ps, recovery / us, timer.seconds());
    std::printf("step_recovery_us = %.3f\n", recovery / us);
    return 0;
}

// Jitter transfer over reference tones
int transfer(const Parameters& parameters, unsigned long seed) {
    const std::vector<double> amplitudes{10 * ps, 20 * ps, 30 * ps, 50 * ps};
    const std::vector<int> divisions{100, 64, 50, 40, 32, 25, 20, 16, 12, 10, 8, 6, 5, 4, 3};
    std::vector<double> bandwidths;
    for (double amplitude : amplitudes) {
        Timer timer;
        std::vector<double> frequencies, gains;
        for (auto division = divisions.begin(); division != divisions.end(); ++division) {
            double frequency = 1 / (*division * parameters.ref_period);
            Noise noise{seed++, dco_jitter_estimate, detector_jitter_estimate, amplitude, frequency};
            Loop loop(parameters, noise);
            double first = warm_start(loop, 20, 0, parameters.switch_a);
            double from = first + 200 * parameters.ref_period;
            int periods = (1000 + *division - 1) / *division;
            loop.run_until(from + (periods * *division + 1) * parameters.ref_period);

            // Output phase against the unmodulated REF grid
            const Trace& trace = loop.trace();
            auto errors = errors_a(loop);
            std::vector<double> times, input, output;
            std::size_t k = 0;
            for (const PhaseSample& sample : errors) {
                while (trace.ref_rises[k] < sample.time)
                    ++k;
                if (sample.time < from)
                    continue;
                double phase = trace.ref_phase[k];
                times.push_back(sample.time - phase);
                input.push_back(phase);
                output.push_back(sample.error + phase);
            }
            frequencies.push_back(frequency);
            gains.push_back(tone_gain(times, input, output, frequency));
        }
        std::string shown;
        for (std::size_t i = 0; i < gains.size(); ++i) {
            char text[48];
            std::snprintf(text, sizeof text, " %.2f:%.2f", frequencies[i] * 1e-6, gains[i]);
            shown += text;
        }
        std::fprintf(stderr, "model: tone %.0f ps, MHz:gain%s\n", amplitude / ps, shown.c_str());
        double corner;
        try {
            corner = bandwidth(frequencies, gains);
        } catch (const Error& error) {
            std::fprintf(stderr, "model: tone %.0f ps: %s\n", amplitude / ps, error.what());
            return 1;
        }
        std::fprintf(stderr, "model: tone %.0f ps: -3 dB at %.3f MHz (%.2f CPU-s)\n", amplitude / ps,
                     corner * 1e-6, timer.seconds());
        bandwidths.push_back(corner);
    }
    Worst worst = largest(bandwidths);
    std::fprintf(stderr, "model: widest bandwidth with the %.0f ps tone\n", amplitudes[worst.index] / ps);
    std::printf("bandwidth_mhz = %.3f\n", worst.value * 1e-6);
    return 0;
}

// Long locked run: worst DJ window and the largest spur
int locked(const Parameters& parameters) {
    Timer timer;
    Loop loop(parameters, {}, true);
    double first = warm_start(loop, 20, 0, parameters.switch_a);
    double from = first + 200 * parameters.ref_period;
    loop.run_until(from + 2100 * parameters.ref_period);

    std::vector<double> edges;
    for (double edge : loop.trace().dco_edges)
        if (edge >= from)
            edges.push_back(edge);
    double period = parameters.ref_period / 20;
    Worst dj = worst_window_pp(edges, period, 16 * 20 + 1, 20);
    Spur spur = largest_spur(edges, period, 300e3);
    bool held = loop.codes().lock && lock_losses(loop.trace().lock, first) == 0;
    std::fprintf(stderr, "model: locked run of 2100 REF cycles at N = 20, lock %s (%.2f CPU-s)\n",
                 held ? "held" : "lost", timer.seconds());
    std::fprintf(stderr, "model: largest spur at %.3f MHz offset\n", spur.offset * 1e-6);
    std::printf("dj_worst_window_ps = %.2f\n", dj.value / ps);
    std::printf("spur_dbc = %.2f\n", spur.dbc);
    return 0;
}

// Lock kept from a 300 ps start for preset residuals of -0.5 to +0.5 LSB
int residual(const Parameters& parameters) {
    int kept = 0, cases = 0;
    for (int tenth = -5; tenth <= 5; ++tenth) {
        Timer timer;
        Loop loop(parameters);
        double first = warm_start(loop, 20, tenth / 10.0, 300 * ps);
        loop.run_until(first + 50 * parameters.ref_period);
        bool held = loop.codes().lock && lock_losses(loop.trace().lock, first) == 0;
        auto errors = errors_a(loop);
        double last = errors.empty() ? 0 : errors.back().error;
        std::fprintf(stderr, "model: residual %+.1f LSB: lock %s, last phase error %.1f ps (%.2f CPU-s)\n",
                     tenth / 10.0, held ? "kept" : "lost", last / ps, timer.seconds());
        kept += held;
        ++cases;
    }
    std::printf("residual_lock_kept = %d\n", kept);
    std::printf("residual_cases = %d\n", cases);
    return 0;
}

// Cold start over every modulus, from several power-up counts of the two dividers
int cold(const Parameters& parameters, double pair_offset) {
    const double span = 40 * us;
    std::vector<double> times;
    bool searched = false;
    for (int modulus = 10; modulus <= 20; ++modulus)
        for (int start = 0; start < 4; ++start) {
            const int count_a[] = {0, modulus / 4, modulus / 2, 0};
            const int count_b[] = {0, modulus / 4, modulus / 2, modulus / 2};
            Timer timer;
            Parameters offset = parameters;
            offset.switch_b += pair_offset;
            Loop loop(offset);
            loop.preset_divider(0, count_a[start]);
            loop.preset_divider(1, count_b[start]);
            cold_start(loop, modulus, 5e-9);
            loop.run_until(span);
            searched = searched || !loop.trace().coarse.empty();
            double time;
            try {
                time = lock_time(loop.trace().lock, 0);
            } catch (const Error&) {
                time = span;
            }
            std::fprintf(stderr, "model: cold start N = %d, divider counts %d and %d: %s %.2f us, coarse %d, cal_fail %d (%.2f CPU-s)\n",
                         modulus, count_a[start], count_b[start], time < span ? "lock at" : "no lock in", time / us,
                         loop.codes().coarse, int(loop.codes().cal_fail), timer.seconds());
            times.push_back(time);
        }
    if (!searched) {
        std::fprintf(stderr, "model: the logic never moved the coarse code in a cold start\n");
        return 1;
    }
    Worst worst = largest(times);
    std::fprintf(stderr, "model: slowest cold start at N = %d\n", 10 + int(worst.index / 4));
    std::printf("cold_lock_us = %.3f\n", worst.value / us);
    return 0;
}

// Divider A upset in lock by whole counts in both directions, at four REF cycles of the limit
// cycle and four points of each; divider B and the DCO phase are judged against REF
int strike(const Parameters& parameters) {
    Timer timer;
    std::vector<double> resyncs, phases;
    int losses = 0, cases = 0;
    for (int shift : {-3, -1, 1, 3})
        for (int cycle = 0; cycle < 4; ++cycle)
            for (int point = 0; point < 4; ++point) {
                Loop loop(parameters);
                double first = warm_start(loop, 20, 0, parameters.switch_a);
                loop.run_until(first + (300 + cycle + 0.1 + 0.25 * point) * parameters.ref_period);
                double struck = loop.now();
                loop.shift_divider(0, shift);
                loop.run_until(struck + 40 * parameters.ref_period);

                const Trace& trace = loop.trace();
                if (trace.restarts_a.empty() || trace.restarts_b.empty())
                    throw Error("no restart after an upset of " + std::to_string(shift) + " counts");
                resyncs.push_back((trace.restarts_a.front() - struck) / parameters.ref_period);
                auto errors = phase_errors(trace.ref_rises, trace.fb_b_rises, parameters.switch_b, parameters.ref_period);
                double centre = mean_error(errors, struck - 5 * parameters.ref_period, struck);
                std::vector<double> deviations;
                for (const PhaseSample& sample : errors)
                    if (sample.time > struck)
                        deviations.push_back(std::fabs(sample.error - centre));
                phases.push_back(largest(deviations).value);
                losses += lock_losses(trace.lock, first);
                ++cases;
            }
    Worst resync = largest(resyncs);
    Worst phase = largest(phases);
    std::fprintf(stderr, "model: %d divider upsets of -3, -1, +1 and +3 counts (%.2f CPU-s)\n", cases, timer.seconds());
    std::printf("strike_resync_cycles = %.2f\n", resync.value);
    std::printf("strike_phase_ps = %.2f\n", phase.value / ps);
    std::printf("strike_lock_losses = %d\n", losses);
    return 0;
}

// The loop bench's scenario: a warm start at the model's own codes for 1 GHz unless codes are
// given, REF `lag` behind the feedback, and divider A upset in the strike cycle
struct BenchOptions {
    int coarse = -1, integral = -1;
    double lag = 300 * ps;
    int cycles = 50, strike_cycle = 20, shift = 0;
};

int bench(const Parameters& parameters, const BenchOptions& options) {
    Timer timer;
    Loop loop(parameters);
    double first = options.coarse < 0 ? warm_start(loop, 20, 0, options.lag)
                                      : warm_start_at(loop, 20, options.coarse, options.integral, options.lag);
    int coarse = loop.codes().coarse;
    auto points = bench_run(loop, first, options.cycles, options.strike_cycle, options.shift);
    for (std::size_t k = 0; k < points.size(); ++k)
        std::fprintf(stderr, "model: cycle %zu phase error %.2f ps\n", k, points[k].offset / ps);

    // Measure exactly as the transistor run's phase file is measured
    bosun::SettleSettings settings{std::size_t(options.strike_cycle), 30 * ps, 16, parameters.ref_period / 20};
    bosun::Settle settle = bosun::settle(points, settings);
    std::fprintf(stderr, "model: warm start in band %d, REF %.0f ps behind, divider A moved %+d DCO periods in cycle %d (%.2f CPU-s)\n",
                 coarse, options.lag / ps, options.shift, options.strike_cycle, timer.seconds());
    std::fprintf(stderr, "model: pre-strike mean %.2f ps, %s; %zu upset cycles and %zu without an edge after the strike\n",
                 settle.centre / ps, settle.settled ? "settled before the strike" : "not settled before the strike",
                 settle.upset_cycles, settle.missing_cycles);
    if (settle.shift != options.shift)
        throw Error("divider A moved " + std::to_string(settle.shift) + " DCO periods, not " +
                    std::to_string(options.shift));
    std::printf("settle_cycles = %zu\n", settle.settle_cycle);
    std::printf("pp_phase_ps = %.2f\n", settle.pp / ps);
    std::printf("lock_losses = %d\n", lock_losses(loop.trace().lock, first));
    return 0;
}

int usage() {
    std::fprintf(stderr,
                 "usage: bosun-model step|transfer|locked|residual|strike|cold PARAMETERS [--seed S] [--pair-offset PS]\n"
                 "       bosun-model jitter PARAMETERS [--seed S] [--flicker-corner HZ] [--spectra FILE]\n"
                 "       bosun-model loop PARAMETERS [--coarse C --integral I] [--lag PS] [--cycles N]\n"
                 "                        [--strike-cycle K] [--shift COUNTS]\n");
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc >= 2 && std::string(argv[1]) == "jitter")
        return jitter_command(argc, argv);
    if (argc < 3)
        return usage();
    std::string command = argv[1];
    unsigned long seed = 1;
    double pair_offset = 0;
    BenchOptions options;
    try {
        for (int i = 3; i < argc; ++i) {
            std::string option = argv[i];
            if (i + 1 >= argc)
                return usage();
            if (option == "--seed")
                seed = std::stoul(argv[++i]);
            else if (option == "--pair-offset")
                pair_offset = std::stod(argv[++i]) * ps;
            else if (option == "--lag")
                options.lag = std::stod(argv[++i]) * ps;
            else if (option == "--coarse")
                options.coarse = std::stoi(argv[++i]);
            else if (option == "--integral")
                options.integral = std::stoi(argv[++i], nullptr, 0);
            else if (option == "--cycles")
                options.cycles = std::stoi(argv[++i]);
            else if (option == "--strike-cycle")
                options.strike_cycle = std::stoi(argv[++i]);
            else if (option == "--shift")
                options.shift = std::stoi(argv[++i]);
            else
                return usage();
        }
    } catch (const std::exception&) {
        return usage();
    }
    try {
        Parameters parameters = read_parameters(argv[2]);
        if (command == "step")
            return step(parameters);
        if (command == "transfer")
            return transfer(parameters, seed);
        if (command == "locked")
            return locked(parameters);
        if (command == "residual")
            return residual(parameters);
        if (command == "strike")
            return strike(parameters);
        if (command == "cold")
            return cold(parameters, pair_offset);
        if (command == "loop") {
            bool own_codes = options.coarse < 0 && options.integral < 0;
            bool given_codes = options.coarse >= 0 && options.coarse <= 63 && options.integral >= 0 &&
                               options.integral <= 0xffff;
            if (!(own_codes || given_codes) || options.strike_cycle < 5 || options.cycles < options.strike_cycle + 16)
                return usage();
            return bench(parameters, options);
        }
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bosun-model: %s\n", error.what());
        return 1;
    }
}
