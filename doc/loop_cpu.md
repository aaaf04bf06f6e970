# Loop deck CPU time

The loop bench spends almost all of its CPU time in one ngspice transient, the locked run of the whole IP. Its cost is set by three things: the number of time points, the Newton iterations at each point, and the device evaluations in each iteration. The 10 ps maximum step fixes the first at about 100 points a DCO cycle, and every MOSFET in the IP is evaluated at least once a point, because ngspice never bypasses a device in the predictor iteration. Bypass only skips a device in the later iterations, and only while all of its terminals are still.

The figures below come from the bench run at tt on 45e6daa and from pieces of its locked deck. They are schematic figures.

## Where the bench's time goes

| Part | CPU at tt |
|---|---|
| Locked run, 1.064 µs | about 940 s |
| Calibration run, 110 ns | about 84 s |
| DCO code search | about 21 s |
| Model block runs, beside the code search | 43 s |
| Whole bench (`loop_cpu_min`) | 1087 s (18.12 CPU-minutes) |

A 150 ns piece of the locked deck (REF stream from 54 ns) shows how a run is spent.

| Count | Value |
|---|---|
| Circuit equations | 4008 |
| Time points, accepted and rejected | 17433 (16293 and 1140) |
| Newton iterations | 62938 (3.61 a point) |
| Device loads | 68 % of the CPU |
| Matrix factor, solve and truncation error | 12, 4 and 2 % |
| Convergence tests, bridges, co-simulation and the rest | 14 % |

The full locked run accepts 108 points a DCO cycle and rejects about 7. About 5 of the 8 extra points and 5 of the rejections come from the output path. Stopping the divide-by-2's clock in a 40 ns piece cuts the points between 20 and 40 ns from 2289 to 2082 and the rejections from 160 to 51. Holding the output buffer's input gives the same. Stopping both dividers' clocks or the compare block's clock changes neither count. The short steps fall 0.3 to 0.55 of a period after `dco_out` rises, where the buffer drives the 250 fF spine root. The REF edges and the logic's events add only about 2 % of the points.

Bypass cuts the deck's CPU by about a fifth (a 35 ns piece took 25.7 CPU-s without it and 20.4 with it). It cannot do more, because most devices sit on a node that moves at every DCO edge.

| Block | At 1 GHz | At 500 MHz | Slower | Rippling only | Still |
|---|---|---|---|---|---|
| DCO | 99 | | | 15 | |
| Dividers, both | 30 | 30 | 144 | 130 | 2 |
| Compare | 2 | | 8 | 22 | 22 |
| Divide-by-2 | 4 | 9 | | | |
| Output buffer | | 8 | | | |
| Bit drivers | | | | 86 | 24 |
| Detectors, splits, sampler, REF buffer | | | | 40 | 34 |
| IP | 135 | 47 | 152 | 293 | 82 |

Each device is counted once, by the fastest node on any of its terminals, over 20 to 40 ns of an open-loop run. "Slower" means a full swing slower than 500 MHz, and "rippling only" a move of more than 1 mV without a swing. The kick, fine and coarse lines ripple with the channel charge of their bank devices (up to 36 mV on kick bit 7), so their bit drivers are evaluated in every iteration too.

## Cost of the 8-bit kick halves

The 8-bit kick halves (2143045) added 26 devices to the IP in all:

- 10 more NMOS and PMOS gates on `ring1` (36 against 26), which switch at the DCO rate.
- 8 devices of the four local inverters, whose outputs ripple by 15 to 17 mV at each DCO edge.
- 4 bit drivers (8 devices) on the new kick lines, which ripple by 0.2 to 1.2 mV.

They change neither the time points nor the iterations. Between 20 and 30 ns of the open-loop piece, the instruction counts of ngspice under Cachegrind are as follows (the older DCO has its six kick bits on bits 2 to 7 of today's lines).

| DCO | Time points | Iterations | Instructions | Instructions an iteration |
|---|---|---|---|---|
| Before 2143045 | 1139 | 4128 | 30.49 × 10⁹ | 7.39 × 10⁶ |
| 2143045 and after | 1144 | 4160 | 31.39 × 10⁹ | 7.55 × 10⁶ |

The new DCO therefore costs about 3 % of the locked run. The divider's sense-amplifier capture added 34 devices, and a 35 ns piece took 20.4 CPU-s with it and 19.0 with the TSPC capture of e53d9a6 (the least of four runs each). Together the two changes explain about a tenth of the bench, not the 15.8 to 20.5 CPU-minutes seen between CI runs. The rest is the machine's load. A CI run of the same circuit and figures took 26.8 CPU-minutes once and 20.5 the next time, and the same 100 ns piece took 67 to 79 CPU-s in three runs within ten minutes here.

## Profiling a deck

`tools/deck_profile.sh` cuts the locked deck of a finished loop bench run, runs it with ngspice's own accounting, and prints the counts above. You give it the run's folder (the one that holds `loop.sp`), the stop time and the number of runs.

```
tools/deck_profile.sh build/runs/NAME/spec/loop/tt_25C_1v80 100n 3
```

The counts repeat exactly between runs. The CPU time does not, so the tool prints the least of the runs. When you compare two circuits, alternate their runs, and take the counts and the least CPU of each rather than one pair of times. A difference under about 10 % can only be told from instruction counts (`valgrind --tool=cachegrind --cache-sim=no` on the cut deck, about 25 times slower than a plain run).

`PROFILE_BYPASS=0` turns bypass off. `PROFILE_DCO=FILE` swaps in another DCO netlist, which must have the ports of `ip/dco.spice`.
