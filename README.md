# bosun-clock

bosun-clock is the radiation-tolerant core clock IP of a many-core space processor on SKY130 (1.8 V ±5 %,
−55 to 125 °C). It is a bang-bang digital PLL that multiplies a 50 MHz reference by N = 10 to 20 into a
500 to 1000 MHz three-stage ring DCO, with a TSPC divide-by-2 feeding 250 to 500 MHz to the chip's clock
spine. The loop is hardened by double feedback loop self-sampling: two independent feedback dividers feed
two sense-amplifier detectors, and a sampler passes an early or late decision only when both agree. The
loop filter is a proportional-integral filter with gear shifting, written in SystemVerilog and
co-simulated with the transistors through ngspice's `d_cosim` and Verilator.

```
 REF 50 MHz ─► refbuf ─┬──────────────┬───────────────────────────┐
                       ▼              ▼                           ▼
                   detector A     detector B               logic (SV, REF falling edge)
                    ▲  └──► sampler ◄──┘  slow, fast, ──►  sequencer, band and fine search,
                 split A            split B  disagree       PI filter, gears, band moves,
                    ▲                   ▲                   resynchronisation, registers
                 divider A ─► compare ◄─ divider B  mismatch ──►  │
                    ▲  ◄── arm_a, n_a    arm_b, n_b ──►  ▲        │ coarse, fine, kick, clear
                    └───────── DCO out ─────────────────┴─────── DCO (bit drivers)
                                 └──► divide-by-2 ──► output buffer ──► spine root
```
## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
no layout) or from the C++ loop model fitted at each corner to schematic block runs, as its source
column says. Nothing is drawn or extracted yet. The run column names the sign-off bench that printed each
figure.

| Row (specification limit) | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V | Run | Source |
|---|---|---|---|---|---|
| DCO lowest frequency, code 63 fine 255 (≤ 500 MHz) | 293.3 | 202.2 | 428.7 | `dco` | schematic |
| DCO highest frequency, code 0 fine 0 (≥ 1000 MHz) | 1705.2 | 1363.5 | 2142.6 | `dco` | schematic |
| Least band overlap (≥ 0.333 band) | 0.562 | 0.5188 | 0.6487 | `dco` | schematic |
| Fine LSB, ps per REF cycle at 1 GHz (plan: about 8 at tt, ≤ 12 at ss) | 8.26 | 10.12 | 6.70 | `dco` | schematic |
| Kick unit, ps per REF cycle at 1 GHz (plan: ≤ 5 at ss) | 2.87 | 3.60 | 2.50 | `dco` | schematic |
| Low-gear K from the kick table at the band of 1 GHz, ps | 2.87 | 3.60 | 2.50 | `dco` | schematic |
| Divider miscounts, N = 10 to 20 at the DCO's top (0) | 0 | 0 | 0 | `divider` | schematic |
| Restart capture margin at 1 GHz (≥ 200 ps) | 422.8 | 381.6 | 462.6 | `divider` | schematic |
| Detector wrong decisions, 5 ps and more (0) | 0 | 0 | 0 | `detector` | schematic |
| Detector decision delay (≤ 1 ns) | 0.3987 | 0.5705 | 0.2798 | `detector` | schematic |
| Detector switching point, feedback 50 % before REF 50 %, ps | -1.29 | -2.52 | 1.24 | `detector` | schematic |
| Pair switching-point difference, worst of 10 mismatch samples (≤ 10 ps) | 8.78 | not run | not run | `pair` (typical only) | schematic |
| Locked run holds lock (1) | 1 | 1 | 1 | `loop` | schematic |
| Deterministic jitter, last 16 REF cycles (≤ 80 ps) | 16.79 | 14.35 | 12.49 | `loop` | schematic |
| REF cycles without lock after the strike (0) | 0 | 0 | 0 | `loop` | schematic |
| Wrong-sign decisions after the strike (0) | 0 | 0 | 0 | `loop` | schematic |
| Strike to the dividers' joint restart, REF cycles (≤ 10) | 7 | 7 | 7 | `loop` | schematic |
| Output edge from its pre-strike mean after the strike (≤ 100 ps) | 9.20 | 9.43 | 9.48 | `loop` | schematic |
| Analog power at 1 GHz (≤ 14 mW with the logic, tt) | 3.96 | 3.23 | 4.90 | `loop` | schematic |
| Model against transistors, settling from the 300 ps start (≤ 20 %) | 0.0 | 30.0 | 9.1 | `loop` | model and schematic |
| Model against transistors, locked peak to peak (≤ 20 %) | 13.1 | 59.2 | 2.7 | `loop` | model and schematic |
| Cold-start lock, worst of N = 10 to 20 and start phases (≤ 20 µs) | 15.96 | 16.14 | 19.28 | `model` | model |
| Recovery from a 1 ns phase step to 50 ps (≤ 3 µs) | 0.78 | 0.86 | 0.84 | `model` | model |
| Loop bandwidth, largest over 10 to 50 ps tones (≤ 5 MHz) | 4.47 | 4.84 | 4.05 | `model` | model |
| Largest spur (stretch, ≤ −35 dBc) | -46.65 | -34.67 | -48.42 | `model` | model |
| Loop bench CPU time, minutes (plan budget 15) | 53.13 | 48.09 | 59.65 | `loop` | measured |

The logic bench closes the loops around the model at typical and misses none of its 17 cases
(`logic.failures` 0), and the Icarus reset test finds 0 unknown output bits. Every figure in the table and
in the text below comes from one `.ci/run` on a clean clone of commit 6b0ddbd with an empty `HOME`, which
ended in SIGNOFF OPEN for both configurations (every failing row is listed in `signoff/pending`) and took
74 minutes on 8 cores, with 243 CPU-minutes of benches. That is over the 30 minutes the project aims at,
and over the 200 CPU-minutes that keep CI within two hours on a 2-core machine. The loop bench alone took
161 CPU-minutes. The three planted faults (the detector's latch inputs swapped, divider B's arm read
uninverted in the logic, the kick bank's NMOS loads grounded in the DCO) were caught in the same run, the
last through the model's bandwidth (7.3 to 9.5 MHz).

The loop bandwidth sets the low-gear kick. The loop is slew-limited, so its widest −3 dB point comes from
the smallest (10 ps) tone, and a K of 10 to 11.5 ps gave 11 to 13 MHz in the model. The kick table gives
one kick unit at the band of 1 GHz (2.5 to 3.6 ps), and the acquisition, boost and band-move gears use 4,
12 and 32 times K. A warm start begins in the boost, so the 300 ps start is pulled in at 12K from the first
decision and the edges reach REF at cycle 8 to 12. In lock the integral steps 1/128 LSB, a quarter of its
step before lock, because with this K a larger step made the loop ring for hundreds of cycles after any
error of more than about 30 ps.

The loop deck runs without device bypass. At ff −55 °C, bypass left the DCO 1.7 ps a period fast and
drifting by 0.4 ps over the first 100 ns, because it skipped the slow charging of the coarse units'
floating bottom plates. The warm start's preset was then 0.8 LSB off and the loop was still pulling in when
the strike came. Without bypass the preset lands within one fine code of the DCO-only search, and the
locked run settles by cycle 12 at every corner. This costs about 30 % more CPU time (listed as
`loop_cpu`).

The strike is a 1.3 pC double-exponential current (10 ps rise, 90 ps fall) on the precharged node of
divider A's bit-0 flip-flop, 5 ns into REF cycle 20. It moves divider A one DCO period late. The compare
block flags the mismatch, the logic raises both dividers' `arm` after eight mismatching REF cycles, and
both dividers restart on the same DCO edge 7 REF cycles after the strike at every corner, with `lock`
high throughout. No passed decision after the strike has the wrong sign, and none before it.

The loop bench runs the model on its own scenario. The model's pull-in follows the transistors' to within
8 ps at tt and ss and 14 ps at ff, and the two agreement rows are met at tt and ff. At ss the
model's boost overshoots by 23 ps where the transistors' does by 26 to 28 ps, so the two leave the 30 ps
settling band three cycles apart (7 against 10), and the model's locked dither swings about 7 ps each side
where the transistors' swings about 5 ps (17.0 against 10.7 ps peak to peak). Both ss figures are listed in
`signoff/pending`.

The deterministic jitter comes from a noiseless run and is not random jitter. No random jitter or phase
noise figure exists yet. The model bench's bandwidth runs use seeded estimates of 0.5 ps rms a DCO period
and 1 ps at each detector, which are not yet taken from device noise.

![DCO tuning curves at the three corners](doc/plots/dco_tuning.png)

![Locked run at typical, feedback edge against REF for each divider](doc/plots/lock_transient_tt.png)

The two plots are drawn by `doc/plots/plot.py` from the same CI run of commit 6b0ddbd (the DCO bench's
sweeps and the locked run's phase at tt). Divider A's seven upset cycles after the strike and its restart
lie a whole DCO period or more off and are left out of the second plot.

### Crossing corners

The DCO, divider and detector benches were run once at the crossings of the specification's ranges,
outside CI, on the circuits of commit 3c6258a, with `make crossings` (`signoff sim bench/crossings.toml`).

| Figure | ss −55 °C 1.71 V | ff 125 °C 1.71 V | ss 125 °C 1.71 V, low R and C | ff −55 °C 1.89 V, high R and C |
|---|---|---|---|---|
| DCO lowest frequency, MHz | 195.8 | 350.0 | 276.7 | 313.0 |
| DCO highest frequency, MHz | 1325.2 | 1756.8 | 1366.3 | 2139.3 |
| Least band overlap, band | 0.468 | 0.608 | 0.634 | 0.489 |
| Fine LSB, ps per REF cycle at 1 GHz | 10.03 | 7.47 | 9.69 | 6.71 |
| K from the kick table, ps per REF cycle at 1 GHz | 4.34 | 2.38 | 3.31 | 2.43 |
| Divider miscounts | 0 | 0 | 0 | 0 |
| Divider output high time, % | 33.6 to 67.2 | 33.6 to 67.1 | 33.8 to 67.6 | 33.4 to 66.8 |
| Restart capture margin, ps | 415.3 | 416.7 | 382.1 | 458.5 |
| Detector wrong decisions | 0 | 0 | 0 | 0 |
| Detector decision delay, ns | 0.667 | 0.343 | 0.571 | 0.280 |
| Detector switching point, ps | 2.01 | −0.18 | −2.52 | 1.24 |

Every row of the specification holds at all four. At ss and −55 °C the DCO bench stops on its own kick
check: one kick unit there is 4.34 ps per REF cycle, above the 4 ps that the model's bandwidth allows, so
the loop bandwidth at that crossing is likely above 5 MHz. It is listed under `crossings` in
`signoff/pending`, with the divide-by-2 and output buffer deck, which has not been run at these corners.

## Using it

You need these tools on the path: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and `d_cosim`, Verilator 5,
Icarus Verilog, CMake, g++ and GNU make, with the SKY130 PDK under `$PDK_ROOT`.

Run the locked loop at the typical corner, which prints `lock_held`, `dj_pp_ps`, `analog_power_mw` and the
deck's CPU time:

    make loop

Run the project's own tests (the C++ measurements and the model under CTest, the logic testbench in
Verilator and Icarus, the reset test and the co-simulation smoke test in ngspice):

    make test

Run every sign-off check at every corner, as CI does:

    make signoff

Other corners of the locked run: `make loop CORNER=ss_125C_1v71` or `CORNER=ff_m55C_1v89`. The datasheet
plots are redrawn by `make plots`, which reruns the DCO bench at three corners and the loop at typical.
`make crossings` runs the DCO, divider and detector benches at the four crossing corners of
`bench/crossings.toml`.

## How the locked run works

The loop bench (`bench/loop.sh`) first finds the DCO codes for 1 GHz at its corner with a short DCO run
(`bench/dco_codes.sh`). The deck then holds the logic in reset across one REF edge and writes the
warm-start registers (band, integral, control) on short REF cycles, so that the DCO starts at a known
instant. Two open-loop runs of the same deck, with REF stopped after those writes, measure the DCO's
period at two neighbouring fine codes, and the integral is preset with its fraction from them. The second
run also finds the first feedback edge, and the 50 MHz stream is placed so that REF reaches the detectors
300 ps after it. K comes from the logic's kick table, which is the same at every corner, and the warm
start begins in the boost. The locked run
lasts 50 REF cycles, with every analog block as transistors and the logic in `d_cosim`, and a 1.3 pC
strike on divider A in cycle 20. Every logic output reaches the analog blocks through a kit inverter
(`bitdrv`), each divider through its own. The deck runs with trapezoidal integration at a 10 ps maximum
step (100 steps a DCO cycle) and the KLU solver, without device bypass, which at ff −55 °C left the DCO
1.7 ps a period fast and drifting (`doc/failures.md`).

`lock_held` is 1 when both feedback edges stay within 100 ps of REF at the detectors over the last 16
cycles and the logic's `lock` stays high throughout. `dj_pp_ps` is the peak-to-peak time-interval error of
the DCO's rising edges against an ideal 1 ns grid over the same 16 cycles. The strike figures come from
`bosun-meas strike`. Divider B's own switching point, against which its error is judged, is found by
`bosun-meas switch` from detector B's decisions over the settled run, because the detector bench's figure
differs from the one inside the deck by a few picoseconds. `analog_power_mw` is the IP's supply power over
the last 16 cycles, bit drivers and output buffer (into the estimated spine root load) included, logic
excluded.

The bench also runs the model on the same scenario. While the locked deck runs, the model's block runs
(`bench/model_lib.sh`, shared with the model bench) measure the DCO bands, kick unit, start-up, divider
timing and detector switching point at the corner in the background. The model then warm starts at its
own codes for 1 GHz with REF 300 ps behind the feedback, and divider A is moved 5 ns into cycle 20 by as
many DCO periods as the strike moved it in the transistor run. `bosun-meas settle` measures divider A's
phase against REF in both runs. A run has settled at the first cycle after which its phase error stays
within 30 ps of the mean over cycles 15 to 19 until the strike, and its locked peak-to-peak is taken over
the last 16 cycles. A cycle that lies a whole DCO period off that mean, or has no feedback edge, is a
divider upset and never counts as phase error. `settle_mismatch_pct` and `pp_mismatch_pct` are
100 × |model − transistors| / transistors, and both runs' figures are printed on standard error.

## The model and the logic bench

The C++ loop model (`model/`, guide in `model/README.md`) wraps the same RTL through Verilator. The model
bench (`bench/model.sh`) measures the DCO's band table, kick unit and start-up, the divider's delay and
duty and each detector's switching point at its corner, writes them to a parameter file in its run
folder, and runs cold starts over N = 10 to 20, a 1 ns phase step, jitter transfer over 10 to 50 ps tones
and the locked spectrum. The logic bench (`tb/logic_bench.cpp`) runs the loops closed around the model
with a typical parameter set (`tests/cases/model/typical.txt`, copied from a model bench run by
`tests/cases/model/make_typical.sh`): cold starts, the top band at exactly 1000 MHz, DCOs that miss the
target, N written in lock, drift with band moves, decisions at the rail, divider upsets and both duty
extremes. The logic's registers and sequences are described in `doc/cosim.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and `bosun_analog.spice`, the loop's analog top level |
| `rtl/` | The loop logic in SystemVerilog and its co-simulation wrapper |
| `bench/` | The sign-off benches (bash and ngspice), and `behav/`, the behavioural blocks used to bring the loop up |
| `meas/` | C++ measurements (edges, period, duty, TIE, lock figure, phase, settling, strike figures, switching point) and their tests |
| `model/` | The C++ loop model around the Verilated logic, and its tests |
| `tb/` | Logic testbench, logic bench around the model, reset test and co-simulation smoke test |
| `tools/` | The generator of the kit's gm/ID and delay tables |
| `doc/` | Design review table, failure notes, co-simulation notes, kit tables, plots |
| `signoff/` | The sign-off configurations (`bosun.toml`, and `dco.toml` for the drawn DCO), the locked limits and the pending list |
| `tests/cases/` | Test inputs written by the project |
| `tests/faults/` | Planted test bugs, applied by `signoff` to a copy |
