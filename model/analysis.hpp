// Loop model measurements
#pragma once

#include "loop.hpp"

#include <cstddef>
#include <vector>

namespace bosun::model {

struct PhaseSample {
    double time, error;
};

// Feedback edge minus REF edge minus the switching point, for each REF edge with a feedback
// edge within half a REF period
std::vector<PhaseSample> phase_errors(const std::vector<double>& ref, const std::vector<double>& feedback,
                                      double switching, double ref_period);

double mean_error(const std::vector<PhaseSample>& errors, double from, double to);

// Time from `from` until the error, taken from `centre`, stays within the tolerance
double recovery_time(const std::vector<PhaseSample>& errors, double from, double centre, double tolerance);

// Gain of a tone from input to output phase, over whole periods of the samples given
double tone_gain(const std::vector<double>& times, const std::vector<double>& input,
                 const std::vector<double>& output, double frequency);

// Highest frequency where the gain falls through -3 dB, interpolated on log frequency
double bandwidth(const std::vector<double>& frequencies, const std::vector<double>& gains);

struct Worst {
    double value;
    std::size_t index;
};

Worst largest(const std::vector<double>& values);

// Peak-to-peak time-interval error in every window of `window` edges, stepped by `stride`
Worst worst_window_pp(const std::vector<double>& edges, double period, std::size_t window, std::size_t stride);

struct Spur {
    double dbc, offset;
};

// Largest line of the phase spectrum of edges on a grid of `period`, for offsets of at
// least min_offset, against a carrier at 1/period
Spur largest_spur(const std::vector<double>& edges, double period, double min_offset);

// Time of the last rise of lock after `from`; lock must be high at the end
double lock_time(const std::vector<Transition>& lock, double from);

// Falls of lock after `from`
int lock_losses(const std::vector<Transition>& lock, double from);

// Low-gear K of a locked run from its smallest kick after `from`, seconds a REF cycle
double low_gear_k(const Loop& loop, int modulus, double from);

}  // namespace bosun::model
