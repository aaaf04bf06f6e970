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

// Warm start at the codes of lock plus a residual in fine LSB, REF placed `lag` after a
// feedback edge; returns the first REF edge of the stream
double warm_start(Loop& loop, int modulus, double residual, double lag);

// Warm start at a given band and integral (8.8 fine code)
double warm_start_at(Loop& loop, int modulus, int coarse, int integral, double lag);

// The loop bench's run from a warm start whose stream begins at `first`: divider A moved by
// `shift` DCO periods (positive late) 5 ns into REF cycle strike_cycle, up to REF cycle
// `cycles`. Returns divider A's phase against each REF edge less its switching point.
std::vector<bosun::PhasePoint> bench_run(Loop& loop, double first, int cycles, int strike_cycle, int shift);

// Cold start from reset with the REF stream from first_rise
void cold_start(Loop& loop, int modulus, double first_rise);

}  // namespace bosun::model
