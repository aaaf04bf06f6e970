# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the loop's random jitter is an estimate. The DCO's phase noise comes from its impulse sensitivity function, found by charge kicks in a transient, and from device noise found by `.noise` at frozen states of the cycle. The detectors' timing noise comes from `.noise` at the bias point of a decision. The loop model then carries both through the locked loop with seeded noise. Every figure here is such an estimate, made on the schematic and carried through the model.

## DCO

The DCO is set to its codes for 1 GHz (found as `bench/dco_codes.sh` does) and driven and loaded as in the DCO bench. One transient of about 200 DCO periods places 48 triangular current pulses of 5 fC and 20 ps on the three ring nodes, 16 phases a node, each kick 4 + 1/48 periods after the one before. A second transient carries the same sources at zero amplitude, so that both runs take the same time steps and the edge difference before the first kick is exactly zero. The kicks are a stimulus and not part of the IP.

Each kick's phase shift is the change in the output's rising edge against the reference run, averaged from 1.5 periods after the kick to just before the next. Its sensitivity h is the phase advance per coulomb, and Γ = h × C × VDD, where C is the node's capacitance at that state (from an `ac` run at 1 GHz). One run at typical with 2.5 fC kicks gave the same sensitivities to within 3 % where they are large, so the kicks are small enough.

For the noise, the three ring nodes are held by sources at their voltages at each kick, and `.noise` gives the short-circuit noise current of the kicked node, read through a noiseless 1 Ω transresistance. Each spectrum is fitted as S(f) = W + F/f up to 100 MHz. The ring's one-sided phase spectrum is then

S_φ(f) = (A + B / f) / (2πf)², where A = Σ_nodes mean(h² W) and B = Σ_nodes mean(h √F)²

with each mean taken over the cycle and each kick weighted by half the phase to its neighbours on the same node. This is the cyclostationary form of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, section on cyclostationary noise sources). The white part gives the period jitter σ_T² = A T / (2ω₀²), and B / A is the corner of the 1/f³ region. The run folder keeps each kick's Γ(θ), its node's capacitance and the fitted noise in `noise_gamma.txt`. At the state with the most flicker noise at typical, nearly all of it comes from the ring NMOS that drives the kicked node, whose gate is passing through its transition while its drain is still high.

## Detectors

The detector deck holds REF high (the latch evaluating) and the divider output at the level where the true and complement split cross. Both pair drains are held at 85 % of VDD, halfway down the 30 % fall that starts the latch, and the latch outputs are held at VDD. `.noise` then gives the differential drain current's noise referred to the divider output. The input-referred density is averaged over the pair's integration window T with a power response of 1 / (1 + (πfT)²), from 10 kHz up. T is the time from REF's 50 % crossing until the faster drain has fallen to 70 % of VDD, and the timing noise is the resulting voltage divided by the slope of the feedback edge at the split's crossing, both from a transient of the same circuit. The REF buffer's own noise is left out, because it moves both detectors' sampling edges alike. The resistors that stand for sources outside the IP are noiseless.

## Loop

`bosun-model jitter PARAMETERS --seed S --flicker-corner HZ --spectra FILE` runs four locked runs at N = 20 from a warm start, each of 1000 settling REF cycles and then 2^20 DCO periods (about 1 ms). The DCO gets the white period jitter on every period and, when a corner is given, flicker FM on every REF cycle. Each detector gets its timing noise on every decision. The runs have all noise, the DCO's alone, the detectors' alone and none. The output's time error against an ideal 1 ns grid is taken at every DCO edge, its spectrum found by Welch's method (Hann windows of 2^18 edges, half overlap), and integrated from 10 kHz to 25 MHz. Each run's figure includes the loop's own limit cycle, which is the figure of the run without noise.

The model bench (`bench/model.sh`) runs the decks through `noise_parameters` in `bench/noise_lib.sh` at its corner, appends `dco_period_jitter_s` and `detector_noise_s` to the model's parameter file, and prints `rj_ps`. The DCO's figures, the detector's and the phase noise at 100 kHz, 1 MHz and 10 MHz are logged on standard error. The decks took 87 CPU-seconds at typical, 83 at ss and 138 at ff in the CI run of the results below, beside the bench's block fits.

## Results

The figures come from the model bench at each corner in one `.ci/run` on a clean clone of commit 0ead0e7,
on the schematic, with seed 1. The free-running L(f) rows are worked from the period jitter and the corner.

| Figure | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V |
|---|---|---|---|
| Γ rms | 1.321 | 1.398 | 1.261 |
| Γ dc | 0.231 | 0.203 | 0.224 |
| White period jitter, rms a DCO period | 0.159 ps | 0.200 ps | 0.148 ps |
| Corner of the 1/f³ region | 1.72 MHz | 1.51 MHz | 1.53 MHz |
| L(100 kHz), free-running | −73.4 dBc/Hz | −71.9 dBc/Hz | −74.5 dBc/Hz |
| L(1 MHz), free-running | −101.6 dBc/Hz | −100.0 dBc/Hz | −102.5 dBc/Hz |
| L(10 MHz), free-running | −125.3 dBc/Hz | −123.4 dBc/Hz | −126.0 dBc/Hz |
| Detector timing noise, rms a decision | 0.064 ps | 0.107 ps | 0.056 ps |

The locked loop's figures below come from the model bench in the clean-clone CI run of ef7a491, whose
DCO is the extracted layout and whose logic carries the integral's fraction on the kick bank in lock.
Its device figures are close to those above: 0.162, 0.202 and 0.153 ps of white period jitter, corners
of 1.92, 1.49 and 1.52 MHz, and 0.064, 0.107 and 0.056 ps of detector noise at tt, ss and ff.

| Figure, model with the device-noise estimate | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V |
|---|---|---|---|
| Random jitter, 10 kHz to 25 MHz, all noise (`rj_ps`) | 1.79 ps | 1.90 ps | 1.60 ps |
| DCO noise alone | 1.82 ps | 1.93 ps | 1.61 ps |
| Detector noise alone | 1.37 ps | 1.67 ps | 1.17 ps |
| Without noise (limit cycle) | 1.37 ps | 1.82 ps | 1.19 ps |
| Boosted kicks in 2^20 DCO periods, all noise | 2 | 29 | 1 |

The loop's own limit cycle and the DCO's noise are of about the same size, and the device noise adds
0.09 to 0.42 ps to the limit cycle. With the fine LSB dithered in lock (CI run of 0ead0e7) the limit
cycle alone was 3.14, 3.37 and 1.96 ps. The model carries the kick lines' edge shift as well
(`model/README.md`). The DCO's noise sets off 2 boosts in the run at tt and 29 at ss. √20 × σ is 0.7 to 0.9 ps, under the low-gear K, so the loop tracks the
DCO's noise without slewing. The ring NMOS is at L = 0.15 since the DCO was resized for its wire
estimates, and the corner of the 1/f³ region rose from about 1 MHz to 1.5 to 1.7 MHz with it. The specification's limit is 15 ps rms at typical.

![Phase noise by source at typical](plots/phase_noise_tt.png)

The plot is drawn by `doc/plots/phase_noise.py` from the spectra of the model bench at typical in the CI
run of ef7a491. `bash doc/plots/make_phase_noise.sh` reruns that bench and redraws it.
