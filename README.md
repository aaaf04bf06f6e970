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
no layout) unless its source says otherwise. Nothing is drawn or extracted yet. The run column names the sign-off bench that printed each figure.

| Row (specification limit) | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V | Run | Source |
|---|---|---|---|---|---|
| DCO lowest frequency, code 63 fine 255 (≤ 500 MHz) | 298.3 | 205.1 | 437.2 | `dco` | schematic |
| DCO highest frequency, code 0 fine 0 (≥ 1000 MHz) | 1824.8 | 1450.3 | 2298.7 | `dco` | schematic |
| Least band overlap (≥ 0.333 band) | 0.589 | 0.559 | 0.662 | `dco` | schematic |
| Fine LSB, ps per REF cycle at 1 GHz (plan: about 8 at tt, ≤ 12 at ss) | 8.71 | 11.22 | 6.89 | `dco` | schematic |
| Kick unit, ps per REF cycle at 1 GHz | 8.70 | 11.33 | 6.91 | `dco` | schematic |
| DCO power at 1 GHz, mW | 2.44 | 1.82 | 3.25 | `dco` | schematic |
| Divider miscounts, N = 10 to 20 at the DCO's top (0) | 0 | 0 | 2, see below | `divider` | schematic |
| Restart capture margin at 1 GHz (≥ 200 ps) | 391.5 | 371.9 | 406.7 | `divider` | schematic |
| Detector wrong decisions, 5 ps and more (0) | 0 | 0 | 0 | `detector` | schematic |
| Detector decision delay (≤ 1 ns) | 0.377 | 0.548 | 0.264 | `detector` | schematic |
| Locked run holds lock (1) | 1 | 0, see below | 0, see below | `loop` | schematic |
| Deterministic jitter, last 16 REF cycles (≤ 80 ps) | 27.4 | 98.1 | 57.5 | `loop` | schematic |
| Analog power at 1 GHz (≤ 14 mW with the logic, tt) | 4.03 | 3.30 | 4.98 | `loop` | schematic |
| Loop deck CPU time, minutes (plan budget 15) | 35.3 | 33.8 | 38.6 | `loop` | measured |

Every figure in the table comes from one `signoff run` on a clean clone of commit d1bfc79, whose
circuits and benches this commit keeps unchanged. At ff the
divider bench counted two output periods of two DCO cycles just after it switched the modulus to 20 while
the dividers were counting, so the row `divider_counts` stands in `signoff/pending` at that corner. The
loop figures come from the same run. At ff the loop pulls the 300 ps error in with a 6.9 ps kick, which
takes 17 same-sign decisions, so the run-of-16 rule clears `lock` although the edges end within 52 ps. At
ss the loop settles with the feedback edges 80 to 130 ps ahead of REF at their 50 % crossings, which is
the detector pair's switching point there, and its limit cycle wanders 98 ps. Both stand in
`signoff/pending`. The loop deck at 100 steps a DCO cycle costs about three times its plan budget of 15
CPU-minutes a corner, mostly in the two dividers' 340 transistors, and that cut is the next piece of work.
The same run at typical with 200 steps a cycle (and behavioural dividers) gave a different limit-cycle
trajectory: `dj_pp_ps` was 33.5 ps at 10 ps steps, 50.9 ps at 5 ps and 68.7 ps at 20 ps.

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints. No random jitter or
phase noise figure exists yet: the locked run is noiseless, and its jitter is deterministic jitter only.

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

## How the locked run works

The loop bench (`bench/loop.sh`) first finds the DCO codes for 1 GHz at its corner with a short DCO run
(`bench/dco_codes.sh`), and picks the number of kick units that brings K nearest 10 ps. The deck then
holds the logic in reset across one REF edge and writes the warm-start registers (band, integral, kick
table, control) on six short REF cycles, so that the DCO starts at a known instant. A calibration run
finds the first feedback edge after the DCO has settled, and the 50 MHz stream is then placed so that REF
reaches the detectors 300 ps after it. The locked run lasts 50 REF cycles, with every analog block as
transistors and the logic in `d_cosim`. Every logic output reaches the analog blocks through a kit
inverter (`bitdrv`).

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
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/cases/` | Test inputs written by the project |
