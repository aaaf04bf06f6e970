# Measurement test inputs

The inputs of the measurement tool's tests are written by hand, except the synthetic runs that the measurement tests generate. Each is written by `meas_tests`, run from the project root after `make meas`, and its test group fails when the stored files no longer match the run, so you regenerate them whenever you change it.

| Files | Run | Written by | Checked by |
|---|---|---|---|
| `strike.txt`, `strike_cut.txt`, `strike_garbled.txt` | locked run around a strike | `build/cmake/meas/meas_tests write-strike tests/cases/meas` | `meas.strike` |
| `switch.txt`, `switch_cut.txt`, `switch_garbled.txt` | settled run of one detector | `build/cmake/meas/meas_tests write-switch tests/cases/meas` | `meas.switch` |
| `restart.txt`, `restart_cut.txt`, `restart_garbled.txt` | divider restarts across the capture clock | `build/cmake/meas/meas_tests write-restart tests/cases/meas` | `meas.restart` |

In each run the `_cut` file ends halfway through a row and the `_garbled` file has a letter O in one number. In `switch.txt` the detector decides early at feedback phases from -20 ps to 5 ps and late from 9 ps to 22 ps, so its switching point is 7 ps with a 4 ps bracket. The `early_flip` and `late_flip` columns read late at -8 ps, which puts one decision on the wrong side, and `quiet` stays low throughout.

In `restart.txt` the capture clock runs at 400 ps from 2 ns, the load clock is its complement, and the divider at modulus 4 puts its first output 150 ps after n - 1 periods from the edge that acts. Seven restarts sit at -180, -150, -120, -30, +10, +30 and +150 ps from their nearest edge. The first three act on it, the fourth puts its output half a period off, the next two act on the next edge and the last acts on its own edge although it lies far behind it, so two are wrong. Force peaks at 1.2 V on restart 3 and 1.4 V on restart 6, rises 60 ps after the load edge on restart 2 (140 ps over the load, 150 ps clear of the next load edge), and a 0.4 V stray pulse sits on restart 5's nearest edge. `quiet` stays low throughout.

`settle.txt` is a phase table as `bosun-meas phase` writes it, one row for each 20 ns REF cycle. The feedback starts 300 ps early and comes within 30 ps of its mean over cycles 1 to 5 (-10 ps) at cycle 2. The strike falls in cycle 6, divider A is one count late (about +1 ns) in cycles 7 to 9, cycle 10 has no feedback edge (-19 ns), and the last four cycles span 18 ps. `settle_gap.txt` leaves out cycle 3, and `settle_garbled.txt` has a letter O in one number.

`noise/` holds one ring node for `bosun-meas phase-noise`: four kicks a quarter cycle apart with sensitivities of ±1e12 rad/C, 100 fF at each, and a flat 1 pA per root hertz at every state, which gives a white FM of 1 rad² Hz, a gamma of 0.18 rms and 0 dc, and a period jitter of 3.559 fs at 1 ns. `noise_cut/` is the same with the last spectrum cut halfway through a row, and `noise_kicks_garbled.txt` is a kick list with a letter O in one time.
