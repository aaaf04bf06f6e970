// Loop model parameters
#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace bosun::model {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Full code of one kick half, in quarter-unit code steps
constexpr int kick_half = 255;

// Periods in seconds, one DCO period each
struct Band {
    double fine0, fine255;
};

struct Parameters {
    std::string corner;
    double ref_period = 0;
    double logic_delay = 0;

    std::array<Band, 64> bands{};
    // Weight of one kick code step (a quarter unit), seconds a DCO period
    double kick_unit = 0;
    int kick_band = -1;
    // Each kick bit's own weight in the kick band, seconds a DCO period; all zero when the file
    // gives none, and the kick is then linear in the code at kick_unit a step
    std::array<double, 8> kick_slow_bits{}, kick_fast_bits{};
    bool kick_bits_measured() const { return kick_slow_bits[0] > 0; }
    // Output edge shift of kick lines that rise, seconds per code, against the DCO phase (0 to 1 of
    // the period after an output edge) at which their drivers switch, in the kick band; lines that
    // fall shift it back. Empty when the file gives none.
    std::vector<std::pair<double, double>> kick_glitch_table;
    double start_delay = 0;

    double divider_rise_delay = 0;
    double divider_fall_delay = 0;
    std::map<int, int> divider_high;

    double switch_a = 0;
    double switch_b = 0;

    // Device noise, rms; zero when the file carries no noise figures
    double dco_period_jitter = 0;
    double detector_noise = 0;
    bool noise_measured() const { return dco_period_jitter > 0 && detector_noise > 0; }
    // A band that the file lacks stays all zero, and using it throws
    const Band& band(int coarse) const;

    // DCO period at a code, linear in the fine code, the kick counted from hold
    double period(int coarse, int fine, int kick_slow, int kick_fast) const;
    double kick_unit_at(int coarse) const;
    // A band's fine range over the kick band's, which scales the kick measured there
    double kick_scale(int coarse) const;
    // Kick from hold in the kick band, seconds a DCO period, positive slow
    double kick_from_hold(int kick_slow, int kick_fast) const;
    // Output edge shift of a kick code change at a DCO phase, seconds, positive later
    double kick_glitch(int coarse, double phase, int slow_before, int fast_before, int slow_after, int fast_after) const;
    int high_cycles(int modulus) const;
};

Parameters read_parameters(const std::string& path);

}  // namespace bosun::model
