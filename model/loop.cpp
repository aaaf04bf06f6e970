// Event-driven loop model

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace bosun::model {

namespace {
const double pi = std::acos(-1.0);
}

Loop::Loop(const Parameters& parameters, const Noise& noise_, bool record_dco_)
    : fit(parameters), noise(noise_), record_dco(record_dco_), random(noise_.seed) {
    // Reset the logic by an edge on rst_n, released before the first REF fall
    inputs.ref = true;
    inputs.rst_n = true;
    evaluate();
    inputs.rst_n = false;
    evaluate();
    queue = {};
    applied = evaluated;
    at(0.5e-9, [this] {
        inputs.rst_n = true;
        evaluate();
    });
}

void Loop::at(double when, std::function<void()> action) {
    queue.push({when, order++, std::move(action)});
}

double Loop::modulation(double nominal) const {
    if (noise.tone_amplitude == 0)
        return 0;
    return noise.tone_amplitude * std::sin(2 * pi * noise.tone_frequency * nominal);
}

double Loop::dco_period() const {
    double period = scale * fit.period(applied.coarse, applied.fine, applied.kick_slow, applied.kick_fast);
    if (!(period > 10e-12))
        throw Error("DCO period is below 10 ps at coarse " + std::to_string(applied.coarse) +
                    ", fine " + std::to_string(applied.fine));
    return period;
}

// Reference

void Loop::reference_burst(double first_rise, int cycles, double period) {
    for (int k = 0; k < cycles; ++k) {
        double rise = first_rise + k * period;
        at(rise + fit.switch_a, [this] { sample(0); });
        at(rise + fit.switch_b, [this] { sample(1); });
        at(rise, [this] { ref_rise(0); });
        at(rise + period / 2, [this] { ref_fall(); });
    }
}

void Loop::reference_stream(double first_rise) {
    at(first_rise - fit.ref_period / 2, [this, first_rise] {
        stream_first = first_rise;
        schedule_stream_cycle(0);
    });
}

void Loop::schedule_stream_cycle(long index) {
    double nominal = stream_first + index * fit.ref_period;
    double phase = modulation(nominal);
    double rise = nominal + phase;
    double jitter_a = noise.detector_jitter > 0 ? noise.detector_jitter * gauss(random) : 0;
    double jitter_b = noise.detector_jitter > 0 ? noise.detector_jitter * gauss(random) : 0;

    // Sample each divider at its own switching point against this REF edge
    at(rise + fit.switch_a + jitter_a, [this] { sample(0); });
    at(rise + fit.switch_b + jitter_b, [this] { sample(1); });
    at(rise, [this, phase, index] {
        record.ref_rises.push_back(time);
        record.ref_phase.push_back(phase);
        ref_rise(phase);
        schedule_stream_cycle(index + 1);
    });
    double fall = nominal + fit.ref_period / 2;
    at(fall + modulation(fall), [this] { ref_fall(); });
}

void Loop::ref_rise(double) {
    inputs.ref = true;
    evaluate();
    for (Divider& divider : dividers)
        divider.ref_seen = true;
}

void Loop::sample(int detector) {
    early[detector] = dividers[detector].level;
}

// Take the sampler's decision and any register write at REF fall
void Loop::ref_fall() {
    bool slow = early[0] && early[1];
    bool fast = !early[0] && !early[1];
    inputs.slow = slow;
    inputs.fast = fast;
    inputs.disagree = !slow && !fast;
    inputs.mismatch = mismatch;
    if (applied.enable) {
        if (slow || fast)
            ++record.passed;
        else
            ++record.disagreements;
    }

    // Writes wait for the logic's reset synchroniser, which ignores the first falls
    bool writing = falls >= 3 && !writes.empty();
    if (writing) {
        inputs.reg_we = true;
        inputs.reg_addr = writes.front().first;
        inputs.reg_wdata = writes.front().second;
        writes.pop_front();
    }
    inputs.ref = false;
    evaluate();
    if (writing) {
        inputs.reg_we = false;
        evaluate();
    }
    ++falls;
    for (Divider& divider : dividers)
        divider.ref_seen = false;
}

void Loop::write(int address, int data) {
    writes.emplace_back(address, data);
}

// Read a register through the combinational read port, between edges
int Loop::read(int address) {
    int before = inputs.reg_addr;
    inputs.reg_addr = address;
    int value = logic.evaluate(inputs, time).reg_rdata;
    inputs.reg_addr = before;
    logic.evaluate(inputs, time);
    return value;
}

// Logic

void Loop::evaluate() {
    Codes next = logic.evaluate(inputs, time);
    if (next == evaluated)
        return;
    evaluated = next;
    at(time + fit.logic_delay, [this, next] { apply(next); });
}

void Loop::apply(const Codes& next) {
    Codes before = applied;
    applied = next;
    if (next.lock != before.lock)
        record.lock.push_back({time, next.lock});
    if (next.cal_fail != before.cal_fail)
        record.cal_fail.push_back({time, next.cal_fail});
    if (next.coarse != before.coarse && next.enable)
        record.coarse.emplace_back(time, next.coarse);
    // Record the decision's kick without the slow half's offset
    int kick_before = before.kick_slow - before.kick_offset - (kick_half - before.kick_fast);
    int kick_next = next.kick_slow - next.kick_offset - (kick_half - next.kick_fast);
    if (kick_next != kick_before)
        record.kicks.emplace_back(time, kick_next);

    // Start or stop the DCO, or move its next edge to the new period
    if (next.enable && !before.enable) {
        ++generation;
        long started = generation;
        at(time + fit.start_delay, [this, started] {
            if (started != generation)
                return;
            running = true;
            dco_edge(generation);
        });
    } else if (!next.enable && before.enable) {
        running = false;
        ++generation;
    } else if (running && (next.coarse != before.coarse || next.fine != before.fine ||
                           next.kick_slow != before.kick_slow || next.kick_fast != before.kick_fast)) {
        retime();
        double glitch = fit.kick_glitch(next.coarse, fraction, before.kick_slow, before.kick_fast, next.kick_slow,
                                        next.kick_fast);
        if (glitch != 0)
            delay_output(glitch);
    }
}

// DCO

void Loop::retime() {
    fraction += (time - segment_start) / period_now;
    segment_start = time;
    period_now = dco_period();
    schedule_edge(segment_start + (1 - fraction) * period_now + jitter_now);
}

void Loop::schedule_edge(double when) {
    next_edge = when;
    long edge_generation = ++generation;
    at(when, [this, edge_generation] { dco_edge(edge_generation); });
}

void Loop::dco_edge(long edge_generation) {
    if (edge_generation != generation || !running)
        return;
    if (record_dco)
        record.dco_edges.push_back(time);

    // Compare the dividers, or clear the flag for this cycle after a clear toggle
    if (applied.clear != clear_seen) {
        clear_seen = applied.clear;
        mismatch = false;
    } else if (dividers[0].level != dividers[1].level) {
        mismatch = true;
    }

    step_divider(0, time);
    step_divider(1, time);

    fraction = 0;
    segment_start = time;
    period_now = dco_period();
    jitter_now = noise.dco_jitter > 0 ? noise.dco_jitter * gauss(random) : 0;
    schedule_edge(time + period_now + jitter_now);
}

void Loop::delay_output(double delay) {
    if (!running)
        throw Error("output phase step with the DCO stopped");
    // A code change's glitch can pull the next edge in past the present time; it then falls now
    segment_start += delay;
    schedule_edge(std::max(next_edge + delay, time));
}

void Loop::scale_periods(double factor) {
    scale = factor;
    if (running)
        retime();
}

// Dividers

void Loop::step_divider(int index, double edge) {
    Divider& divider = dividers[index];
    bool arm = index == 0 ? applied.arm_a : applied.arm_b;
    bool armed = arm && divider.arm_before;
    divider.arm_before = arm;

    // Restart on the edge that captures REF; the output then rises N - 1 cycles later
    if (armed && divider.ref_seen) {
        divider.ref_seen = false;
        divider.count = 1;
        (index == 0 ? record.restarts_a : record.restarts_b).push_back(edge);
        return;
    }

    ++divider.count;
    if (divider.count >= divider.modulus) {
        divider.count = 0;
        divider.modulus = index == 0 ? applied.n_a : applied.n_b;
        at(edge + fit.divider_rise_delay, [this, index] { divider_output(index, true); });
    } else if (divider.count == fit.high_cycles(divider.modulus)) {
        at(edge + fit.divider_fall_delay, [this, index] { divider_output(index, false); });
    }
}

void Loop::divider_output(int index, bool level) {
    Divider& divider = dividers[index];
    if (divider.level == level)
        return;
    divider.level = level;
    if (level)
        (index == 0 ? record.fb_a_rises : record.fb_b_rises).push_back(time);
    (index == 0 ? inputs.fb_a : inputs.fb_b) = level;
    evaluate();
}

void Loop::preset_divider(int index, int count) {
    dividers[index].count = count;
}

void Loop::shift_divider(int index, int cycles) {
    Divider& divider = dividers[index];
    divider.count = ((divider.count + cycles) % divider.modulus + divider.modulus) % divider.modulus;
}

// Running

void Loop::run_until(double until) {
    while (!queue.empty() && queue.top().time <= until) {
        Event event = queue.top();
        queue.pop();
        time = event.time;
        event.action();
    }
    time = until;
}

void Loop::run_cycles(int cycles) {
    run_until(time + cycles * fit.ref_period);
}

}  // namespace bosun::model
