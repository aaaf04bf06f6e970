// Waveform measurements
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace bosun {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Table written by ngspice wrdata with wr_singlescale and wr_vecnames
struct Table {
    std::string file;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

Table read_table(const std::string& path);

enum class Slope { rising, falling, both };

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value,
                          double level, Slope slope, double from, double to);

struct Spread {
    double mean, min, max;
    std::size_t count;
};

Spread period(const std::vector<double>& rising);
Spread duty(const std::vector<double>& rising, const std::vector<double>& falling);

struct Tie {
    std::vector<double> error;
    double pp, rms;
};

Tie tie(const std::vector<double>& edges, double period);

// Offsets are feedback minus REF. Signal 0 is the first feedback and 1 the second.
struct Lock {
    bool held;
    double worst;
    int signal;
    std::size_t cycle;
};

Lock lock(const std::vector<double>& ref, const std::vector<double>& first,
          const std::vector<double>& second, std::size_t cycles, double tolerance);

struct PhasePoint {
    double ref, offset;
};

std::vector<PhasePoint> phase(const std::vector<double>& ref, const std::vector<double>& feedback);

// One point a REF cycle from cycle 0; the strike falls inside cycle strike_cycle
struct SettleSettings {
    std::size_t strike_cycle;
    double band;
    std::size_t last;
    double dco_period;
};

// A cycle is upset when its offset is half a DCO period or more off the pre-strike mean, and
// has no edge when the nearest feedback edge is half a REF period or more away. The shift is
// the first upset after the strike in whole DCO periods, positive late.
struct Settle {
    double ref_period, centre, pp;
    std::size_t settle_cycle;
    bool settled;
    int shift;
    std::size_t upset_cycles, missing_cycles;
};

Settle settle(const std::vector<PhasePoint>& points, const SettleSettings& settings);

// Signals of the locked run around a strike, all on the table's time axis
struct StrikeTrace {
    const std::vector<double>& time;
    const std::vector<double>& ref;
    const std::vector<double>& feedback_b;
    const std::vector<double>& dco;
    const std::vector<double>& lock;
    const std::vector<double>& slow;
    const std::vector<double>& fast;
    const std::vector<double>& mismatch;
    const std::vector<double>& arm_a;
    const std::vector<double>& arm_b;
};

struct StrikeSettings {
    double level, strike, dco_period, switch_b, dither, margin_b;
};

// Decision +1 slows the DCO down, -1 speeds it up and 0 holds
struct StrikeCycle {
    std::size_t index;
    double ref;
    int decision;
    double b_error, dco_phase;
    bool locked, wrong_by_b, wrong_by_grid;
};

struct Strike {
    std::size_t cycle;
    double ref;
    std::vector<StrikeCycle> cycles;
    std::size_t decisions, wrong_sign, wrong_by_b, wrong_by_grid, prestrike_wrong_sign;
    double phase, phase_time;
    std::size_t unlocked_cycles;
    bool mismatch, restarted;
    std::size_t restart_cycle, resync_cycles;
};

Strike strike(const StrikeTrace& trace, const StrikeSettings& settings);

// Detector outputs beside its REF and feedback, all on the table's time axis
struct SwitchTrace {
    const std::vector<double>& time;
    const std::vector<double>& ref;
    const std::vector<double>& feedback;
    const std::vector<double>& early;
    const std::vector<double>& late;
};

// Decision +1 reads early, -1 late and 0 undecided. The phase is feedback minus REF.
struct SwitchCycle {
    double ref, phase;
    int decision;
};

std::vector<SwitchCycle> switch_cycles(const SwitchTrace& trace, double level, double from,
                                       double to);

struct SwitchPoint {
    double point, bracket;
    std::size_t early, late, undecided, inconsistent, gaps;
};

SwitchPoint switch_point(const std::vector<SwitchCycle>& cycles);

// Divider restarts swept across the capture clock, all on the table's time axis
struct RestartTrace {
    const std::vector<double>& time;
    const std::vector<double>& ref;
    const std::vector<double>& clock;
    const std::vector<double>& output;
    const std::vector<double>& load;
    const std::vector<double>& force;
};

// REF edge 0 is a probe; each later one restarts the divider. far is how far from the nearest
// clock edge a REF edge must lie to have only one clean outcome.
struct RestartSettings {
    double level;
    std::size_t modulus;
    double period;
    std::size_t restarts;
    double tolerance, far;
};

enum class Outcome { none, this_edge, next_edge };

// Offset is REF minus its nearest clock edge, and first the first output edge after REF less the
// divider's delay and n - 1 periods from that clock edge, in periods. The pulse is the force
// pulse of the edge that acted (the nearest edge when none did): its peak, the time it is high
// while the load clock is high after the load edge, and the time from its fall to the next load
// edge (infinite when force never rose). Stray is the highest force on the nearest edge when the
// restart came on the next one.
struct RestartPhase {
    double ref, offset, first;
    Outcome outcome;
    bool wrong;
    double peak, overlap, release, stray;
};

struct RestartSweep {
    std::vector<RestartPhase> phases;
    double delay;
    std::size_t errors, worst;
    double overlap_min, release_min, stray_max;
};

RestartSweep restart_sweep(const RestartTrace& trace, const RestartSettings& settings);

}  // namespace bosun
