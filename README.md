# bosun-clock

bosun-clock is the radiation-tolerant core clock IP of a many-core space processor on SKY130 (1.8 V ±5 %,
−55 to 125 °C). It is a bang-bang digital PLL that multiplies a 50 MHz reference by N = 10 to 20 into a
500 to 1000 MHz three-stage ring DCO, with a TSPC divide-by-2 feeding 250 to 500 MHz to the chip's clock
spine. The loop is hardened by double feedback loop self-sampling: two independent feedback dividers feed
two sense-amplifier detectors, and a sampler passes an early or late decision only when both agree. The
loop filter is a proportional-integral filter with gear shifting, written in SystemVerilog and
co-simulated with the transistors through ngspice's `d_cosim` and Verilator.

```
 REF 50 MHz ─► refbuf ─┬──────────────┬─────────────────────────┐
                       ▼              ▼                         ▼
                   detector A     detector B             logic (SV, REF falling edge)
                    ▲  └──► sampler ◄──┘  slow, fast, ──► PI filter, gears, delta-sigma,
                    │                     disagree        kick table, warm start, registers
                 divider A          divider B                    │ coarse, fine, kick
                    ▲                   ▲                        ▼ (bit drivers)
                    └───────── DCO out ─┴─────────────────────── DCO
                                 └──► divide-by-2 ──► output buffer ──► spine root
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
no layout) unless its source says otherwise. Nothing is drawn or extracted yet. The run column names the
sign-off bench that printed each figure.

| Row (specification limit) | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V | Run | Source |
|---|---|---|---|---|---|
| DCO lowest frequency, code 63 fine 255 (≤ 500 MHz) | 298.3 | 205.1 | 437.2 | `dco` | schematic |
| DCO highest frequency, code 0 fine 0 (≥ 1000 MHz) | 1824.8 | 1450.3 | 2298.7 | `dco` | schematic |
| Least band overlap (≥ 0.333 band) | 0.589 | 0.559 | 0.662 | `dco` | schematic |
| Fine LSB, ps per REF cycle at 1 GHz (plan: about 8 at tt, ≤ 12 at ss) | 8.71 | 11.22 | 6.89 | `dco` | schematic |
| Kick unit, ps per REF cycle at 1 GHz | 8.70 | 11.33 | 6.91 | `dco` | schematic |
| DCO power at 1 GHz, mW | 2.44 | 1.82 | 3.25 | `dco` | schematic |
| Divider miscounts, N = 10 to 20 at the DCO's top (0) | 0 | 0 | 0 | `divider` | schematic |
| Divider output high time, % of period (plan: 30 to 70) | 33.7 to 67.3 | 33.9 to 67.7 | 33.6 to 67.1 | `divider` | schematic |
| Restart capture margin at 1 GHz (≥ 200 ps) | 385.6 | 337.7 | 423.8 | `divider` | schematic |
| Detector wrong decisions, 5 ps and more (0) | 0 | 0 | 0 | `detector` | schematic |
| Detector decision delay (≤ 1 ns) | 0.374 | 0.567 | 0.259 | `detector` | schematic |
| Locked run holds lock (1) | 1 | 0, see below | 1 | `loop` | schematic |
| Deterministic jitter, last 16 REF cycles (≤ 80 ps) | 27.0 | 137.3, see below | 50.8 | `loop` | schematic |
| Analog power at 1 GHz (≤ 14 mW with the logic, tt) | 3.84 | 3.12 | 4.77 | `loop` | schematic |
| Loop bench CPU time, minutes (plan budget 15) | 18.9 | 17.3 | 20.1 | `loop` | measured |

Every figure in the table comes from one `.ci/run` on a clean clone of commit b607a51 with an empty
`HOME`, which ended in SIGNOFF OPEN for both configurations (every failing row is listed in
`signoff/pending`) and took 24 minutes on 8 cores, about 75 CPU-minutes in all. The planted detector
fault was caught in the same run. A later clean-clone run of 88c9244, whose bench changes only set
the waveform digits once, printed the same figures.

At ss the loop does not hold lock: over the last 16 cycles both feedback edges wander 47 to 166 ps ahead of
REF at their 50 % crossings, against the 100 ps window, and the output wanders 137 ps. The design review
traces this to a warm start about one kick off (the codes come from a DCO-only run, not from the loop
deck's own conditions) and to where the detector pair switches. At ff the loop holds lock in this run,
although an earlier trajectory at ff lost it to the run-of-16 rule, so the rule's margin is thin. Both ss
rows stand in `signoff/pending`.

The loop bench costs 17 to 20 CPU-minutes a corner against the plan's 15, down from 34 to 39. Bypass
(`.options bypass=1`) and a leaner divider (132 devices instead of 170, with only bit 0 and the window
flop at the DCO rate) made that cut, and `doc/failures.md` records what else was measured. The two
dividers still take about 70 % of the deck's CPU time, measured on a 120 ns piece of the deck against the
same piece with both dividers replaced by resistors. The run uses 100 steps a DCO cycle, and `dj_pp_ps`
depends on the step through the bang-bang loop's decision sequence: at typical, with behavioural
dividers, it read 33.5 ps at 10 ps steps, 50.9 ps at 5 ps and 68.7 ps at 20 ps.

No random jitter or phase noise figure exists yet: the locked run is noiseless, and its jitter is
deterministic jitter only. Rows not yet met or not yet built are listed in `signoff/pending`, which CI
prints.

![DCO tuning curves at the three corners](doc/plots/dco_tuning.png)

![Locked run at typical, feedback edge against REF for each divider](doc/plots/lock_transient_tt.png)

The two plots are drawn by `doc/plots/plot.py` from the DCO sweeps and the typical locked run of the
same CI run.

### Crossing corners

The DCO, divider and detector benches were run once at the crossings of the specification's ranges,
outside CI, on the circuits and benches of the table above, with `signoff sim bench/crossings.toml`
(the divider at all four corners, the DCO and detector at the two passives-against-transistors corners).
The DCO and detector at slow and cold, and fast and hot at low supply, were run with `signoff sim --at`
on the ss and ff corners, which gives the same two corners. `make crossings` repeats the whole set.
Every row holds at all four.

| Figure | ss −55 °C 1.71 V | ff 125 °C 1.71 V | ss 125 °C 1.71 V, low R and C | ff −55 °C 1.89 V, high R and C |
|---|---|---|---|---|
| DCO lowest frequency, MHz | 198.7 | 356.5 | 282.0 | 317.7 |
| DCO highest frequency, MHz | 1434.9 | 1853.3 | 1453.8 | 2294.9 |
| Least band overlap, band | 0.486 | 0.646 | 0.668 | 0.506 |
| Fine LSB, ps per REF cycle at 1 GHz | 10.44 | 8.13 | 10.60 | 6.94 |
| Divider miscounts | 0 | 0 | 0 | 0 |
| Divider output high time, % | 33.7 to 67.5 | 33.6 to 67.2 | 33.9 to 67.7 | 33.6 to 67.1 |
| Restart capture margin, ps | 354.9 | 384.4 | 339.2 | 423.7 |
| Detector wrong decisions | 0 | 0 | 0 | 0 |
| Detector decision delay, ns | 0.780 | 0.330 | 0.567 | 0.259 |

Note that the DCO's top at ss and −55 °C (1435 MHz) sits just under the 1.45 GHz that the plan asks of
the schematic at ss as margin for layout. The divide-by-2 and output buffer deck has not been run at these
corners.

## Using it

You need these tools on the path: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and `d_cosim`, Verilator 5,
Icarus Verilog, CMake, g++ and GNU make, with the SKY130 PDK under `$PDK_ROOT`.

Run the locked loop at the typical corner, which prints `lock_held`, `dj_pp_ps`, `analog_power_mw` and the
deck's CPU time:

    make loop

Run the project's own tests (the C++ measurements under CTest, the logic testbench in Verilator and
Icarus, and the co-simulation smoke test in ngspice):

    make test

Run every sign-off check at every corner, as CI does:

    make signoff

Other corners of the locked run: `make loop CORNER=ss_125C_1v71` or `CORNER=ff_m55C_1v89`. The datasheet
plots are redrawn by `make plots`, which reruns the DCO bench at three corners and the loop at typical.
`make crossings` runs the DCO, divider and detector benches at the four crossing corners of
`bench/crossings.toml`.

## How the locked run works

The loop bench (`bench/loop.sh`) first finds the DCO codes for 1 GHz at its corner with a short DCO run
(`bench/dco_codes.sh`), and picks the number of kick units that brings K nearest 10 ps. The deck then
holds the logic in reset across one REF edge and writes the warm-start registers (band, integral, kick
table, control) on six short REF cycles, so that the DCO starts at a known instant. A calibration run
finds the first feedback edge after the DCO has settled, and the 50 MHz stream is then placed so that REF
reaches the detectors 300 ps after it. The locked run lasts 50 REF cycles, with every analog block as
transistors and the logic in `d_cosim`. Every logic output reaches the analog blocks through a kit
inverter (`bitdrv`). The deck runs with trapezoidal integration at a 10 ps maximum step (100 steps a DCO
cycle), the KLU solver and device bypass.

`lock_held` is 1 when both feedback edges stay within 100 ps of REF at the detectors over the last 16
cycles and the logic's `lock` stays high throughout. `dj_pp_ps` is the peak-to-peak time-interval error of
the DCO's rising edges against an ideal 1 ns grid over the same 16 cycles. `analog_power_mw` is the IP's
supply power over those cycles, bit drivers and output buffer (into the estimated spine root load)
included, logic excluded.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and `bosun_analog.spice`, the loop's analog top level |
| `rtl/` | The loop logic in SystemVerilog and its co-simulation wrapper |
| `bench/` | The sign-off benches (bash and ngspice), and `behav/`, the behavioural blocks used to bring the loop up |
| `meas/` | C++ measurements (edges, period, duty, TIE, lock figure, phase) and their tests |
| `tb/` | Logic testbench and co-simulation smoke test |
| `tools/` | The generator of the kit's gm/ID and delay tables |
| `doc/` | Design review table, failure notes, co-simulation notes, kit tables, plots |
| `signoff/` | The sign-off configurations (`bosun.toml`, and `dco.toml` for the drawn DCO), the locked limits and the pending list |
| `tests/cases/` | Test inputs written by the project |
| `tests/faults/` | Planted test bugs, applied by `signoff` to a copy |
