// Event-driven loop model
#pragma once

#include "logic.hpp"
#include "parameters.hpp"

#include <deque>
#include <functional>
#include <queue>
#include <random>
#include <string>
#include <utility>
#include <vector>

namespace bosun::model {

// Seeded noise and reference modulation; every figure is in seconds or hertz
struct Noise {
    unsigned long seed = 1;
    double dco_jitter = 0;
    double detector_jitter = 0;
    double tone_amplitude = 0;
    double tone_frequency = 0;
};

struct Transition {
    double time;
    bool level;
};

struct Trace {
    std::vector<double> ref_rises;
    std::vector<double> ref_phase;
    std::vector<double> fb_a_rises, fb_b_rises;
    std::vector<double> dco_edges;
    std::vector<Transition> lock, cal_fail;
    std::vector<std::pair<double, int>> coarse;
    // Decision kick in code steps, positive slow, without the slow half's offset
    std::vector<std::pair<double, int>> kicks;
    std::vector<double> restarts_a, restarts_b;
    int passed = 0, holds = 0, disagreements = 0;
};

// Register map of the logic
struct Registers {
    static constexpr int control = 0, status = 1, band = 2, integral = 3, band_step = 8, kick_step = 9,
                         kick_ratio = 10;
    static int control_word(bool enable, bool warm, int modulus) {
        return (enable ? 1 : 0) | (warm ? 2 : 0) | (modulus << 2);
    }
};

class Loop {
public:
    explicit Loop(const Parameters& parameters, const Noise& noise = {}, bool record_dco = false);

    // REF: a burst of short cycles for register writes, then the 50 MHz stream
    void reference_burst(double first_rise, int cycles, double period);
    void reference_stream(double first_rise);
    void write(int address, int data);
    int read(int address);

    void run_until(double time);
    void run_cycles(int cycles);

    // Dump the logic's nets to a VCD from now on
    void trace_logic(const std::string& path) { logic.trace(path); }

    // Disturbances at the present time
    void delay_output(double delay);
    void scale_periods(double factor);
    void shift_divider(int divider, int cycles);
    void preset_divider(int divider, int count);

    double now() const { return time; }
    const Codes& codes() const { return applied; }
    const Trace& trace() const { return record; }
    const Parameters& parameters() const { return fit; }
    bool dco_running() const { return running; }
    double dco_period() const;

private:
    struct Event {
        double time;
        long order;
        std::function<void()> action;
    };
    struct Later {
        bool operator()(const Event& a, const Event& b) const {
            return a.time > b.time || (a.time == b.time && a.order > b.order);
        }
    };
    struct Divider {
        int count = 0;
        int modulus = 20;
        bool level = false;
        bool arm_before = false;
        bool ref_seen = false;
    };

    void at(double when, std::function<void()> action);
    double modulation(double nominal) const;
    void schedule_stream_cycle(long index);
    void ref_rise(double phase);
    void ref_fall();
    void sample(int detector);
    void evaluate();
    void apply(const Codes& next);
    void retime();
    void schedule_edge(double when);
    void dco_edge(long generation_of_edge);
    void step_divider(int index, double edge);
    void divider_output(int index, bool level);

    Parameters fit;
    Noise noise;
    bool record_dco;
    std::mt19937_64 random;
    std::normal_distribution<double> gauss{0.0, 1.0};

    std::priority_queue<Event, std::vector<Event>, Later> queue;
    long order = 0;
    double time = 0;

    Logic logic;
    LogicInputs inputs;
    Codes evaluated, applied;
    std::deque<std::pair<int, int>> writes;
    int falls = 0;
    double stream_first = 0;

    // DCO phase: the fraction of a period done at segment_start, then period_now per period
    bool running = false;
    long generation = 0;
    double segment_start = 0, fraction = 0, period_now = 0, jitter_now = 0, next_edge = 0;
    double scale = 1;

    Divider dividers[2];
    bool early[2] = {false, false};
    bool mismatch = false;
    bool clear_seen = false;

    Trace record;
};

}  // namespace bosun::model
