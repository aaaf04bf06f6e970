// Loop model start-ups
#pragma once

#include "loop.hpp"
#include "meas.hpp"

#include <vector>

namespace bosun::model {

struct Setting {
    int coarse;
    double fine;
};

// Device noise of the parameter file under a seed; fails when the file has none
Noise measured_noise(const Parameters& parameters, unsigned long seed);

// Band that holds the frequency nearest its middle, and the exact fine code there
Setting setting_for(const Parameters& parameters, double frequency);

// Coarse step in fine LSB (8.8) that a fine search learns next to the band at the period, from
// the boundary whose lower band is even, which has no carry excess; -1 if that band is missing
int learned_step(const Parameters& parameters, int coarse, double period);

// Warm start at the codes of lock plus a residual in fine LSB, REF placed `lag` after a
// feedback edge; returns the first REF edge of the stream. With restore_step the kick step is
// written back as a previous lock would have learned it.
double warm_start(Loop& loop, int modulus, double residual, double lag, bool restore_step = true);

// Warm start at a given band and integral (8.8 fine code), and kick step and kick ratio when not
// negative
double warm_start_at(Loop& loop, int modulus, int coarse, int integral, double lag, int kick_step = -1,
                     int kick_ratio = -1);

// The loop bench's run from a warm start whose stream begins at `first`: divider A moved by
// `shift` DCO periods (positive late) 5 ns into REF cycle strike_cycle, up to REF cycle
// `cycles`. Returns divider A's phase against each REF edge less its switching point.
std::vector<bosun::PhasePoint> bench_run(Loop& loop, double first, int cycles, int strike_cycle, int shift);

// Cold start from reset with the REF stream from first_rise
void cold_start(Loop& loop, int modulus, double first_rise);

// Output phase step of a number of DCO periods at the present time, positive late, as a strike on
// a DCO node gives
void dco_phase_step(Loop& loop, double periods);

// Frequency step from the present time: every DCO period scaled so that N of them at lock miss
// REF by `error` a REF cycle, positive slow
void frequency_step(Loop& loop, double error);

}  // namespace bosun::model
