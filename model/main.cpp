// Loop model runs

#include "analysis.hpp"
#include "jitter.hpp"
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <iterator>
#include <string>
#include <vector>

using namespace bosun::model;

namespace {

const double ps = 1e-12, us = 1e-6;

struct Timer {
    std::clock_t start = std::clock();
    double seconds() const { return double(std::clock() - start) / CLOCKS_PER_SEC; }
};

// Moduli, noise seeds and pair offsets that a run covers
struct Cases {
    std::vector<int> moduli;
    unsigned long first_seed = 1;
    int seeds = 3;
    std::vector<double> pair_offsets;
};

std::vector<PhaseSample> errors_a(const Loop& loop) {
    return phase_errors(loop.trace().ref_rises, loop.trace().fb_a_rises, loop.parameters().switch_a,
                        loop.parameters().ref_period);
}

// Give every run of a case its own fixed seed
unsigned long case_seed(unsigned long seed, int modulus, int index) {
    return seed * 1000003UL + modulus * 1000UL + index;
}

// Count entries into a kick larger than the low gear's after `from`
int boosts(const Loop& loop, double from) {
    int smallest = 0;
    for (const auto& [time, kick] : loop.trace().kicks)
        if (time >= from && kick != 0 && (smallest == 0 || std::abs(kick) < smallest))
            smallest = std::abs(kick);
    int count = 0;
    bool boosted = false;
    for (const auto& [time, kick] : loop.trace().kicks) {
        if (time < from)
            continue;
        bool large = std::abs(kick) > smallest;
        count += large && !boosted;
        boosted = large;
    }
    return count;
}

// Recover from a 1 ns output phase step in lock
int step(const Parameters& parameters, const Cases& cases) {
    const double span = 10 * us;
    std::vector<double> recoveries;
    for (int modulus : cases.moduli) {
        Timer timer;
        Loop loop(parameters);
        double first = warm_start(loop, modulus, 0, parameters.switch_a);
        loop.run_until(first + 300 * parameters.ref_period);
        double step_time = loop.now();
        loop.delay_output(1e-9);
        loop.run_until(step_time + span);

        auto errors = errors_a(loop);
        double centre = mean_error(errors, step_time - 100 * parameters.ref_period, step_time);
        double recovery;
        try {
            recovery = recovery_time(errors, step_time, centre, 50 * ps);
        } catch (const Error& error) {
            std::fprintf(stderr, "model: step at N = %d: %s; the run length stands as the figure\n", modulus,
                         error.what());
            recovery = span;
        }
        std::fprintf(stderr, "model: step of 1 ns at N = %d from a locked phase of %.1f ps: %.3f us (%.2f CPU-s)\n",
                     modulus, centre / ps, recovery / us, timer.seconds());
        recoveries.push_back(recovery);
    }
    Worst worst = largest(recoveries);
    std::fprintf(stderr, "model: slowest step recovery at N = %d\n", cases.moduli[worst.index]);
    std::printf("step_recovery_us = %.3f\n", worst.value / us);
    return 0;
}

// Jitter transfer over reference tones, with device noise, at each modulus and seed
int transfer(const Parameters& parameters, const Cases& cases) {
    const std::vector<double> amplitudes{10 * ps, 20 * ps, 30 * ps, 50 * ps};
    const std::vector<int> divisions{100, 64, 50, 40, 32, 25, 20, 16, 12, 10, 8, 6, 5, 4, 3};
    std::vector<double> bandwidths;
    std::vector<std::string> names;
    for (int modulus : cases.moduli)
        for (int run = 0; run < cases.seeds; ++run) {
            unsigned long seed = cases.first_seed + run;
            Timer timer;
            std::vector<double> widest;
            double k_low = 0;
            for (std::size_t a = 0; a < amplitudes.size(); ++a) {
                double amplitude = amplitudes[a];
                std::vector<double> frequencies, gains;
                for (std::size_t d = 0; d < divisions.size(); ++d) {
                    int division = divisions[d];
                    double frequency = 1 / (division * parameters.ref_period);
                    Noise noise = measured_noise(parameters, case_seed(seed, modulus, int(a * 100 + d)));
                    noise.tone_amplitude = amplitude;
                    noise.tone_frequency = frequency;
                    Loop loop(parameters, noise);
                    double first = warm_start(loop, modulus, 0, parameters.switch_a);
                    double from = first + 200 * parameters.ref_period;
                    int periods = (1000 + division - 1) / division;
                    loop.run_until(from + (periods * division + 1) * parameters.ref_period);
                    if (k_low == 0)
                        k_low = low_gear_k(loop, modulus, from);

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
                std::fprintf(stderr, "model: N = %d seed %lu tone %.0f ps, MHz:gain%s\n", modulus, seed,
                             amplitude / ps, shown.c_str());
                try {
                    widest.push_back(bandwidth(frequencies, gains));
                } catch (const Error& error) {
                    std::fprintf(stderr, "model: N = %d seed %lu tone %.0f ps: %s\n", modulus, seed, amplitude / ps,
                                 error.what());
                    return 1;
                }
            }
            Worst worst = largest(widest);
            std::fprintf(stderr, "model: transfer N = %d seed %lu, K %.2f ps: %.3f MHz with the %.0f ps tone (%.2f CPU-s)\n",
                         modulus, seed, k_low / ps, worst.value * 1e-6, amplitudes[worst.index] / ps,
                         timer.seconds());
            bandwidths.push_back(worst.value);
            names.push_back("N = " + std::to_string(modulus) + " seed " + std::to_string(seed));
        }
    Worst worst = largest(bandwidths);
    std::fprintf(stderr, "model: widest bandwidth at %s\n", names[worst.index].c_str());
    std::printf("bandwidth_mhz = %.3f\n", worst.value * 1e-6);
    return 0;
}

// Long locked runs: worst DJ window and largest spur without noise, then the phase error and
// boosts with device noise
int locked(const Parameters& parameters, const Cases& cases) {
    const int cycles = 2100;
    std::vector<double> windows, spurs, deviations;
    int most_boosts = 0, losses = 0;
    for (int modulus : cases.moduli) {
        for (int run = -1; run < cases.seeds; ++run) {
            Timer timer;
            bool noisy = run >= 0;
            unsigned long seed = cases.first_seed + run;
            Loop loop(parameters, noisy ? measured_noise(parameters, case_seed(seed, modulus, 0)) : Noise{}, !noisy);
            double first = warm_start(loop, modulus, 0, parameters.switch_a);
            double from = first + 200 * parameters.ref_period;
            loop.run_until(from + cycles * parameters.ref_period);
            bool held = loop.codes().lock && lock_losses(loop.trace().lock, first) == 0;
            losses += !held;

            if (!noisy) {
                std::vector<double> edges;
                for (double edge : loop.trace().dco_edges)
                    if (edge >= from)
                        edges.push_back(edge);
                double period = parameters.ref_period / modulus;
                Worst dj = worst_window_pp(edges, period, 16 * modulus + 1, modulus);
                Spur spur = largest_spur(edges, period, 300e3);
                std::fprintf(stderr, "model: locked N = %d without noise: lock %s, worst 16-cycle window %.2f ps, "
                             "largest spur %.2f dBc at %.3f MHz (%.2f CPU-s)\n",
                             modulus, held ? "held" : "lost", dj.value / ps, spur.dbc, spur.offset * 1e-6,
                             timer.seconds());
                windows.push_back(dj.value);
                spurs.push_back(spur.dbc);
                continue;
            }

            auto errors = errors_a(loop);
            double sum = 0, square = 0;
            int count = 0;
            for (const PhaseSample& sample : errors)
                if (sample.time >= from) {
                    sum += sample.error;
                    square += sample.error * sample.error;
                    ++count;
                }
            if (count < cycles / 2)
                throw Error("locked run at N = " + std::to_string(modulus) + " has " + std::to_string(count) +
                            " phase samples");
            double mean = sum / count;
            double rms = std::sqrt(std::max(0.0, square / count - mean * mean));
            int boosted = boosts(loop, from);
            std::fprintf(stderr, "model: locked N = %d seed %lu with device noise: lock %s, rms phase error %.2f ps, "
                         "%d boosts (%.2f CPU-s)\n",
                         modulus, seed, held ? "held" : "lost", rms / ps, boosted, timer.seconds());
            deviations.push_back(rms);
            most_boosts = std::max(most_boosts, boosted);
        }
    }
    std::printf("dj_worst_window_ps = %.2f\n", largest(windows).value / ps);
    std::printf("spur_dbc = %.2f\n", largest(spurs).value);
    if (!deviations.empty()) {
        std::printf("locked_rms_phase_ps = %.2f\n", largest(deviations).value / ps);
        std::printf("locked_boosts = %d\n", most_boosts);
    }
    std::printf("locked_losses = %d\n", losses);
    return 0;
}

// Lock kept from a 300 ps start for preset residuals of -0.5 to +0.5 LSB
int residual(const Parameters& parameters, const Cases& cases) {
    int kept = 0, total = 0;
    for (int modulus : cases.moduli)
        for (int tenth = -5; tenth <= 5; ++tenth) {
            Timer timer;
            Loop loop(parameters);
            double first = warm_start(loop, modulus, tenth / 10.0, 300 * ps);
            loop.run_until(first + 50 * parameters.ref_period);
            bool held = loop.codes().lock && lock_losses(loop.trace().lock, first) == 0;
            auto errors = errors_a(loop);
            double last = errors.empty() ? 0 : errors.back().error;
            std::fprintf(stderr, "model: residual N = %d, %+.1f LSB: lock %s, last phase error %.1f ps (%.2f CPU-s)\n",
                         modulus, tenth / 10.0, held ? "kept" : "lost", last / ps, timer.seconds());
            kept += held;
            ++total;
        }
    std::printf("residual_lock_kept = %d\n", kept);
    std::printf("residual_cases = %d\n", total);
    return 0;
}

// Cold start over every modulus, power-up count of each divider, pair offset and noise seed
int cold(const Parameters& parameters, const Cases& cases) {
    const double span = 40 * us;
    std::vector<double> times;
    std::vector<std::string> names;
    bool searched = false;
    for (int modulus : cases.moduli) {
        const int counts[] = {0, modulus / 4, modulus / 2, 3 * modulus / 4};
        for (double pair_offset : cases.pair_offsets)
            for (int run = -1; run < cases.seeds; ++run) {
                Timer timer;
                bool noisy = run >= 0;
                unsigned long seed = cases.first_seed + run;
                Parameters offset = parameters;
                offset.switch_b += pair_offset;
                std::string shown, label = noisy ? "seed " + std::to_string(seed) : "no noise";
                double slowest = 0;
                for (int count_a : counts)
                    for (int count_b : counts) {
                        Noise noise = noisy ? measured_noise(parameters, case_seed(seed, modulus, count_a * 32 + count_b))
                                            : Noise{};
                        Loop loop(offset, noise);
                        loop.preset_divider(0, count_a);
                        loop.preset_divider(1, count_b);
                        cold_start(loop, modulus, 5e-9);
                        loop.run_until(span);
                        searched = searched || !loop.trace().coarse.empty();
                        double time;
                        try {
                            time = lock_time(loop.trace().lock, 0);
                        } catch (const Error&) {
                            time = span;
                        }
                        char name[128];
                        std::snprintf(name, sizeof name, "N = %d, divider counts %d and %d, pair offset %.1f ps, %s",
                                      modulus, count_a, count_b, pair_offset / ps, label.c_str());
                        if (time >= span)
                            std::fprintf(stderr, "model: cold start %s: no lock in %.0f us, coarse %d, cal_fail %d\n",
                                         name, span / us, loop.codes().coarse, int(loop.codes().cal_fail));
                        char text[16];
                        std::snprintf(text, sizeof text, " %.2f", time / us);
                        shown += text;
                        times.push_back(time);
                        names.push_back(name);
                        slowest = std::max(slowest, time);
                    }
                std::fprintf(stderr, "model: cold start N = %d, pair offset %.1f ps, %s, lock in us for %zu power-up "
                             "counts:%s; slowest %.2f us (%.2f CPU-s)\n",
                             modulus, pair_offset / ps, label.c_str(), std::size(counts) * std::size(counts),
                             shown.c_str(), slowest / us, timer.seconds());
            }
    }
    if (!searched) {
        std::fprintf(stderr, "model: the logic never moved the coarse code in a cold start\n");
        return 1;
    }
    Worst worst = largest(times);
    std::fprintf(stderr, "model: slowest cold start at %s\n", names[worst.index].c_str());
    std::printf("cold_lock_us = %.3f\n", worst.value / us);
    return 0;
}

// Divider A upset in lock by whole counts in both directions, at four REF cycles of the limit
// cycle and four points of each; divider B and the DCO phase are judged against REF
int strike(const Parameters& parameters, const Cases& cases) {
    std::vector<double> resyncs, phases;
    int losses = 0, total = 0;
    for (int modulus : cases.moduli) {
        Timer timer;
        std::vector<double> resync_here, phase_here;
        int losses_here = 0;
        for (int shift : {-3, -1, 1, 3})
            for (int cycle = 0; cycle < 4; ++cycle)
                for (int point = 0; point < 4; ++point) {
                    Loop loop(parameters);
                    double first = warm_start(loop, modulus, 0, parameters.switch_a);
                    loop.run_until(first + (300 + cycle + 0.1 + 0.25 * point) * parameters.ref_period);
                    double struck = loop.now();
                    loop.shift_divider(0, shift);
                    loop.run_until(struck + 40 * parameters.ref_period);

                    const Trace& trace = loop.trace();
                    if (trace.restarts_a.empty() || trace.restarts_b.empty())
                        throw Error("no restart after an upset of " + std::to_string(shift) + " counts at N = " +
                                    std::to_string(modulus));
                    resync_here.push_back((trace.restarts_a.front() - struck) / parameters.ref_period);
                    auto errors = phase_errors(trace.ref_rises, trace.fb_b_rises, parameters.switch_b,
                                               parameters.ref_period);
                    double centre = mean_error(errors, struck - 5 * parameters.ref_period, struck);
                    std::vector<double> deviations;
                    for (const PhaseSample& sample : errors)
                        if (sample.time > struck)
                            deviations.push_back(std::fabs(sample.error - centre));
                    phase_here.push_back(largest(deviations).value);
                    losses_here += lock_losses(trace.lock, first);
                    ++total;
                }
        double resync = largest(resync_here).value, phase = largest(phase_here).value;
        std::fprintf(stderr, "model: 64 divider upsets at N = %d: restart within %.2f REF cycles, divider B within "
                     "%.2f ps, %d losses of lock (%.2f CPU-s)\n",
                     modulus, resync, phase / ps, losses_here, timer.seconds());
        resyncs.push_back(resync);
        phases.push_back(phase);
        losses += losses_here;
    }
    std::fprintf(stderr, "model: %d divider upsets of -3, -1, +1 and +3 counts in all\n", total);
    std::printf("strike_resync_cycles = %.2f\n", largest(resyncs).value);
    std::printf("strike_phase_ps = %.2f\n", largest(phases).value / ps);
    std::printf("strike_lock_losses = %d\n", losses);
    return 0;
}

// The loop bench's scenario: a warm start at the model's own codes for 1 GHz unless codes are
// given, REF `lag` behind the feedback, and divider A upset in the strike cycle
struct BenchOptions {
    int coarse = -1, integral = -1, kick_step = -1;
    double lag = 300 * ps;
    int cycles = 50, strike_cycle = 20, shift = 0;
};

int bench(const Parameters& parameters, const BenchOptions& options) {
    Timer timer;
    Loop loop(parameters);
    // Write the kick step only when given, as the transistor deck's register writes do
    double first;
    if (options.coarse < 0) {
        Setting setting = setting_for(parameters, 20 / parameters.ref_period);
        int integral = std::clamp(static_cast<int>(std::lround(setting.fine * 256)), 0, 0xffff);
        first = warm_start_at(loop, 20, setting.coarse, integral, options.lag, options.kick_step);
    } else {
        first = warm_start_at(loop, 20, options.coarse, options.integral, options.lag, options.kick_step);
    }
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
                 "usage: bosun-model step|transfer|locked|residual|strike|cold PARAMETERS [--modulus N]...\n"
                 "                        [--seeds K] [--seed S] [--pair-offset PS]...\n"
                 "       bosun-model jitter PARAMETERS [--seed S] [--flicker-corner HZ] [--spectra FILE]\n"
                 "       bosun-model loop PARAMETERS [--coarse C --integral I] [--kick-step S] [--lag PS] [--cycles N]\n"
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
    Cases cases;
    BenchOptions options;
    try {
        for (int i = 3; i < argc; ++i) {
            std::string option = argv[i];
            if (i + 1 >= argc)
                return usage();
            if (option == "--modulus") {
                int modulus = std::stoi(argv[++i]);
                if (modulus < 10 || modulus > 20)
                    return usage();
                cases.moduli.push_back(modulus);
            } else if (option == "--seeds")
                cases.seeds = std::stoi(argv[++i]);
            else if (option == "--seed")
                cases.first_seed = std::stoul(argv[++i]);
            else if (option == "--pair-offset")
                cases.pair_offsets.push_back(std::stod(argv[++i]) * ps);
            else if (option == "--lag")
                options.lag = std::stod(argv[++i]) * ps;
            else if (option == "--coarse")
                options.coarse = std::stoi(argv[++i]);
            else if (option == "--kick-step")
                options.kick_step = std::stoi(argv[++i], nullptr, 0);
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

    // Cover every modulus and no pair offset unless told otherwise
    if (cases.moduli.empty())
        for (int modulus = 10; modulus <= 20; ++modulus)
            cases.moduli.push_back(modulus);
    if (cases.pair_offsets.empty())
        cases.pair_offsets.push_back(0);
    if (cases.seeds < 0 || (command == "transfer" && cases.seeds < 1))
        return usage();

    try {
        Parameters parameters = read_parameters(argv[2]);
        if (cases.seeds > 0 && (command == "transfer" || command == "locked" || command == "cold"))
            measured_noise(parameters, 0);
        if (command == "step")
            return step(parameters, cases);
        if (command == "transfer")
            return transfer(parameters, cases);
        if (command == "locked")
            return locked(parameters, cases);
        if (command == "residual")
            return residual(parameters, cases);
        if (command == "strike")
            return strike(parameters, cases);
        if (command == "cold")
            return cold(parameters, cases);
        if (command == "loop") {
            bool own_codes = options.coarse < 0 && options.integral < 0;
            bool given_codes = options.coarse >= 0 && options.coarse <= 63 && options.integral >= 0 &&
                               options.integral <= 0xffff;
            if (!(own_codes || given_codes) || options.kick_step < -1 || options.kick_step > 0xffff || options.strike_cycle < 5 || options.cycles < options.strike_cycle + 16)
                return usage();
            return bench(parameters, options);
        }
        return usage();
    } catch (const std::exception& error) {
        std::fprintf(stderr, "bosun-model: %s\n", error.what());
        return 1;
    }
}
