Design review
=============

The plan was reviewed against the specification before design work began. Each fault below was shown by a
worked case, and the plan was changed to carry its fix. A second reading of the revised plan found five
more cases (rows 11 to 15), again by working the rules by hand with no simulation. The review of the
first loop on transistors read its netlists, RTL and waveforms and ran short decks and a phase-only
model around the RTL (rows 16 to 24), and a reading of those repairs found rows 26 to 30. The review of
the self-calibrating loop read the DCO netlist, the kick table, the gears, the model and a clean-clone
sign-off run, and ran the model at every N and short DCO decks across a coarse change (rows 31 to 35).
The review of the calibrated loop at every N read the DCO with its plate paths, the compare block, the
divider's restart capture, the kick table and the crossing records, and ran the DCO with estimated
bottom plates, the model with the kick step scaled to the crossings' K and the divider at the cold slow
crossing (rows 36 to 38). The review of the drawn DCO read the loop bench, the strike judge and the
layout notes, and ran the extracted DCO at the slow, cold corner with changed wiring and drive, two
DCO-node strikes in the locked loop deck, and the model with the switching point of each block bench;
a decision-level sketch of the revised gear rules followed (rows 39 to 44).
Row 25 was closed with the drawn DCO, and row 27 is folded into row 18. No limit of the specification was
eased by any fix.

The status column says what covers each row today. "Pending" means that the part or run that covers it is
not built yet, and the row's key stands in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 16 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Gear hunting. Leaving an 8K high gear leaves about 4K of residual phase, because codes apply at
       REF's falling edge, and that is exactly the run of four that re-enters high gear. The locked run
       from 300 ps then shows 130 to 290 ps of output TIE, and most cold starts never lock.
     - Blocks DJ, strike phase, cold start
     - Acquisition steps down 8K, 4K, 2K, K (integral 16, 4, 2, 1) after eight passed decisions with no
       run of four. In lock, a run of eight enters a 4K boost with the low-gear integral step, ended by
       the first opposite decision. Gears freeze while the dividers disagree. Row 15 later resized
       the kicks of every gear.
     - Logic test ``tb/pi_tb.sv`` (gear ladder, boost and its end, cycle by cycle); loop bench
       ``dj_pp_ps`` at every corner; model cold start
     - Logic test, loop bench and model at three corners run; DJ, cold start and every strike row
       met
   * - 2
     - High gear re-entered during the bandwidth measurement. A 50 ps tone at 5 MHz gives four
       same-sign decisions in each half period, so high gear tracks the tone.
     - Blocks loop bandwidth
     - Boost in lock only after a run of eight, which a 50 ps tone gives only below f_ref/16.
     - Model ``bandwidth_mhz`` at every corner; logic bench tone case
     - Model bandwidth under 5 MHz at every corner (row 15); the logic bench's tone case enters no
       boost
   * - 3
     - Bandwidth formula and kick size. The -3 dB point is about 2√2·K·f_ref/(π²·A), 0.29 MHz per ps of
       kick at 50 ps, and a fixed kick capacitance gives 1.4 times more picoseconds at ss.
     - Blocks loop bandwidth at ss
     - K from a table of kick units indexed by ``coarse[5:3]``, the same at every corner; fine LSB
       8 ps at tt and at most 12 ps at ss. Row 15 later set K to 2 to 4 ps.
     - DCO bench prints ``fine_lsb_ps`` and ``kick_unit_ps`` at each corner; model bandwidth
     - DCO figures done; model bandwidth under 5 MHz at every corner with one kick unit (row 15)
   * - 4
     - An 8-bit fine port cannot drive 15 thermometer lines and 4 binary lines. Read as 8 lines it gives
       79 LSB of range against a 77.5 LSB coarse step, an overlap of 0.02 against 0.333.
     - Blocks band overlap
     - Ports ``fine_therm[14:0]`` and ``fine_bin[3:0]`` decoded in the logic; kick halves
       ``kick_slow[5:0]`` and ``kick_fast[5:0]``.
     - DCO bench ``overlap_min``; co-simulation vector widths in ``tb/cosim_smoke.sh``
     - Done
   * - 5
     - Resynchronisation triggered by the detectors is not bounded by 10 cycles, because the healthy
       detector can agree with the struck one for a few cycles after the strike.
     - Blocks strike resynchronisation
     - The dividers trigger it through a compare block. Eight mismatching REF cycles raise ``arm``, and
       the restart follows at the next REF rising edge.
     - Loop bench ``resync_cycles``; model strike sweep; compare-block bench
     - Built: ``ip/compare.spice``, the logic's eight-cycle resynchronisation and the 1.3 pC strike in
       the locked run. ``resync_cycles`` is 7 at every corner (clean-clone CI run of 6b0ddbd); the
       divider bench shows no false and no missed compare flag at three corners
   * - 6
     - ``strike_wrong_sign`` judged from the 50 % crossings counts every decision inside the detectors'
       common offset as wrong, with no upset at all.
     - Blocks the strike row falsely
     - Judge divider B's error from its own switching point at that corner, with a 2 ps band.
     - Loop bench wrong-sign count over the pre-strike cycles, which must be 0
     - Built: ``bosun-meas switch`` finds divider B's own switching point from its decisions in the
       locked run. The wrong-sign count is 0 after the strike and 0 before it at every corner
       (clean-clone CI run of 6b0ddbd)
   * - 7
     - The restart captures the wrong DCO edge when REF reaches the capture flop inside its aperture,
       and both dividers then restart one DCO period early.
     - Blocks strike phase
     - REF at the capture flop at least 200 ps from both adjacent DCO edges at 1 GHz at every corner.
     - Divider bench ``capture_margin_ps`` (row ``restart_margin``) and ``restart_shift_cycles`` at
       every corner
     - Done: 338 to 424 ps of margin at the three corners and 339 to 424 ps at the four crossings, no
       output shift after a restart in lock
   * - 8
     - Band search counts with fine at mid code, so a DCO that meets its range rows with fine at 0 or
       255 can fail calibration.
     - Blocks cold start
     - At a coarse rail, recount with fine at the matching extreme before raising ``cal_fail``.
     - Logic bench top band at exactly 1000 MHz; model cold start at N = 10 and 20
     - Built: the band search recounts at the fine extreme at a coarse rail; the logic bench's top band
       at exactly 1000 MHz locks at coarse 0 and its DCO that misses the target raises ``cal_fail``
       (model)
   * - 9
     - A TSPC divide-by-2 output rises two stages after the clock and falls one stage after it, so its
       duty error alone is 2.2 to 3.7 % at 500 MHz.
     - Blocks spine duty
     - The output buffer's first stage is skewed to cancel it. Duty budget 0.8 % for divider and buffer.
     - Spine bench ``duty_error_pct`` with mismatch; divide-by-2 duty check at each corner
     - Divide-by-2 and output buffer give 49.51 to 50.41 % duty at 500 MHz (at most 0.49 % off) at the
       three sign-off corners and the four crossings, ``div2_duty`` bench of ``bench/crossings.toml``
       outside CI (commit c00c098); spine bench pending
   * - 10
     - The CI time table left out the pair bench, the divider bench and the fault reruns, about 330
       CPU-minutes against the 120-minute limit on two cores.
     - Blocks landing on a small machine
     - Pair measured as divider delay plus detector offset; the loop bench measures only what its
       scenario needs; the loop deck's cost is measured first.
     - CI prints each bench's CPU time; ``loop_cpu_min`` at every corner
     - Pair bench built (10 mismatch samples at tt). The loop bench takes 16.1, 14.7 and 17.4
       CPU-minutes at tt, ss and ff against the plan's 25 (row 35), and the whole CI run 35 minutes on
       8 cores with 98 CPU-minutes of benches as CI prints them (clean-clone CI run of c8fd947)
   * - 11
     - After a write of N = 18 in lock, the dividers slip 2 ns per REF cycle. The detectors' pattern
       repeats every nine cycles with runs of at most seven, the integral averages out, and lock stays
       set with the DCO 10 % off. A warm start with codes 10 % off behaves the same.
     - Wrong frequency with lock set
     - Keep the 64-cycle edge count running in lock, discarding windows with a divider mismatch. Clear
       lock and restart the band search unless it reads 64 ± 1, and restart it on every write to N.
     - Logic bench case with N written in lock; model case with warm-start codes 10 % off
     - Fixed: ``pi_tb`` N-write and count cases; both logic bench cases drop and regain lock (model)
   * - 12
     - Band search can end 400 ps per REF cycle fast at typical. With a 30 % high time the detectors
       read early for 6 ns of slip and late for 14 ns, so the 8K kick and a 4 ps integral step cannot
       pull the error in and the loop runs away.
     - Blocks cold start
     - After band search, binary-search the fine code (restart both dividers, wait 8 to 16 cycles, read
       the detectors' sign), and start acquisition once the error is below the 8K kick. The model must
       carry the divider's duty cycle.
     - Model cold start at every modulus and corner, with the divider's measured duty
     - Fine search built; the logic bench's cold starts at N = 10, 15 and 20 and its 30 % and 70 %
       duty cases pass (model); the model's slowest cold starts stand in ``signoff/pending``
   * - 13
     - A locked loop whose die cools by 5 % reaches the integral rail, moves one band and re-centres the
       integral, which leaves it 2 % fast. Drifting back causes another move, and the third move raises
       ``cal_fail`` on a working loop.
     - False calibration failure
     - In lock, change band before the rail is reached, shift the fine code by one coarse step's
       equivalent instead of re-centring, keep lock set, and reset the move count once lock has held.
     - Model run with a temperature or supply ramp during lock
     - Fixed: the logic bench's drift cases after a warm and a cold start move band with lock held and
       no ``cal_fail`` (model)
   * - 14
     - The mismatch flag must be read and cleared at every REF falling edge, but ``compare`` has no REF.
       A level ``clear`` held for a REF cycle hides every other mismatch, so eight in a row are never
       counted.
     - Resynchronisation never armed
     - ``clear`` is a toggle that the logic inverts at every REF falling edge. ``compare`` synchronises it
       to the DCO clock and clears the flag for one DCO cycle after each change.
     - Compare-block bench; loop strike run
     - Fixed: the divider bench toggles ``clear`` at every REF fall and sees no false and no missed
       flag at three corners; in the locked run the struck divider is restarted 7 REF cycles after the
       strike
   * - 15
     - The loop is slew-limited, so its measured bandwidth grows as the tone shrinks. At 20 ps the
       plan's own formula gives about 9 MHz, yet the 50 ps measurement reports 3.8 MHz and passes.
     - Bandwidth row passes falsely
     - Measure jitter transfer from 10 to 50 ps peak and hold the largest bandwidth to 5 MHz. Reduce
       the low-gear kick until it passes, keeping the larger acquisition and boost kicks. The kick
       table now gives one kick unit at the band of 1 GHz (K of 2.5 to 3.6 ps), the acquisition steps
       down 32K, 12K, 4K, K, and the boost is 12K, so a boost still pulls in 200K before lock is lost.
       With that K the integral step in lock is a quarter of the step before lock (1/128 LSB), because
       at 1/32 LSB an error over about 30 ps made the loop ring for hundreds of cycles.
     - Model ``bandwidth_mhz`` as the worst over amplitudes; model residual sweep from the 300 ps
       start; DCO bench ``k_table_ps`` held to 2 to 4 ps
     - Model (fitted to schematic block runs) at 4.1, 4.9 and 4.0 MHz at tt, ss and ff at N = 20, each
       set by the 10 ps tone. Over every N the table gave K up to 4.5 ps and 5.6 MHz, which row 31
       repairs
   * - 16
     - One bit driver drove ``arm`` and each ``n`` bit for both dividers. A 1.3 pC strike on the ``arm``
       driver's drain 4 ns after REF rises (ss, short deck) lifted ``arm`` to 2.8 V for 300 ps, both
       dividers restarted on the same edge four DCO cycles late, and no compare block could see it.
     - Defeats the double loop
     - Each divider has its own ``n`` and ``arm`` flops in the logic, its own bit drivers and nets in the
       IP, and restarts only when its ``arm`` is high at two successive samples of its gated DCO clock.
     - ``bench/strike_arm.sh`` at ss (1.3 pC on divider A's ``arm`` line and on ``n_a4``); divider
       bench glitch case at three corners
     - Passed at ss: ``arm_a`` peaked at 2.77 V for 329 ps and neither divider restarted or miscounted;
       ``n_a4`` dipped to −0.97 V for 160 ps with no upset. A 300 ps ``arm`` pulse restarts nothing at
       three corners. Both nets still join the single-event sweep (pending)
   * - 17
     - The complement inverter delayed ``inb`` by 101, 71 and 49 ps (ss, tt, ff), so the detector
       switched with the divider output 58, 42 and 31 ps ahead of REF at the 50 % crossings, while its
       bench reported 2 ps from the ``in``/``inb`` crossing.
     - Uses most of the lock window at ss
     - A delay-matched split (``fbsplit``: an inverter beside an always-on transmission gate) whose delay
       replaces the detector's input gates. The detector and pair benches measure REF 50 % against the
       divider output's 50 %.
     - Detector bench ``switch_ps`` at three corners; pair bench ``offset_ps`` with 10 samples at tt;
       loop bench phase table
     - Fixed: ``switch_ps`` −0.97, −3.82 and +3.18 ps (tt, ss, ff), and the locked runs hold both
       feedback edges within 100 ps of REF at every corner. The pair offset is 5.67 ps at worst over 10
       samples after the resize of row B3 (clean-clone CI run of 2a1a01e)
   * - 18
     - The kick unit was 6.9, 8.7 and 11.3 ps at ff, tt and ss, a spread of 1.64 against 13/8, so no
       whole number of units gave 8 to 13 ps at ff, and the loop bench chose K per corner.
     - Breaks the no-trim rows
     - Each kick unit is a 0.42/0.20 PMOS gate load less a minimum NMOS gate load on the same line, 3.6,
       2.9 and 2.5 ps at ss, tt and ff. K comes from a fixed table indexed by ``coarse[5:3]``, the same
       at every corner, and the loop bench no longer writes it. Row 15 then set the table to one unit
       at the band of 1 GHz.
     - DCO bench ``kick_unit_ps`` and ``k_table_ps`` at three corners
     - Fixed in the schematic
   * - 19
     - The 300 ps pull-in had one decision of margin: at ff the run of 16 cleared lock, and a sweep of
       the preset residual lost lock for 4 of 11 presets at tt and 10 of 11 at ff.
     - Breaks ``lock_corners``
     - Loss of lock from a boost that lasts 16 passed decisions, or from the 64-cycle frequency count.
     - Model sweep of the residual from −0.5 to +0.5 LSB at three corners; ``pi_tb`` boost cases
     - Fixed: 11 of 11 presets keep lock at every corner (model); the old rule's loss at tt is reproduced
   * - 20
     - The warm start was about one kick off at ss: the phase stayed 87 to 91 ps off over 8 slow
       decisions, because the DCO ran faster than the codes a DCO-only run had measured.
     - Breaks DJ and ``lock_corners`` at ss
     - Two causes were found. The DCO left its ring supply at a leakage level while disabled, so the
       third stage's coarse units started charged across their MIMs and bled off through their open
       switches for microseconds, speeding the DCO by about 5 ps a period at ss. The DCO now drains its
       ring supply while disabled. The loop bench then finds the locked codes in its own deck, with the
       loop open, and presets the integral with its fraction.
     - Open-loop runs of the loop deck at ss (300 ns and 1 µs); loop bench at three corners
     - Fixed: the open-loop period at ss drifts 0.09 ps over 250 ns instead of 0.8 ps; the locked run
       holds lock at every corner. The remaining ff error, about 0.8 LSB, came from device bypass in the
       loop deck, which integrated the coarse units' floating bottom plates wrongly and left the DCO
       1.7 ps a period fast and drifting. With bypass off the preset lands within one LSB of the
       DCO-only search, and a warm start now begins in the boost, so the edges reach REF by cycle 8 to
       12 at every corner
   * - 21
     - The rail rule almost never fired, so a loop needing fine code 256 limit-cycled with lock set or
       stayed in acquisition.
     - Breaks DJ and cold start
     - Band moves start half a band step from either end of the fine range; a pinned fine code at coarse
       0 or 63 counts toward loss of lock only with a frequency-count error.
     - ``pi_tb`` pinned-code cases with passed decisions at the rail; logic bench rail case
     - Fixed in the logic; the logic bench's rail case passes
   * - 22
     - Acquisition stalled between the two detectors' switching points, because holds neither counted
       nor broke a run.
     - Breaks ``cold_start_lock``
     - Holds count toward the step down in acquisition.
     - ``pi_tb`` gear ladder; model cold start with loop B's switching point 15 ps away
     - Fixed: the model's slowest cold starts are 16.0, 16.1 and 19.3 µs at tt, ss and ff
   * - 23
     - Tests that could not fail: ``int'()`` hid X in Icarus, a bench checked its own vector widths,
       the smoke test never drove several inputs high, and case 11 was written in as correct.
     - False confidence
     - Checks compare with ``===`` or a reduction XOR, the width self-test is gone, the smoke test drives
       ``mismatch``, ``fb_a`` and ``fb_b`` high and checks behaviour, and case 11 expects lock to fall.
     - ``pi_tb`` in Verilator and Icarus, smoke test, reset test
     - Fixed
   * - 24
     - ``dj_pp_ps`` moved from 33.5 to 68.7 ps with the time step, so one run says little about margin.
     - Hides DJ margin
     - The model gives the worst DJ over every 16-cycle window of a long locked run.
     - Model bench at three corners
     - Done: 15.2, 20.8 and 11.6 ps (tt, ss, ff; model, noise off). On transistors the last 16 cycles
       give 16.8, 14.4 and 12.5 ps (loop bench, clean-clone CI run of 6b0ddbd)
   * - 25
     - The drawn DCO will miss 1 GHz at ss. Its schematic top was 1450 MHz at ss, and an extracted ring
       runs at 0.45 to 0.8 of its bare schematic, so 653 to 1160 MHz.
     - Breaks ``dco_high_end`` after layout
     - Estimated layout parasitics in the schematic (row 36), at least 1.45 GHz at ss with them, a
       narrower coarse range. Then the drawing, with the estimates removed and the benches on its
       extraction.
     - ``dco_drawn_high_end`` in ``signoff run signoff/dco.toml`` (``bench/dco_high.sp`` on the extracted
       DCO at three corners); the DCO, divider, model and loop benches of ``signoff/bosun.toml`` on the
       same extraction
     - Done. The whole DCO is drawn by ``layout/dco.py`` (14,221 um²), DRC clean in Magic and the
       kit's KLayout deck, LVS matched. Extracted, it runs at 1423.8, 1130.2 and 1785.9 MHz at its top
       code at tt, ss and ff (``signoff run signoff/dco.toml`` in the clean-clone CI run of 6a2345f,
       extracted layout), 10 to 20 % under the schematic with the estimates (``doc/failures.md``).
       signoff extracts at nominal capacitance at every corner. With Magic's high-C wiring
       (``layout/extract_high_c.py``) the top is 1022.0 MHz at ss, 125 °C, but 934.4 MHz at the ss,
       −55 °C, 1.71 V crossing, which stands in ``signoff/pending`` as ``crossing_dco_top_high_c``
   * - 26
     - Fine search read the wrong sign when the phase built over its wait passed the divider's shorter
       half period.
     - Breaks ``cold_start_lock``
     - The wait grows as the error bound shrinks (W = 4, 4, 8, 16, 16, 16).
     - ``pi_tb`` restart spacing; logic bench residual of one band step at 30 % and 70 % duty
     - Fixed: the duty cases pass
   * - 28
     - A band move in lock needs the band step to about one LSB, and a shift 4 LSB wrong outlasts the
       boost.
     - Breaks DJ and lock after moves
     - A move is a short re-acquisition with lock held, and the settled integral difference is kept as
       that band's step.
     - Logic bench drift cases; model drift run
     - Fixed: a move runs its own ladder of four gears with lock held, and each group of bands has its
       own reset step; the logic bench's drift cases after a warm and a cold start pass (model)
   * - 29
     - Moves bounced when the fine range was under three band steps, and at coarse 0 or 63 a pinned fine
       code dropped lock after every relock.
     - False ``cal_fail``
     - Move at half a step from an end, no reverse move before mid range, no move beyond the coarse
       ends.
     - ``pi_tb`` move cases; logic bench top band at exactly 1000 MHz
     - Fixed: the top band at exactly 1000 MHz locks at coarse 0, and a fine range of 2.55 steps moves
       without bouncing (``pi_tb``)
   * - 30
     - Wrong sign against a REF-aligned grid counts every healthy speed-up decision, because the loop
       locks the switching point, not the DCO edge, to REF.
     - Breaks ``strike_wrong_sign`` falsely
     - The grid is zeroed at the DCO's mean over the five pre-strike cycles and counts only beyond the
       ±13 ps dither; the pre-strike count is printed.
     - ``bosun-meas strike`` tests; loop bench at three corners
     - Built and tested on synthetic runs. The loop bench counts 0 at every corner, with 0 before the
       strike (clean-clone CI run of 6b0ddbd). An earlier deck counted 9, 1 and 20 at ss, tt and
       ff while the loop was still settling from its 300 ps start
   * - 31
     - K grows away from N = 20. The kick per REF cycle is N times the kick per DCO period, and the
       table added units in slower bands, so K was 2.9 ps at N = 20 but 3.9 ps at N = 12 at tt and
       4.4 ps at N = 17 at ff, and the model's bandwidth over every N with the measured device noise
       reached 5.18 MHz at tt and 5.62 MHz at ff. Every model scenario warm-started at N = 20, and the
       model could not warm-start at N = 10.
     - Breaks ``loop_bandwidth`` at N = 10 to 17
     - The kick table gives one unit in band groups 0 to 3 and two in groups 4 to 7. The model's
       bandwidth, step and strike runs cover every N from 10 to 20, the bandwidth over three fixed
       seeds, and the warm start waits for divider A's own edges, so it works at 500 MHz. No whole
       number of the old units held the plan's 2 to 3.5 ps in every band at every corner, so the kick
       unit is now a quarter of the old one, each half has 8 bits, and the table holds quarter units. The
       DCO bench weighs the two light bits and takes each case's K from the table code's measured share of
       full scale, and fails if any case lies outside 2 to 3.5 ps.
     - DCO bench K over every N and band (``kick_k_min_ps``, ``kick_k_max_ps``, ``kick_k_outside``);
       model bench ``bandwidth_mhz`` over every N; CTest ``model.run.transfer_n12``
     - Met on the DCO schematic and in the model at three corners. Kick halves of 8 bits in quarter units
       and the table 3, 4, 5, 6, 6, 8, 9, 9 give K of 2.04 to 3.13, 2.16 to 3.44 and 2.32 to 3.34 ps at tt,
       ss and ff over every N and band, with no case outside 2 to 3.5 ps (clean-clone CI run of 2a1a01e), and
       the bandwidth is 3.91, 3.96 and 4.40 MHz (clean-clone CI run of 54c033f). The light bits weigh 0.82 to 1.03 and 2.02 to 2.12
       quarter units. At the four crossing corners, outside CI, K spans 1.79 to 4.02 ps and the DCO bench
       stops on this check (``crossings`` in ``signoff/pending``)
   * - 32
     - Cold start without the pair offset. The row's figure came from a noiseless run with both
       switching points equal. At tt, N = 12, with 8.78 ps between them, the 12K boost parked the phase
       between the switching points, every decision was a hold, holds never ended a boost, and lock came
       at 25.7 us. A cold start at ss, N = 10, never locked, because a 4-cycle fine-search wait read a
       slow DCO as fast and no rule ended the acquisition.
     - Breaks ``cold_start_lock``
     - Three holds in a row end a boost and clear a run in every gear, and holds count toward lock.
       ``cold_lock_us`` is the worst over every N, 16 power-up counts of the two dividers, loop B's
       switching point offset by 0, ±10 ps (the specification's pair limit, which bounds every passing
       pair-bench figure) and ±15 ps, and no noise and three fixed seeds. The fine search waits twice
       as long at N up to 12, and 512 loop cycles without lock rerun it once before ``cal_fail``.
     - ``pi_tb`` hold and stall cases; logic bench pair-offset cases; CTest ``model.run.cold_ff_offset_15``,
       ``model.run.cold_tt_n12_offset`` and ``model.run.cold_ss_n10_seeds``; model bench
     - Met in the model at 16.14, 15.92 and 19.14 us at tt, ss and ff (clean-clone CI run of 54c033f),
       after the repairs of rows B2 and B6
   * - 33
     - Floating coarse bottom plates. An off unit's plate had no DC path, so after a coarse change the
       period drifted for microseconds (+4.9 ps at ss and +1.5 ps at ff 200 ns after the 31 to 32
       carry in a DCO-only deck), and device bypass integrated that charge wrongly in the loop deck.
     - Breaks DJ and held lock after band moves; cost 23 % of the loop deck
     - Each bank node has a minimum PMOS to its ring node, gated by the same coarse line, so an off
       unit's plate follows the ring with no charge on its MIM. Device bypass is back in the loop deck.
     - DCO bench ``carry_settle_ps`` (31 to 32 and back, 200 ns after the change, against a fresh
       start, at most 0.1 ps) at every corner; loop bench at ff with and without bypass
     - Met on the schematic: 0.00, 0.04 and 0.00 ps at tt, ss and ff (clean-clone CI run of 2a1a01e). At ff
       bypass leaves the DCO 0.22 ps a period fast (998.97 against 999.20 ps at fine 140) with the
       same fine step, and ``dj_pp_ps`` was 9.65 with it and 7.68 ps without (loop bench runs of
       bb0b64c)
   * - 34
     - Small K against the DCO's own noise. Above about √N × σ = K the loop slews and boosts
       repeat, and no device-noise figure existed; the bandwidth also moved with the assumed noise.
     - Put ``jitter_random`` at risk; made ``loop_bandwidth`` rest on a guess
     - The DCO's period jitter comes from 48 charge kicks in one transient and ``.noise`` at the
       kicked states, and the detectors' timing noise from ``.noise`` at a decision, at every corner.
       Every model row that uses noise takes those figures. A boost starts at 4K and rises to 12K after
       eight boosted decisions; the warm start's boost stays at 12K, because a 4K warm start kept lock
       for only 3 of 11 preset residuals at ff.
     - Model bench ``rj_ps`` with its sources (``doc/noise.md``); model locked runs with the measured
       noise at three corners; ``pi_tb`` boost ladder cases
     - Estimate met at tt: 2.81, 3.26 and 2.74 ps rms at tt, ss and ff, which includes the loop's own limit cycle
       (clean-clone CI run of 54c033f). The DCO's white period jitter is 0.178, 0.250 and 0.151 ps a period
       and the detectors' timing noise 0.064, 0.107 and 0.056 ps a decision, so √20 × σ is 0.7 to 1.1 ps,
       under K
   * - 35
     - The loop deck could not reach its CPU budget by tuning alone: 48 to 60 CPU-minutes a corner,
       CI 74 minutes on 8 cores.
     - CI over its aim; a 2-core machine would not land
     - The loop bench's model block runs measure only the bands next to 1 GHz, N = 20 and the detector;
       one open-loop calibration run, read from 72 to 110 ns once the DCO's start-up in the deck has
       settled, replaces two; device bypass after row 33; the compare block holds no device clocked at
       the DCO rate (a difference that outlasts a four-inverter delay sets a static flag).
     - ``loop_cpu_min`` at every corner in CI; divider bench compare cases at three corners;
       ``bench/strike_arm.sh`` at ss
     - Met: 20.1, 17.7 and 21.6 CPU-minutes at tt, ss and ff, and 38.2 minutes for the whole run on 8
       cores (clean-clone CI run of 0ead0e7), over the 30 minutes aimed at; the resized DCO, the
       divider's longer restart deck and the later start of REF's stream all add time. The run of
       54c033f took 16.8, 15.2 and 18.4 CPU-minutes and 32.7 minutes; its loop bench calibrates twice
       and the model's block runs weigh each kick bit and toggle the kick lines. The run of 2a1a01e
       took 11.1, 10.2 and 12.6 CPU-minutes and 24.5 minutes. The same circuits' benches took up to twice that CPU in
       other runs on this machine (20.5, 19.9 and 22.0 CPU-minutes in the run of 8a447d9). Profiled
       pieces of the locked deck show the 8-bit kick halves costing about 3 % and the sense-amplifier
       capture about 7 % (``doc/loop_cpu.md``). The model bench now runs its noise decks beside
       its block fits and its model runs side by side, and the loop bench fits the model's blocks beside
       its own runs
   * - 36
     - The schematic carries none of the coarse bank's bottom-plate capacitance, and the kit's MIM
       model has none. One 2.15 um unit's met3 plate is 0.47 fF (0.56 fF high-C), 29.6 fF a ring node
       for 63 units. DCO at ss 125 °C 1.71 V, code 0, fine 0: 1304.6 MHz as built, 1090.9 with the
       plates, 1000.8 with the plates and 15 fF more routing a node.
     - Breaks ``dco_drawn_high_end`` and the loop at ss once the DCO is extracted
     - The schematic carries every unit's bottom plate at each corner's C variant, the bank and gate
       wiring and the ring routing, and reaches at least 1.2 GHz at ss with them. The estimate is
       checked against an extracted ring with one column of units, and the DCO is resized if they
       differ by more than 10 %.
     - DCO bench with the estimates at three corners; ``bench/dco_ring_column.sh`` (the ring with one
       column of coarse bit 3, drawn by ``layout/dco.py`` and extracted by ``signoff extract``)
     - Repaired in the schematic. The bank nodes carry every plate at the corner's C variant and the
       drain, line and ring coupling that the drawn row showed (0.4 and 0.25 fF a unit), the ring an
       87 um spine, and ring1 the fine and kick gate wiring. The DCO has a 100 um header, a 9.6 um ring
       NMOS at L = 0.15 and 2.6 um units in rows of eight on one plate, and reaches 1235.5 MHz at ss
       and 475.2 MHz at ff (DCO bench runs on 48afdd1, schematic). Its ring and one row of units,
       drawn by ``layout/dco.py`` at those sizes, extract within 1.0 % of the schematic with the same
       estimate at tt and within 2.7 % of a high-C extraction at ss (``bench/dco_ring_column.sh`` on
       48afdd1, extracted layout). The earlier drawing, with each switch under its own plate, had
       extracted 10.5 % and 15.7 % slower than its estimate (``doc/failures.md``). The estimates left the
       schematic when the whole DCO was drawn, and the benches now simulate its extraction (row 25)
   * - 37
     - The kick table cannot hold K at the crossings: the band group that indexes it moves with the MIM
       corner, while a MOS-gate kick moves with the ring's drive. K spans 1.79 to 4.02 ps over the four
       crossings. Model on the ss parameters at N = 14: 5.35 to 5.49 MHz at K = 4.02 ps; 102 of 121
       warm starts keep lock at K = 1.79 ps.
     - Breaks ``loop_bandwidth`` and warm-start lock at crossings inside the specification's ranges
     - K follows the MIM corner as the band index does, through a kick element that tracks the MIM or
       a table entry scaled by the band step in fine LSB. A quarter kick code step is about 15 aF on ring1
       (0.034 ps of a 1 ns period at tt), under a hundredth of the smallest MIM, so the scaling goes
       into the logic, which does not hold up the drawing.
     - DCO bench K over N at the four crossings; model ``transfer`` and ``residual`` on parameter files
       fitted at two crossings
     - Repaired in the logic. The entry is picked by the switched load in fine LSB, the coarse code
       times the kick step plus the fine code, in groups of 512 LSB. The kick step is the band step
       that the fine search and the band moves measure, less the extra LSB of a carry boundary
       (``rtl/bosun_kick.sv``), and a warm start restores it (register KICK_STEP). K lies in 2.02 to
       3.44 ps at every N and band with the step learned at either boundary, at the three corners and
       the four crossings (DCO bench runs on 421b157, schematic). On parameter files fitted at ss
       125 °C with low R and C and at ss −55 °C 1.71 V (``tests/cases/model/``), ``transfer
       --modulus 14 --seeds 10`` gives 4.454 and 3.605 MHz, the model bench's worst over N 4.558 and
       4.223 MHz, and ``residual`` keeps lock in 121 of 121 warm starts and 11 of 11 at N = 20 at both
       (model, fits of the model bench runs on 421b157)
   * - 38
     - At ss −55 °C 1.71 V both dividers count every modulus one DCO period long at the top code
       (1286.4 MHz, 62 errors), and the resized DCO raises the top at every corner.
     - Breaks ``divider_counts`` at a crossing inside the specification's range
     - The divider counts right up to the DCO's top at every corner and crossing, with the pair offset
       under 10 ps.
     - Divider bench at three corners and the four crossings; pair bench at tt
     - Repaired: the clock buffer's PMOS and the termb precharge are 1.26 um. On the resized DCO
       ``count_errors`` and ``restart_phase_errors`` are 0 at the three corners (clean-clone CI run of
       0ead0e7) and at the four crossings (divider bench runs on 8f31016), up to DCO tops of 1144 to
       2189 MHz, and the capture margin is 420.4 ps or more (schematic). The restart deck now takes the DCO period over four whole counts
       after the DCO has settled, because at ss the period read from the first 65 ns was 0.2 ps long
       and walked its aims out of the window. The pair offset is 5.01 ps at worst over ten samples
       (pair bench in the CI run of 0ead0e7)

   * - 39
     - The drawn DCO misses 1 GHz at the slow, cold corner with slow wiring. ss −55 °C 1.71 V: 936.3 MHz
       with Magic's high-C extraction, 1037.1 MHz with the nominal one. ring1 carries 161 fF of wiring
       (213 fF high-C) against 58 and 63 fF on the other nodes. A stage driving ring1 1.5 times wider
       reaches 1069.5 MHz but moves f_low at ff −55 °C 1.89 V from 453.5 to 503.5 MHz.
     - Breaks ``dco_high_end`` at a corner inside the specification's ranges, which no sign-off row
       sees, because signoff extracts at nominal C
     - Fine and kick banks beside the stage that drives ring1, with short gate lines; at least 1030 MHz
       at ss −55 °C 1.71 V high-C and at most 485 MHz at ff −55 °C 1.89 V low-C
     - DCO bench on the high-C and low-C extractions, as rows of ``bench/crossings.toml``
     - Pending: ``crossing_dco_top_high_c`` in ``signoff/pending``
   * - 40
     - The locked peak to peak of one 16-cycle window is a chance figure. The same netlists on two
       machines gave ``pp_mismatch_pct`` of 15.8, 53.8 and 8.7 % and of 20.9, 1.5 and 32.0 % at tt, ss
       and ff. The fine LSB's dither at the REF rate (7 to 9 ps per REF cycle against K of 2 to 3.5 ps)
       set most of the window. The model's switching point was read from divider B's decisions in the
       run that it is compared with.
     - ``model_pp_agreement`` passes or fails by machine
     - In lock the integral's fraction rides on the slow kick half as a static offset (register
       KICK_RATIO), and only its remainder below one kick code is dithered. The model's switching
       point comes from a block run of the divider's own output stage, split and detector, with REF
       through the REF buffer.
     - Loop bench at three corners, with the model window's spread over band moves of ±0.1 ps
     - Repaired: ``pp_mismatch_pct`` 14.6, 9.1 and 6.6 % and ``dj_pp_ps`` 7.54, 6.85 and 7.88 ps at tt,
       ss and ff; the model's window spans 3.42 to 5.49, 3.54 to 5.31 and 4.08 to 5.44 ps over band
       moves of ±0.1 ps, against 4.77, 4.23 and 5.39 ps on transistors (clean-clone CI run of ef7a491,
       schematic blocks and extracted DCO). The window is still one 16-cycle window of the limit
       cycle, and its figure moves from one machine to another
   * - 41
     - A DCO strike drops lock. In the locked loop deck at tt, 2.8 pC on ring1 steps divider A by
       +600 ps and 3.7 pC on an off plate by +294 ps; both runs end a boost of 16 decisions with the
       phase still out, and ``lock`` falls.
     - The single-event sweep would show lock lost on a pure phase step
     - A boost of 16 passed decisions in lock steps up to a 32K pull-in with ``lock`` held, followed by
       a 12K and 4K ladder. Lock drops when the pull-in has moved more than one DCO period at the
       current N (a limit in K units for each N, for K down to 2.03 ps) or at a second pull-in within
       128 REF cycles (row 43).
     - Logic bench: one-period phase steps at N = 10 and 20, at the table's K and at K scaled to
       2.03 ps; ``pi_tb`` pull-in and ladder cases; the single-event sweep's DCO strikes
     - Repaired in the logic: one-period steps at N = 10 and 20 keep ``lock`` and settle within
       0.62 to 1.04 µs in the logic bench, also at K scaled to 2.03 ps (clean-clone CI run of ef7a491,
       model). The DCO-node strikes on transistors wait for the single-event sweep (``see_sweep``)
   * - 42
     - The strike judge zeroes its grid with DCO edges after the strike: it averages over
       [ref[s−5], ref[s]), and the strike comes 5 ns after ref[s]. On a ring1 strike the zero moved
       84.6 ps and the step read 517 ps against about 600 ps.
     - Harmless on the 1.3 pC divider strike; makes the sweep's DCO rows wrong
     - Only edges before the strike time
     - ``bosun-meas strike`` test with a synthetic step 5 ns after a REF edge
     - Pending with the single-event sweep (``see_sweep`` in ``signoff/pending``)
   * - 43
     - The first form of row 41 hides a frequency loss. At N = 10 an error above about 200 ps per REF
       cycle flips the detector's sign before a pull-in has moved one period, while the 64-cycle count
       reads 64 ± 1 for any error under 312 ps per REF cycle. A sketch at −300 ps per REF cycle gave 85
       pull-ins in 60 µs with ``lock`` high until 252 µs.
     - ``lock`` high while the loop slips cycles
     - Lock drops at a second 32K pull-in within 128 REF cycles
     - Logic bench: a warm start one band off at N = 10, frequency errors of 40 to 400 ps per REF
       cycle at N = 10 and 20, and a warm start three bands fast at N = 20
     - Repaired: lock falls within 0.57 and 0.77 µs one band off at N = 10, within 1.27 µs for every
       error of 40 to 400 ps per REF cycle at N = 10 and 20, and within 1.43 µs three bands fast at
       N = 20, once a warm start's first count window is judged (logic bench, model)
   * - 44
     - A fast kick would drop the fraction's offset: with the slow half at 0 under a fast kick, a fast
       kick becomes K plus the offset. At tt, fraction 1/2, an offset of 6 codes makes a fast kick of
       6.2 ps, and a sketch put the bandwidth at 5.0 to 5.5 MHz with an offset of 4 codes.
     - Breaks ``loop_bandwidth`` and brings back row 40
     - The slow half holds the offset in every state: the offset alone at hold and under a fast kick,
       the offset plus the kick under a slow kick, saturating at 255
     - ``pi_tb`` kick halves at hold, slow, fast and saturation, in and out of lock; model bench
       bandwidth at every N
     - Repaired: ``pi_tb`` checks the slow half in every state; the model's widest bandwidth over
       every N is 4.39, 3.84 and 4.14 MHz at tt, ss and ff (clean-clone CI run of ef7a491, model)

Found while building
--------------------

These faults were found by the project's own benches rather than by a review, and are tracked the same
way.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 16 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - B1
     - The divider's restart capture was a TSPC with no regeneration. With REF 15 ps after the capture
       clock's edge at tt (the count test's restart in the N = 19 span, on the DCO with the quarter kick
       unit), its evaluation stopped part way, the restart pulse peaked at 1.38 V after the counter edge,
       bit 3 was left at 0.73 V, and the count came out 8 DCO periods late.
     - Breaks ``divider_counts``; any restart at an uncontrolled phase (band search, modulus change)
     - A sense amplifier samples REF and ``armed`` on the capture edge, its cross-coupled pair settles
       to one side, and a NAND latch holds the decision through the low half of the clock. The REF side
       of its input NAND is clocked, so a REF that rises after the edge waits for the next one.
     - Divider bench ``count_errors`` and ``restart_phase_errors`` (48 REF phases across one DCO
       period at the top code) at three corners
     - Repaired: ``count_errors`` 0 and ``restart_phase_errors`` 0 of 48 phases at tt, ss and ff
       (divider bench runs of b723088). The weakest acting restart pulse is 1.42, 1.50 and 1.47 V; a
       partial pulse of up to 1.35 V can appear on an edge that does not act, and the next edge then
       reloads in full
   * - B2
     - On the DCO with the quarter kick unit, the cold start at ss and N = 19 ends its band search in
       band 3, which cannot reach the target, because band 4 read 64 edges (64.84 true). The first fine
       read in band 3 comes after the phase has run past the feedback's high time, so the search goes
       down, and the slipping loop walks the fine code to its rail until the rerun after 512 cycles.
     - Breaks ``cold_start_lock`` at ss (40 µs)
     - The first fine step in the band the count kept always raises the code, because that band was
       judged fast at mid code.
     - Model bench ``cold_lock_us`` at every corner; a ``pi_tb`` case with a detector that reads late
       while the DCO is more than 1.5 % fast
     - Repaired: 16.18, 15.64 and 19.42 µs at tt, ss and ff (model bench runs of 677b1d2, model)
   * - B3
     - The divider's added capture devices changed the seeded mismatch draws of divider B and the
       detectors in the pair bench, and the new draws give 18.19 ps in one of ten samples (divider B
       13.4 ps slower than A). The pair's offset spread is wider than ten samples under 10 ps allow.
     - Breaks ``pair_offset``
     - The devices that set the spread were found by shifting each by its own threshold sigma: the
       divider clock buffer's NMOS, the window stack, the output set PMOS, the split's complement NMOS
       and the detector latch. Each is resized for matching, and the split's NMOS and the latch are drawn
       at L = 0.3.
     - Pair bench, ten mismatch samples at tt; 30 samples outside CI
     - Repaired: 5.67 ps worst of ten samples (1.64 ps sigma) on the merged dividers (pair bench run of
       677b1d2, schematic); 3.07 ps rms over 30 samples before the restart capture's change
   * - B4
     - After the pair-offset resize the transistors' pull-in at tt crosses zero at +1.3 ps in cycle 10,
       just short of the loop's switching point, so the boost runs one cycle more and overshoots to
       +39 ps and the run settles at cycle 12. The model pulls in faster (35 against 33 ps a cycle in
       the 12K boost, 12.4 against 5.3 ps in the first cycle), crosses at +18.5 ps and settles at cycle 9.
       The model takes the kick as linear in the code, but the fast half's code 48 acts like 43.9 codes.
     - Breaks ``model_settle_agreement`` at tt (25 %)
     - The model carries each kick bit's weight and the kick lines' charge glitch against the DCO
       phase, both from its block runs, and the loop bench calibrates a second time at the preset's own
       whole code, clear of the fine bank's thermometer carries. The locked peak to peak then follows
       the fraction of the fine LSB at which each side locks, so the model's bands are moved onto the
       deck's DCO at the calibration code and its switching points onto divider B's in the deck
       (``doc/failures.md``)
     - Loop bench ``settle_mismatch_pct`` at three corners
     - Repaired: settling 0, 10 and 12.5 % and locked peak to peak 12.3, 10.5 and 13.7 % at tt, ss
       and ff, with the model's bands and switching points moved onto the deck's own (loop bench runs
       of e62a44a, model and schematic)
   * - B5
     - The pair-offset resize gave the divider clock buffer's rising DCO edge a 1.68 um NMOS and left
       its PMOS at 0.84 um. At ss, −55 °C and 1.71 V (a crossing, outside CI) both dividers count every
       modulus from 10 to 20 one DCO period long at the DCO's top code, 1287 MHz.
     - Breaks ``divider_counts`` at a corner inside the specification's range
     - The slow falling-edge path shortened ckn's low half, and the termb precharge could not recover
       within it. The clock buffer's PMOS and the termb precharge are both 1.26 um (row 38).
     - Divider bench at the four crossings (``make crossings``)
     - Repaired: 0 errors at the four crossings and the three sign-off corners (divider bench runs of
       80b1b97)
   * - B6
     - With the kick lines' charge glitch in the model, a noiseless cold start at ss and N = 13 sat in
       the K gear of acquisition from 13 to 20 µs in 2 of 16 power-up counts (20.56 µs against 14.4 µs).
       That gear has the low gear's kick and step, and its limit cycle gives runs of four, each of which
       restarted the gear's eight-cycle count.
     - Breaks ``cold_start_lock`` at ss
     - The K gear steps down unless a run reaches eight, the low gear's boost run; the larger gears keep
       the run of four
     - Model bench ``cold_lock_us`` at three corners; ``pi_tb`` gear ladder (a run of eight holds the
       K gear, a run of five does not)
     - Repaired: the same start locks at 14.4 µs (model, ss parameters of the model bench run of
       53fdb37)
