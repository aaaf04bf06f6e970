// Loop model start-ups

#include "scenarios.hpp"

#include <algorithm>
#include <cmath>

namespace bosun::model {

Noise measured_noise(const Parameters& parameters, unsigned long seed) {
    if (!parameters.noise_measured())
        throw Error("the parameter file has no dco_period_jitter_s and detector_noise_s, which every run "
                    "with noise needs");
    Noise noise;
    noise.seed = seed;
    noise.dco_jitter = parameters.dco_period_jitter;
    noise.detector_jitter = parameters.detector_noise;
    return noise;
}

Setting setting_for(const Parameters& parameters, double frequency) {
    double period = 1 / frequency;
    Setting best{-1, 0};
    double best_distance = 1e9;
    for (int code = 0; code < 64; ++code) {
        const Band& band = parameters.bands[code];
        if (period < band.fine0 || period > band.fine255)
            continue;
        double fine = 255 * (period - band.fine0) / (band.fine255 - band.fine0);
        double distance = std::fabs(fine - 127.5);
        if (distance < best_distance) {
            best_distance = distance;
            best = {code, fine};
        }
    }
    if (best.coarse < 0)
        throw Error("no band holds " + std::to_string(frequency * 1e-6) + " MHz");
    return best;
}

int learned_step(const Parameters& parameters, int coarse, double period) {
    int lower = coarse % 2 == 0 ? coarse : coarse - 1;
    if (lower + 1 > 63)
        return -1;
    const Band& fast = parameters.bands[lower];
    const Band& slow = parameters.bands[lower + 1];
    if (fast.fine0 <= 0 || slow.fine0 <= 0)
        return -1;

    // Take the fine code of each band at the period, extended past its ends where needed
    double fine_fast = 255 * (period - fast.fine0) / (fast.fine255 - fast.fine0);
    double fine_slow = 255 * (period - slow.fine0) / (slow.fine255 - slow.fine0);
    return static_cast<int>(std::lround(fine_fast - fine_slow)) * 256;
}

double warm_start(Loop& loop, int modulus, double residual, double lag, bool restore_step) {
    const Parameters& parameters = loop.parameters();
    Setting setting = setting_for(parameters, modulus / parameters.ref_period);
    int integral = static_cast<int>(std::lround((setting.fine + residual) * 256));
    int step = restore_step ? learned_step(parameters, setting.coarse, parameters.ref_period / modulus) : -1;
    return warm_start_at(loop, modulus, setting.coarse, std::clamp(integral, 0, 0xffff), lag, step);
}

double warm_start_at(Loop& loop, int modulus, int coarse, int integral, double lag, int kick_step, int kick_ratio) {
    const Parameters& parameters = loop.parameters();

    // Write the registers during a burst of short REF cycles; the last write enables the loop,
    // which then first acts at the stream's first falling edge
    const double burst_period = 2e-9;
    const int burst = 6 + (kick_step >= 0) + (kick_ratio >= 0);
    loop.reference_burst(1e-9, burst, burst_period);
    loop.write(Registers::band, coarse);
    loop.write(Registers::integral, integral);
    if (kick_step >= 0)
        loop.write(Registers::kick_step, kick_step);
    if (kick_ratio >= 0)
        loop.write(Registers::kick_ratio, kick_ratio);
    loop.write(Registers::control, Registers::control_word(true, true, modulus));

    // Let divider A rise twice, then place REF against the next feedback edge. The dividers
    // power up at N = 20, so the first output takes 20 periods, which is 40 ns at 500 MHz.
    loop.run_until(1e-9 + burst * burst_period + parameters.start_delay + parameters.logic_delay);
    const auto& edges = loop.trace().fb_a_rises;
    const double give_up = loop.now() + 2e-6;
    while (edges.size() < 2 && loop.now() < give_up)
        loop.run_until(loop.now() + 5e-9);
    if (!loop.dco_running() || edges.size() < 2)
        throw Error("warm start: the DCO or divider A did not start");
    double period = loop.dco_period();
    double edge = edges.back();
    while (edge - parameters.ref_period < loop.now() + 1e-9)
        edge += modulus * period;
    double first = edge + lag;
    loop.reference_stream(first);
    return first;
}

std::vector<bosun::PhasePoint> bench_run(Loop& loop, double first, int cycles, int strike_cycle, int shift) {
    const Parameters& parameters = loop.parameters();
    if (strike_cycle < 0 || strike_cycle >= cycles)
        throw Error("the strike cycle must fall inside the run");

    // Upset divider A; a count ahead brings its output a DCO period early
    loop.run_until(first + strike_cycle * parameters.ref_period + 5e-9);
    if (shift != 0)
        loop.shift_divider(0, -shift);
    loop.run_until(first + (cycles + 0.5) * parameters.ref_period);

    auto points = bosun::phase(loop.trace().ref_rises, loop.trace().fb_a_rises);
    for (auto& point : points)
        point.offset -= parameters.switch_a;
    return points;
}

void cold_start(Loop& loop, int modulus, double first_rise) {
    loop.reference_stream(first_rise);
    loop.write(Registers::control, Registers::control_word(true, false, modulus));
}

void dco_phase_step(Loop& loop, double periods) {
    loop.delay_output(periods * loop.dco_period());
}

void frequency_step(Loop& loop, double error) {
    loop.scale_periods(1 + error / loop.parameters().ref_period);
}

}  // namespace bosun::model
