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

The DCO is drawn, and every bench simulates its extracted layout. The other analog blocks are simulated
from their schematics (transistors with junction areas and estimated wire loads), and the model rows come
from the C++ loop model fitted at each corner to those block runs, as the source column says. The run
column names the sign-off bench that printed each figure.

| Row (specification limit) | tt 25 °C 1.80 V | ss 125 °C 1.71 V | ff −55 °C 1.89 V | Run | Source |
|---|---|---|---|---|---|
| DCO lowest frequency, code 63 fine 255 (≤ 500 MHz) | 320.07 | 225.32 | 453.12 | `dco` | extracted DCO |
| DCO highest frequency, code 0 fine 0 (≥ 1000 MHz) | 1422.44 | 1128.32 | 1785.66 | `dco` | extracted DCO |
| Drawn DCO's highest frequency, `signoff/dco.toml` (≥ 1000 MHz) | 1423.8 | 1130.19 | 1785.94 | `dco` of `dco.toml` | extracted DCO |
| Least band overlap (≥ 0.333 band) | 0.568 | 0.509 | 0.645 | `dco` | extracted DCO |
| Fine LSB, ps per REF cycle at 1 GHz (plan: about 8 at tt, ≤ 12 at ss) | 7.81 | 8.47 | 6.88 | `dco` | extracted DCO |
| Kick code step (a quarter unit), ps per REF cycle at 1 GHz | 0.619 | 0.684 | 0.542 | `dco` | extracted DCO |
| K from the kick table over every N = 10 to 20 and band, ps (plan: 2 to 3.5) | 2.05 to 2.89 | 2.14 to 3.22 | 2.03 to 2.91 | `dco` | extracted DCO |
| Period 200 ns after the 31 to 32 carry against a fresh start (plan: ≤ 0.1 ps) | 0.00 | 0.02 | 0.01 | `dco` | extracted DCO |
| Divider miscounts, N = 10 to 20 at the DCO's top (0) | 0 | 0 | 0 | `divider` | schematic, extracted DCO |
| Restart capture margin at 1 GHz (≥ 200 ps) | 458.7 | 432.0 | 478.6 | `divider` | schematic, extracted DCO |
| Detector wrong decisions, 5 ps and more (0) | 0 | 0 | 0 | `detector` | schematic |
| Detector decision delay (≤ 1 ns) | 0.4315 | 0.6419 | 0.3379 | `detector` | schematic |
| Pair switching-point difference, worst of 10 mismatch samples (≤ 10 ps) | 5.01 | not run | not run | `pair` (typical only) | schematic |
| Locked run holds lock (1) | 1 | 1 | 1 | `loop` | schematic, extracted DCO |
| Deterministic jitter, last 16 REF cycles (≤ 80 ps) | 7.54 | 6.85 | 7.88 | `loop` | schematic, extracted DCO |
| REF cycles without lock after the strike (0) | 0 | 0 | 0 | `loop` | schematic, extracted DCO |
| Wrong-sign decisions after the strike (0) | 0 | 0 | 0 | `loop` | schematic, extracted DCO |
| Strike to the dividers' joint restart, REF cycles (≤ 10) | 7 | 7 | 7 | `loop` | schematic, extracted DCO |
| Output edge from its pre-strike mean after the strike (≤ 100 ps) | 4.04 | 4.76 | 5.56 | `loop` | schematic, extracted DCO |
| Analog power at 1 GHz (≤ 14 mW with the logic, tt) | 5.27 | | | `loop` | schematic, extracted DCO |
| Model against transistors, settling from the transistors' 300 ps start (≤ 20 %) | 0.0 | 7.7 | 0.0 | `loop` | model and transistors |
| Model against transistors, locked peak to peak (≤ 20 %) | 14.6 | 9.1 | 6.6 | `loop` | model and transistors |
| Cold-start lock, worst case (≤ 20 µs) | 16.40 | 15.86 | 19.24 | `model` | model |
| Recovery from a 1 ns phase step to 50 ps, worst N (≤ 3 µs) | 0.74 | 0.78 | 0.74 | `model` | model |
| Loop bandwidth, largest over N = 10 to 20, 10 to 50 ps tones and three seeds (≤ 5 MHz) | 4.39 | 3.84 | 4.14 | `model` | model |
| Random jitter at 1 GHz, 10 kHz to 25 MHz, estimate (≤ 15 ps rms at tt) | 1.79 | 1.90 | 1.60 | `model` | model, device-noise estimate |
| Largest spur (stretch, ≤ −35 dBc) | −45.33 | −46.57 | −45.53 | `model` | model |
| Loop bench CPU time, minutes (plan budget 25) | 22.86 | 22.08 | 24.53 | `loop` | measured |
| Logic setup slack, worst of slow and fast, 5 % derate (≥ 0 ns) | 0.266 | | | `flow` | routed logic |
| Logic hold slack, worst of slow and fast, 5 % derate (≥ 0 ns) | 0.109 | | | `flow` | routed logic |
| Routing violations after detailed routing (0) | 0 | | | `flow` | routed logic |
| Logic power at 50 MHz, locked-run activity (≤ 14 mW, tt) | 3.29 | | | `flow` | routed logic |
| Analog and logic power at 1 GHz (≤ 14 mW, tt) | 8.57 | | | goal of `loop` and `flow` | schematic, extracted DCO, routed logic |

The logic bench closes the loops around the model at typical and misses none of its cases
(`logic.failures` 0), and the Icarus reset test finds 0 unknown output bits. Every figure in the table and
in the text below comes from one `.ci/run` on a clean clone of commit ef7a491 with an empty `HOME`, unless
the text names another run. Every row in the table meets its limit. The run ended in SIGNOFF FAIL for
`bosun.toml` only because `signoff/pending` still listed the locked peak-to-peak agreement, which now
passes at every corner, and because the spine is not built yet; the agreement's row was then taken off the
list. `dco.toml` ended in SIGNOFF PASS (DRC, LVS, the extracted top end at three corners and the layout
fault). The run caught all four planted faults: the detector's latch inputs swapped, divider B's arm read
uninverted in the logic, the kick bank's cancelling NMOS left out of the DCO's drawing and schematic, and
the via stacks under the coarse switch drains stopped at met2 in the drawing (LVS). It took 42.1 minutes
on 8 cores, over the 30 minutes aimed at, with about 182 CPU-minutes of sign-off benches as CI prints
them (the fault reruns, 7.7 minutes, are not timed). A stand-alone run of the stock flow shared the
machine during it, so its CPU times, which the table gives, are high. CPU times here move by up to a
factor of two with the machine's load. The clean-clone CI run of 4e7f0fb, with that row off the list,
repeated every figure of the table, ended in SIGNOFF OPEN for `bosun.toml` (the spine alone) and SIGNOFF
PASS for `dco.toml`, caught all four faults and took 42.7 minutes. The clean-clone CI run of 8274bfd gave the
same worst-corner figure for every row that signoff reports and the same verdicts, and caught all four
faults, but on a slower host: 35 ns of the typical locked deck took 52 to 85 CPU-s there against 20.4 in
the loop deck CPU note, the run took 100.6 minutes, its loop bench 60.2, 57.7 and 66.0 CPU-minutes at tt,
ss and ff, and its benches about 510 CPU-minutes as CI prints them. On that host the divider bench at
ff took 54 minutes beside the other benches, past signoff's 30-minute time-out, so `bosun.toml` sets
patience 2.

The loop's window figures (`dj_pp_ps` and the locked peak to peak behind `pp_mismatch_pct`) rest on one
16-cycle window of the bang-bang limit cycle, and they move from one machine to another: with the fine
LSB still dithered in lock, the same netlists gave `pp_mismatch_pct` of 15.8, 53.8 and 8.7 % here (CI run
of 6a2345f) and 20.9, 1.5 and 32.0 % on another machine (a clean clone of 8a67e00). In lock the
integral's fraction now rides on the kick bank instead (below), and the model's window over band moves
of ±0.1 ps narrowed from 4.32 to 10.17 ps to 3.54 to 5.31 ps at ss.

Analog power and random jitter are judged at typical only. The ss and ff columns of the random-jitter row
are printed by the model bench but not judged.

The model rows take the worst of every case their bench runs. Cold start covers every N from 10 to 20,
16 power-up counts of the two dividers, loop B's switching point offset by 0, ±10 and ±15 ps (10 ps is the
specification's pair limit, which bounds every passing pair-bench figure), and a noiseless run and three
fixed noise seeds. Step recovery and the strike sweep cover every N, and the bandwidth covers every N, four
tone amplitudes and three seeds. Each noisy run uses the device noise that the model bench measures at its
corner.

The loop bandwidth sets the low-gear kick. The loop is slew-limited, so its widest −3 dB point comes from
the smallest (10 ps) tone. The kick per REF cycle is N times the kick per DCO period, so K must follow
the band. Each kick half has 8 bits of a quarter of the old kick unit. The logic picks the table's entry
by the switched load in fine LSB, the coarse code times the kick step plus the fine code, in groups of 512
LSB from 259 LSB below zero, and the table gives 3, 3, 4, 5, 6, 7, 8 and 10 quarter units in load groups 0
to 7. The kick step is the band step that the fine search and the band moves measure, less the extra LSB
that a carry boundary shows, so the load follows the MIM capacitor corner as the band does. A warm start
restores it from register KICK_STEP, and its reset value is the 83 LSB of the bands that hold 1 GHz at tt.
The DCO bench weighs the two light bits at each corner and takes each case's K from the table code's
measured share of full scale, with the step learned at either boundary of the case's band. K then lies
between 2.03 and 3.22 ps at every N and band at the three corners, and between 2.07 and 3.08 ps at three
of the four crossings; at ff, 125 °C and 1.71 V it falls to 1.78 ps (crossing table below). The
acquisition and band-move gears use 4, 12 and 32 times K, and 32K of the largest entries clips at 255 codes. In lock a run of eight same-sign decisions enters
a 4K boost, which rises to 12K after eight boosted decisions and ends at the first decision of the other
sign or after three holds in a row. A boost that lasts 16 passed decisions steps up to a 32K pull-in with
`lock` held, because a strike on a DCO node steps the phase by up to one DCO period and leaves the
frequency alone. Lock drops when the pull-in has moved more than one DCO period at the current N, or at a
second pull-in within 128 REF cycles, which is how a frequency error that the 64-cycle count cannot see
shows itself. In the logic bench one-period steps at N = 10 and 20 keep lock and settle within 0.62 to
1.04 µs, and frequency errors of 40 to 400 ps per REF cycle drop lock within 1.27 µs. A warm start begins in the 12K boost, so the 300 ps start is pulled
in from the first decision and the phase settles within 30 ps by cycle 8 to 10. In lock the integral
steps 1/128 LSB, and its fraction rides on the slow kick half as a static offset of whole kick codes (the
fraction times register KICK_RATIO, 12.5 kick codes to a fine LSB at reset), held under every kick, with
only the remainder below one code dithered. Outside lock the fine LSB is dithered as before. The K gear of acquisition has the low gear's kick and step, and steps down to the low
gear unless a run of eight shows the phase still slewing. With a run of four there, as in the larger
gears, the loop's own limit cycle held one cold start at ss and N = 13 in that gear for 6 µs.

At ss and N = 19 the band search can end in band 3, which cannot reach the target (its slowest period is
1.0396 ns against the 1.0526 ns needed), because band 4 read 64 edges in the count (64.84 true). The
phase then runs past the feedback's high time within the fine search's first wait, and its first read
comes out late. The first fine step in the band that the count kept therefore always raises the code,
because that band was judged fast at mid code. Without it one noisy case did not lock within the 40 µs
run.

The DCO was sized with estimated layout parasitics in its schematic (every unit's met3 bottom plate, drain,
line and ring wiring, and the fine and kick gate wiring), which reached 1235.5 MHz at ss. Drawn whole and
extracted, it runs 10 to 20 % slower than that estimate, mostly from the fine and kick banks' gate wiring
on ring1, and reaches 1130.2 MHz at ss. signoff extracts at nominal capacitance at every corner. With
Magic's high-C wiring the top end is 1022.0 MHz at ss, 125 °C and 934.4 MHz at ss, −55 °C (1.71 V), under
the specification's 1000 MHz at that crossing, which stands in `signoff/pending` (`doc/failures.md`).

Each off coarse unit's bottom plate follows its ring node through a minimum PMOS, so the DCO period settles
within 0.03 ps 200 ns after a coarse change, and the loop deck runs with device bypass again. At ff bypass
leaves the DCO 0.22 ps a period fast with the same fine step, which the deck's own calibration absorbs
(998.97 against 999.20 ps at fine 140, and `dj_pp_ps` 9.65 against 7.68 ps, in two loop bench runs of
commit bb0b64c).

The strike is a 1.3 pC double-exponential current (10 ps rise, 90 ps fall) on the precharged node of
divider A's bit-0 flip-flop, 5 ns into REF cycle 20. It moves divider A one DCO period late. The compare
block flags the mismatch, the logic raises both dividers' `arm` after eight mismatching REF cycles, and
both dividers restart on the same DCO edge 7 REF cycles after the strike at every corner, with `lock`
high throughout. No passed decision after the strike has the wrong sign, and none before it.

Each divider captures REF for a restart in a sense amplifier with a NAND latch, which regenerates when REF
lands close to the capture clock's edge. The TSPC capture it replaces had no regeneration: with REF 15 ps
after the edge at tt it half cleared counter bit 3 and the count came out 8 DCO periods late. The divider
bench restarts the divider at 48 REF phases across one DCO period at the top code, with aims 1 ps apart
near the capture edge, and none half loads the count at tt, ss or ff. The REF side of the capture's
input NAND is clocked, so a REF that rises after the capture edge waits for the next one instead of
turning the pair over mid-evaluation. The weakest restart pulse that acts peaks at 1.35, 1.43 and 1.30 V
at tt, ss and ff and stays above half supply for 140, 226 and 99 ps of the load. Near the edge a partial
pulse of up to 1.29 V (ss) can still appear on the edge that does not act; the next edge then reloads
the count in full, and the count comes out right.

The two loops' switching points differ by 5.67 ps at worst over the ten mismatch samples at tt (1.64 ps
sigma). Shifting one device at a time by its own threshold sigma showed that the spread came from
minimum-area devices on slow edges: the divider clock buffer's NMOS, the window stack's clocked foot, the
output set PMOS, the split's complement NMOS and the detector latch. Each is now sized for matching, and
the split's NMOS and the latch are drawn at L = 0.3, which cuts the divider delay at tt from 264 to 229
ps. The detector's switching point now spans −3.82 to +3.18 ps over the three corners, so the bench's
5 ps case at ss decides right with 1.2 ps to spare.

The loop bench runs the model on its own scenario. The model carries each kick bit's own weight and the
shift that each kick line's edge gives the next output edge, because the line's devices inject their
charge into the ring. That shift follows the DCO phase at which the line switches, and for a 48-code
kick line it spans −4.27 to +1.87, −4.97 to +2.61 and −3.88 to +1.44 ps over the period at tt, ss and ff.
Without it the model pulled in 7 ps further in the first cycle and ran past the boost's exit, where the
transistors turned at once. The deck is calibrated twice, the second time at the preset's own whole
code, because the fine bank's thermometer carries step by up to a tenth of an LSB less than their
neighbours, and a preset taken across one left the DCO 0.13 LSB fast at tt. Before the model runs, its
bands are moved onto the deck's DCO at the calibration code (0.02, 0.01 and −0.32 ps a period), so both
sides lock at the same fraction of the fine LSB. Its switching points come from the block run of both
loops behind the REF buffer, and at tt they are 4.04 ps against 1.94 ps for divider B inside the deck
(8.18 and −1.52 ps for loop A at ss and ff).
The model also starts from the deck's own first phase error, which its own placement of REF missed by
−2.3, −5.9 and +1.5 ps with divider B's switching point from the deck, and by −4.0 ps at tt with the
block run's. A switching point moved
alike in both loops therefore moves only the model's lag. Before the fraction moved onto the kick bank,
the model's locked peak to peak at tt was 5.49 ps with the block run's switching point, with divider B's
from the deck and with the earlier detector run's (−1.91 ps, a PWL edge through 1 kΩ and an inverter), in
loop bench runs of 78b1d37. The model now settles at cycle 10, 12 and 9 against 10, 13 and 9, and at tt its pull-in follows the
transistors within 5 ps from the first cycle to cycle 10. The locked peak to peak of one 16-cycle window
rests on where single excursions of the limit cycle fall. The loop bench therefore also reruns the model
with every band moved by −0.1 to +0.1 ps, and the model's figure then spans 3.42 to 5.49, 3.54 to 5.31
and 4.08 to 5.44 ps at tt, ss and ff, against the transistors' 4.77, 4.23 and 5.39 ps.

The model bench runs its noise decks beside the block fits and its seven model runs side by side, and the
loop bench fits the model's blocks beside its own code search and locked run. The fault reruns, which run
the model bench at three corners two at a time, took 462 s.

The deterministic jitter comes from a noiseless run and is not random jitter. The random jitter is an
estimate: the DCO's phase noise comes from its impulse sensitivity (48 charge kicks in one transient) and
`.noise` at the kicked states of the cycle, the detectors' timing noise from their `.noise` at a decision,
and the model carries both through the locked loop with seeded noise. Each figure includes the loop's own
limit cycle, which is 1.37, 1.82 and 1.19 ps at tt, ss and ff without noise, so the device noise adds
0.09 to 0.42 ps. With the ring NMOS at L = 0.15 the DCO's flicker corner is 1.5 to 1.7 MHz and its white period jitter 0.15 to 0.20 ps. `doc/noise.md` gives the method and each source.

![DCO tuning curves at the three corners](doc/plots/dco_tuning.png)

![Locked run at typical, feedback edge against REF for each divider](doc/plots/lock_transient_tt.png)

![Phase noise at typical by source, model with the device-noise estimate](doc/plots/phase_noise_tt.png)

The three plots are drawn by `doc/plots/plot.py` and `doc/plots/phase_noise.py` from the CI run of
commit ef7a491 (the DCO bench's sweeps, the locked run's phase at tt and the model bench's jitter spectra
at tt). Divider A's seven upset
cycles after the strike and its restart lie a whole DCO period or more off and are left out of the second
plot.

### DCO layout

The DCO is drawn by `layout/dco.py` and measures 122.8 x 115.8 um, 14,221 um² (`dco.area_um2` of
`signoff run signoff/dco.toml`). It is DRC clean in Magic's full rules and the kit's KLayout deck and
matches `ip/dco.spice` in Netgen. The three ring stages run along the bottom of three arrays of ten coarse
unit rows, one array on each ring node, with the output buffer past the third stage and the fine and kick
banks in four rows below. Every bench of the loop simulates its extraction, with parallel fingers and
units merged (`layout/merge_parallel.py`). `layout/README.md` describes the floorplan.

![DCO layout](doc/plots/dco_layout.png)

### Routed logic

The loop logic (`bosun_logic`) goes through the stock OpenROAD flow for sky130hd with slow and fast
repair and a 5 % derate (`flow/run.sh`, bench `flow`). In the CI run of ef7a491 it routed to 5,743 cells
on a core of 112,650 um² with no violation, met setup by 0.266 ns and hold by 0.109 ns, and took 16.1
minutes wall and 26 CPU-minutes. Its power at typical, 3.29 mW at 50 MHz, comes from OpenSTA with the
activity of 2,000 locked REF cycles of the logic bench at N = 20, matched to the routed netlist's ports
and named flops. The slow corner is the kit's ss 100 °C 1.60 V Liberty and the fast one ff −40 °C 1.95 V,
since the kit has none at 125 °C, 1.71 V or −55 °C, 1.89 V. The register bus must arrive 2 ns after
REF's rising edge, which the host's integration must meet.

### Crossing corners

The DCO, divider, detector and divide-by-2 benches were run once at the crossings of the specification's
ranges, outside CI, with `signoff sim bench/crossings.toml`. The DCO and divider benches simulate the
extracted DCO: the DCO rows come from runs of 6a2345f and the divider rows from runs of 61ea4d8, whose DCO
is the same. The detector rows come from runs of 2a1a01e and the divide-by-2 row from runs of c00c098
(schematic), and neither block has changed since.

| Figure | ss −55 °C 1.71 V | ff 125 °C 1.71 V | ss 125 °C 1.71 V, low R and C | ff −55 °C 1.89 V, high R and C |
|---|---|---|---|---|
| DCO lowest frequency, MHz (extracted) | 206.39 | 390.79 * | 298.52 | 341.54 |
| DCO highest frequency, MHz (extracted) | 1035.79 | 1530.43 * | 1139.95 | 1769.67 |
| Least band overlap, band (extracted) | 0.432 | 0.634 * | 0.622 | 0.529 |
| Fine LSB, ps per REF cycle at 1 GHz (extracted) | 8.69 | 7.53 * | 8.51 | 6.93 |
| Kick code 128 against 127, ps a period slower (extracted) | 0.174 | −0.012 | 0.018 | 0.057 |
| K from the kick table over every N and band, ps per REF cycle (extracted) | 2.10 to 2.71 | 1.78 to 2.94 * | 2.11 to 3.08 | 2.07 to 2.90 |
| Cases with K outside 2 to 3.5 ps, at the step learned at either boundary (extracted) | 0 of 42 | 11 of 82 * | 0 of 76 | 0 of 60 |
| Period 200 ns after the coarse carry 31 to 32, ps from a fresh start (extracted) | 0.05 | 0.01 * | 0.01 | 0.01 |
| Divider miscounts, N = 10 to 20 at the DCO's top code, both dividers (extracted DCO) | 0 | 0 | 0 | 0 |
| Restart capture margin, ps (extracted DCO) | 461.9 | 450.0 | 429.1 | 485.0 |
| Restarts not clean, 48 REF phases (extracted DCO) | 0 | 0 | 0 | 0 |
| Detector wrong decisions (schematic) | 0 | 0 | 0 | 0 |
| Detector decision delay, ns (schematic) | 0.662 | 0.399 | 0.642 | 0.338 |
| Detector switching point, ps (schematic) | 0.77 | 1.12 | −3.82 | 3.18 |
| Divide-by-2 and output buffer duty at 500 MHz, % (schematic) | 49.51 | 50.41 | 50.41 | 49.98 |

At ff, 125 °C and 1.71 V kick code 128 comes out faster than 127, and the DCO bench stops at that check.
The figures marked * come from a run of b0f2e68, whose DCO differs only in a quarter of each kick half's
bit-7 PMOS, drawn 5 nm longer, which passed that check; that change was taken back (`doc/failures.md`).
In that run the kick table's K fell to 1.78 ps in 11 cases of load group 2, under the plan's 2 ps. At ss,
−55 °C and 1.71 V the DCO's top end is 1035.8 MHz with the nominal wiring that signoff extracts, but
934.4 MHz with Magic's high-C wiring (`layout/extract_high_c.py` in the same deck), under the
specification's 1000 MHz. Both cases stand in `signoff/pending`. Every other figure holds at all four.
The kick table's entry is picked by the switched load in fine LSB, the coarse code times the band step
that the logic measured plus the fine code, so the entry follows the MIM capacitor corner as the band
does. At ss, −55 °C and 1.71 V the fine range covers 1.76 band steps (overlap 0.432), less than the two
steps of the plan but above the specification's third of a band.

The divide-by-2 duty deck runs at the three sign-off corners too (`signoff sim bench/crossings.toml
div2_duty`), and gives 50.04, 50.41 and 49.98 % at tt, ss and ff.

## Using it

You need these tools on the path: `signoff` (the project's sign-off command; its last line is the
verdict, and only SIGNOFF PASS is signed off), ngspice 45 with XSPICE and `d_cosim`, Verilator 5,
Icarus Verilog, CMake, g++ and GNU make, with the SKY130 PDK under `$PDK_ROOT`.

Run the locked loop at the typical corner, which prints `lock_held`, `dj_pp_ps`, `analog_power_mw` and the
deck's CPU time:

    make loop

Take the loop logic through the kit's stock OpenROAD flow (`flow/README.md`), which prints its routed
slack, routing violations and locked-run power:

    make flow

Run the project's own tests (the C++ measurements and the model under CTest, the logic testbench in
Verilator and Icarus, the reset test and the co-simulation smoke test in ngspice):

    make test

Run every sign-off check at every corner, as CI does:

    make signoff

Other corners of the locked run: `make loop CORNER=ss_125C_1v71` or `CORNER=ff_m55C_1v89`. The datasheet
plots are redrawn by `make plots`, which reruns the DCO bench at three corners and the loop at typical.
`make crossings` runs the DCO, divider, detector and divide-by-2 benches at the four crossing corners of
`bench/crossings.toml`.

## How the locked run works

The loop bench (`bench/loop.sh`) first finds the DCO codes for 1 GHz at its corner with a short DCO run
(`bench/dco_codes.sh`). The deck then holds the logic in reset across one REF edge and writes the
warm-start registers (band, integral, kick step, control) on short REF cycles, so that the DCO starts at
a known instant. The kick step is the band step between the two codes nearest 1 GHz in the code search,
less the carry excess that the logic would take off, as a previous lock would have learned it. An open-loop run of the same deck, with REF stopped after those writes, measures the DCO's
period at the search's fine code from 72 to 110 ns, once the DCO's start-up in the deck has settled (at ss
its period still falls by 0.35 ps after 30 ns). The integral is preset with its fraction from that period
and the search's fine step, and a second run at the preset's own whole code repeats the step, so that no
thermometer carry of the fine bank lies between the code measured and the preset. The last run finds the
first feedback edge after 72 ns, once the DCO's start-up has settled, and the 50 MHz stream is placed so
that REF reaches the detectors 300 ps after it.
K comes from the logic's kick table, which is the same at every corner, at the restored kick step, and
the warm start begins in the boost. The locked run
lasts 50 REF cycles, with every analog block as transistors and the logic in `d_cosim`, and a 1.3 pC
strike on divider A in cycle 20. Every logic output reaches the analog blocks through a kit inverter
(`bitdrv`), each divider through its own. The deck runs with trapezoidal integration at a 10 ps maximum
step (100 steps a DCO cycle), the KLU solver and device bypass (`LOOP_BYPASS=0` turns it off).
Bypass was off while the coarse units' bottom plates floated, because at ff −55 °C it then left the DCO
1.7 ps a period fast and drifting (`doc/failures.md`).

`lock_held` is 1 when both feedback edges stay within 100 ps of REF at the detectors over the last 16
cycles and the logic's `lock` stays high throughout. `dj_pp_ps` is the peak-to-peak time-interval error of
the DCO's rising edges against an ideal 1 ns grid over the same 16 cycles. The strike figures come from
`bosun-meas strike`. Divider B's own switching point, against which its error is judged, is found by
`bosun-meas switch` from detector B's decisions over the settled run, because a block run's figure
differs from the one inside the deck by a few picoseconds. Only the strike figures use it. `analog_power_mw` is the IP's supply power over
the last 16 cycles, bit drivers and output buffer (into the estimated spine root load) included, logic
excluded.

The bench also runs the model on the same scenario. Beside the code search and the locked deck, the
model's block runs (`bench/model_lib.sh`, shared with the model bench) measure what that scenario needs at
the corner: the bands next to 1 GHz, each kick bit's weight, the kick lines' edge shift at 17 phases and
the start-up there, divider timing at N = 20 and both detectors' switching points. The model reads such a
partial table and fails if a run needs a band or modulus that it lacks. Its bands are then moved onto the
deck's DCO at the last calibration code. Its switching points stay those of the block run, and never come
from the locked run that the model is compared with. The bench prints them beside divider B's from
`bosun-meas switch`, with their difference. The model
warm starts at its own codes for 1 GHz with the deck's kick step, from the transistors' own first phase
error: a first model run at a 300 ps lag gives the model's first phase, and the lag is moved by its
difference from the deck's (1.5 to 5.9 ps). Divider A is moved 5 ns into cycle 20 by as
many DCO periods as the strike moved it in the transistor run. `bosun-meas settle` measures divider A's
phase against REF in both runs. A run has settled at the first cycle after which its phase error stays
within 30 ps of the mean over cycles 15 to 19 until the strike, and its locked peak-to-peak is taken over
the last 16 cycles. A cycle that lies a whole DCO period off that mean, or has no feedback edge, is a
divider upset and never counts as phase error. `settle_mismatch_pct` and `pp_mismatch_pct` are
100 × |model − transistors| / transistors, and both runs' figures are printed on standard error, with
the spread of the model's peak to peak over 21 reruns with every band moved by −0.1 to +0.1 ps.

## The model and the logic bench

The C++ loop model (`model/`, guide in `model/README.md`) wraps the same RTL through Verilator. The model
bench (`bench/model.sh`) measures the DCO's band table, each kick bit's weight, the kick lines' edge
shift against the DCO phase and the start-up, the divider's delay and duty and each detector's switching
point at its corner, and writes them to a parameter file in its run folder. The switching points come from
a run of both loops as they are built: a DCO-like clock through a copy of the DCO's output buffer drives
both dividers, whose outputs reach the detectors through their splits, with the compare block and the
logic's inputs on them, and REF comes through the REF buffer to both detectors and both dividers.
REF is moved by bisection until each detector flips, and the switching point is the feedback's 50 %
crossing after REF's 50 % crossing at the detectors, as the model counts it. `bench/noise_lib.sh` adds the DCO's period jitter and the detectors' timing noise from device
noise at the same corner (`doc/noise.md`). The bench then runs cold starts, a 1 ns phase step, jitter
transfer over 10 to 50 ps tones, the strike sweep and the locked spectrum at every N from 10 to 20, and
the random jitter at N = 20. The logic bench (`tb/logic_bench.cpp`) runs the loops closed around the model
with a typical parameter set (`tests/cases/model/typical.txt`, copied from a model bench run by
`tests/cases/model/make_typical.sh`): cold starts, the top band at exactly 1000 MHz, DCOs that miss the
target, N written in lock, drift with band moves, decisions at the rail, divider upsets and both duty
extremes. The logic's registers and sequences are described in `doc/cosim.md`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block, and `bosun_analog.spice`, the loop's analog top level |
| `layout/` | The DCO's gdstk script, the parallel-device merge of its extraction, the high-C extraction, the layout plot and its guide |
| `rtl/` | The loop logic in SystemVerilog and its co-simulation wrapper |
| `flow/` | The logic's stock OpenROAD flow script, its configuration, constraints and power report |
| `bench/` | The sign-off benches (bash and ngspice), and `behav/`, the behavioural blocks used to bring the loop up |
| `meas/` | C++ measurements (edges, period, duty, TIE, lock figure, phase, settling, strike figures, switching point) and their tests |
| `model/` | The C++ loop model around the Verilated logic, and its tests |
| `tb/` | Logic testbench, logic bench around the model, reset test and co-simulation smoke test |
| `tools/` | The generator of the kit's gm/ID and delay tables |
| `doc/` | Design review table, failure notes, co-simulation notes, the random-jitter estimate, kit tables, plots |
| `signoff/` | The sign-off configurations (`bosun.toml`, and `dco.toml` for the drawn DCO), the locked limits and the pending list |
| `tests/cases/` | Test inputs written by the project |
| `tests/faults/` | Planted test bugs, applied by `signoff` to a copy |
