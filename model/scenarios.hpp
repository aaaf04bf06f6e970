// Loop model start-ups
#pragma once

#include "loop.hpp"

namespace bosun::model {

struct Setting {
    int coarse;
    double fine;
};

// Band that holds the frequency nearest its middle, and the exact fine code there
Setting setting_for(const Parameters& parameters, double frequency);

// Warm start at the codes of lock plus a residual in fine LSB, REF placed `lag` after a
// feedback edge; returns the first REF edge of the stream
double warm_start(Loop& loop, int modulus, double residual, double lag);

// Warm start at a given band and integral (8.8 fine code)
double warm_start_at(Loop& loop, int modulus, int coarse, int integral, double lag);

// Cold start from reset with the REF stream from first_rise
void cold_start(Loop& loop, int modulus, double first_rise);

}  // namespace bosun::model
