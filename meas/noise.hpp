// Oscillator and detector noise
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace bosun {

// Numeric rows of a file, after an optional header line; every row has `width` fields
std::vector<std::vector<double>> read_rows(const std::string& path, std::size_t width, bool header);

struct Kick {
    std::size_t index;
    int node;
    double time, charge;
};

struct KickResult {
    std::size_t index;
    int node;
    double time, theta, shift, sensitivity;
};

// Each kick's phase shift from the rising edges of a kicked run and an unkicked reference.
// The shift is kicked minus reference edge time, averaged over the edges from 1.5 periods after
// the kick to 0.3 periods before the next, less the same average before the kick. The
// sensitivity is the phase advance per coulomb, -2 pi shift / (period charge), and theta the
// kick's phase after the last reference edge, from 0 to 2 pi.
struct Isf {
    double period, floor;
    std::vector<KickResult> kicks;
};

Isf impulse_sensitivity(const std::vector<double>& kicked, const std::vector<double>& reference,
                        const std::vector<Kick>& kicks);

// A code switch's shift of an oscillator's rising edges
struct SwitchShift {
    std::size_t index;
    double time, phase, shift, period_before, period_after;
};

// Between switches the edges are fitted to a line in their index, from 1.5 periods after a switch
// to 0.3 periods before the next. A switch's shift is how much later than the line before it the
// line after it places the edge at the switch's own index, so a period change alone shifts
// nothing. The phase is the switch's place after the last edge before it, from 0 to 1 of the
// period. The runs before the first switch and after the last are as long as the first interval.
std::vector<SwitchShift> switch_shifts(const std::vector<double>& rising, const std::vector<double>& switches);

// White and flicker parts of a current noise density, S(f) = white + flicker / f in A^2/Hz,
// fitted in relative error to the points at or below top
struct NoiseFit {
    double white, flicker;
};

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double top);

struct KickNoise {
    int node;
    double theta;
    double sensitivity;  // rad per coulomb
    double capacitance;  // farad
    NoiseFit noise;
};

// Phase noise of a ring from its kicks, each with the noise of its node at that state. Each kick
// stands for half the phase to its neighbours on the same node, so the kicks need not be evenly
// spread. The white part of the one-sided phase spectrum is
// the sum over nodes of mean(h^2 S_white) / w^2, the flicker part the sum of
// mean(h sqrt(S_flicker))^2 / (f w^2), after the cyclostationary form of the impulse sensitivity theory.
struct PhaseNoise {
    double white, flicker;  // S_phi(f) = (white + flicker / f) / (2 pi f)^2
    double gamma_rms, gamma_dc;
    double period_jitter;
    double corner;
    double at(double frequency) const;  // L(f), dBc/Hz
};

PhaseNoise phase_noise(const std::vector<KickNoise>& kicks, double period, double vdd);

}  // namespace bosun
