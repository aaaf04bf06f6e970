# Design failures

Each entry gives the symptom, its cause and the fix, in the order met.

## Measurements

- A test meant to catch an extra TIE edge put the edge exactly half a period from its neighbours, so no
  error was raised. The 0.5 T bound itself is legal. The test now inserts a glitch edge at 0.3 T.
- The symmetric TIE cases (sine, step, ramp) could not tell a true peak-to-peak from twice the largest
  deviation. An uneven case with one edge 32 ps late among 16 now does.

## Loop bring-up

- The first behavioural loop ran its DCO at 1.7 ns with the band register never written. The logic's
  two-stage reset synchroniser swallowed the first two REF falling edges, which carried the first writes.
  The bench now runs six short REF cycles, two for the synchroniser and four for the writes.
- The logic's outputs arrived 1 ns after each REF falling edge, the `d_cosim` default. The model's delay is
  now set to 400 ps, a sky130hd flop's clock-to-output.

## Logic and co-simulation

- Output bits 31 and above of a wide `d_cosim` port came out wrong (0x80_0000_0001 gave bit 39 low and
  bit 31 high). The shim shifts a 32-bit `int`. The outputs are split into two vectors of at most 32 bits,
  and the build checks the generated port order.
- `vlnggen` given `.sv` files wrote a hidden `.so` and `_obj_dir` and exited 0 when Verilator failed,
  because it names its output after the first `.v` file. The build renames the library and checks that it
  exists.
- The logic's outputs read 0 before the first REF falling edge. Verilator is two-state and sees no edge on
  an `rst_n` that is low from time 0, so the testbenches hold reset across a REF falling edge.
- Verilator rejected a port named `ref`, a SystemVerilog keyword. The RTL calls it `ref_clk`.

## Divider

- A full-rate ripple counter on falling-edge TSPC stages (PMOS evaluation, 150 to 200 ps a stage at tt)
  skipped counts at 2 GHz. The count is now kept in complement form so that every carry stage toggles on
  a rising edge, and it ends on an odd value that only bit 0 has to reach.
- A terminal detect through a four- to five-high PMOS stack into a clocked latch left the latch outputs at
  mid-level, and the reload was missed at ff and 2.8 GHz. The decode is split, with the latest bit next to
  the output, into a NAND-type latch.
- Bit 0 reloaded before the upper bits were forced gave a second output pulse after the reload. The
  terminal detect is blocked during the reload.
- In the bench's ngspice control code, `let const.x` does nothing unless x already exists in the const
  plot. The bench declares its const vectors first.
- At ff the divider bench counted two output periods of two DCO cycles right after it switched the
  modulus to 20 while both dividers were counting. A modulus change in mid-count can leave the count
  past the new terminal, which is no fault of the divider. The bench now restarts both dividers through
  REF and `arm` 1 ns after each switch and counts whole periods after the restart.
- The two 170-device dividers took about three quarters of the loop deck's device-load time. ngspice
  evaluates a device on every Newton iteration unless bypass finds its terminals unmoved, and the
  dividers' clocked and dynamic nodes never are. The divider was redrawn with 132 devices: only bit 0
  and the window flop run at the DCO rate, bits 1 to 4 ripple, and the capture clock is gated by
  `arm`. In a stand-alone deck at 1 GHz it costs 0.64 of the old divider per simulated nanosecond.
- A first version of that divider missed 30 % duty at ff, 125 °C and 1.71 V, because its count-8
  decode glitched on the 3 to 4 carry. The output now falls from decodes that the carry cannot glitch.
- A ratioed terminal decode was about 17 % cheaper to simulate but miscounted N = 16 and 17, and drew
  about 0.2 mW of static current. It was not kept.
- The divider bench loaded each output with stand-in gates sized for the first detector and complement
  inverter, which had since grown to a 5 um input gate and a 2 um inverter. With the real `fbinv` and
  `detector` on each output the restart capture margin reads 20 to 31 ps less (338 ps at ss), so the
  bench now instantiates them.

## Detector

- The bare StrongARM latch decided as if it sampled 30, 42 and 19 ps after clk's 50 % crossing at tt, ss
  and ff, because its precharge releases late and the tail node starts near 1.4 V. Always-on input gates
  delay the data by about as much. A two-inverter data buffer overshot and made dead zones instead.
- Late decisions took up to 0.95 ns, because once inb fell the low output stuck near 0.69 V with the
  input-side device off. A weak always-on NMOS now ties the two internal drains.
- The switching point showed 2.8 ps of hysteresis at ss, because the NAND latch's input load depended on
  the last decision. The latch-output NMOS now sits at the bottom of each stack.
- Sharing one complement inverter between both detectors in the bench moved the switching point by 9 ps at
  ss. Each detector in the bench has its own chain, as in the loop.
- ngspice stopped with "timestep too small" at a REF edge when whole maximum steps added up exactly to the
  20 ns between breakpoints. The bench's maximum step is 47.3 ps, off that grid.

## DCO

- With both ring devices at L = 0.3 um, f_high at ss was 979 MHz. The ring PMOS is now at L = 0.15 um and
  the NMOS stays at 0.3 um for its flicker noise.
- Coarse steps alternated in size by 15 to 25 % and the fine range fell to 1.72 coarse steps at ss. Each bit
  was one wide switch and one MIM, and the switch's junction perimeter does not scale with width. The
  binary bits are now built from identical unit cells.
- The kick carry went the wrong way: 32 kick units were weaker than 31 (-0.15 ps a period with a 400 ohm
  driver). Each control line carries its units' channel charge, so the line's ripple grows with the units
  times the driver's resistance, and a MIM decoupling capacitor on the lines did not help. The bit
  driver's PMOS is now 28 um (150 ohm at ss), and the DCO bench checks the 31 to 32 carry.
- Carry checks at 50 steps a cycle gave wrong signs, because the period noise of the integration (0.1 to
  0.2 ps) is close to the 0.44 ps LSB. Carry checks run at 400 steps a cycle.
- Kit devices with `nf` failed with "u0 negative". The kit picks its model bin by total W while BSIM4
  divides W by nf inside the bin. Fingers are written with `m`.
- With `en` low the ring froze at mid-rail and the output buffer drew 26 uA. A small NMOS now pulls ring2
  low while disabled, which also cut the worst start-up at ss from 4.1 ns to 1.3 ns.

- The first closed loop with the transistor DCO ran at 987 MHz on codes that the DCO bench had measured as
  1000 MHz, and slipped 250 ps per REF cycle. The bench drove the control lines through 2 kohm, while the
  loop's bit drivers have about 150 ohm. The fine and kick loads couple the ring into their control lines,
  so the line's source resistance sets part of the load. The bench now drives every line through the bit
  driver's resistance.

## DCO estimates against extraction

- The ring with one column of coarse bit 3 (eight 2.15 um units on each ring node, a switch under each
  unit's own plate, the ring tracks and buses drawn the full width of three 8 x 8 arrays) was drawn by
  `layout/dco.py` and extracted by `signoff extract`. It matches its schematic, and Magic and the
  kit's KLayout deck find no DRC error. With the column off it runs 10.5 % slower than its schematic
  with one plate figure a unit (0.4715 fF typical, 0.5568 fF high-C) and 15 fF a ring node at tt
  (2821 against 3153 MHz), 9.6 % slower at ss, and 15.7 % slower at ss against an extraction in
  Magic's high-C style (`bench/dco_ring_column.sh`, schematic and extracted layout). With the column
  on, the gap is 5 % and 9 %. The plate figure itself is right (a lone unit extracts to 0.4715 fF),
  but each bank node also carries about 1.2 fF a unit of strap, switch, coarse and vss wiring under the
  plates, Magic counts about 0.5 fF a unit from the met4 top-plate strap to the met3 plate through the
  MIM, and the ring's return wire adds about 7 fF. An estimate with those terms matches the extraction
  within 1.3 %. Note that `signoff extract` uses nominal capacitance at every corner.
- The DCO was resized for the estimate. With every unit's plate, 0.1 fF a unit of bank strap, 6 fF
  more ring routing and 18 fF each of fine and kick gate wiring on ring1, all scaled by the corner's C
  variant (the kit's `sw_fox_cap`), f_high at ss fell from 1306.6 to 1026.2 MHz, and one square plate
  per bit cut the fine range to 1.70 coarse steps. The ring NMOS went to L = 0.15, the units to
  2.5 um with 0.6 um switches beside one met3 plate per row of up to eight units, and the header to
  60 um. That DCO reached 1291 MHz at ss (DCO bench, schematic).
- The ring with one row of eight 2.5 um units on each node, drawn in that style (switches beside the
  plate, one via stack each to its edge, met4 stubs to the first vias of each top plate), extracted
  within 3 % of that estimate at tt and ss, but only because errors cancelled. Each bank node carried
  about 0.4 fF a unit beyond its plate against the estimate's 0.1 fF (1.6 fF of the row's 6.8 fF to
  the coarse line inside the switches, 0.4 fF to the enable line, the rest via stacks and drain
  wiring), and 0.25 fF a unit from the stubs and the plate's fringe to the ring track. The ring
  wiring of this partial cell was below the 21 fF estimate, which must also cover a spine through
  ten rows. With those two terms and an 87 um spine in `ip/dco.spice`, f_high at ss fell to
  1153.9 MHz. A 100 um header (1206 MHz) and then 2.6 um units with the ring NMOS at 9.6 um and the
  PMOS at 19.2 um gave 1235.5 MHz at ss, 475.2 MHz f_low at ff and a least band overlap of 0.55 at ss
  (DCO bench runs on 48afdd1, schematic). The drawn ring and row at those sizes extract within 1.0 %
  of the schematic with the same terms at tt, and within 2.7 % of a high-C extraction at ss
  (`bench/dco_ring_column.sh` on 48afdd1, extracted layout). The estimate there gives the cell one
  row's 3.7 fF of spine. In that run the bare schematic with the row on at ss, which has no wiring
  at all, swung only about 0.1 V around mid-rail at 3.6 GHz and died out, so its measure failed and
  the script stopped before its table. The schematic with the estimate and both extractions swing
  rail to rail.

| Corner | Row | Schematic with estimate, MHz | Extracted, nominal C | Extracted, high C |
|---|---|---|---|---|
| tt_25C_1v80 | off | 4612.0 | 4654.7 (+0.9 %) | |
| tt_25C_1v80 | on | 2399.6 | 2424.3 (+1.0 %) | |
| ss_125C_1v71 | off | 3541.5 | 3652.6 (+3.1 %) | 3445.7 (-2.7 %) |
| ss_125C_1v71 | on | 2142.4 | 2204.2 (+2.9 %) | 2088.7 (-2.5 %) |

## Drawn DCO

- The whole DCO, drawn by `layout/dco.py` and extracted by signoff, ran 14.9 %, 9.8 % and 19.5 % slower
  at its top code than the schematic with the wire estimates: 1405.6, 1116.6 and 1762.5 MHz at tt, ss and
  ff against 1652.2, 1237.3 and 2188.4 MHz (`bench/dco_high.sp` in `signoff run signoff/dco.toml` on
  7558344, extracted layout, and on the schematic before the estimates were removed). ring1 carried
  177 fF of wiring and coupling against the 61 fF estimated for it, and ring2 and ring3 58 and 63 fF
  against 41 fF. Most of ring1's excess is the fine and kick banks' wiring: the poly gate bars over the
  wells and the substrate, four met2 gate lines of about 90 um over the bank rows, and their coupling to
  the held fine and kick lines. The gate lines and their lead were moved to minimum-width met3, which
  took 17 fF off ring1 and raised f_high at ss to 1130.2 MHz (run of 4c52191). The gap stays under 20 %
  at every corner, so the DCO was not resized.
- signoff extracts at nominal capacitance at every corner. In Magic's high-C style
  (`layout/extract_high_c.py`) ring1 carries 250 fF, and the DCO ran at 997.2 MHz at ss with the met2
  gate lines, under the 1000 MHz limit. With the met3 lines it runs at 1022.0 MHz against 1128.1 MHz
  with the nominal extraction in the same run of the ss deck (tree of 4c52191, extracted layout).
- The extracted DCO has 987 devices, one for each finger and unit, against about 200 lines with `m` in
  the schematic. The DCO bench's band sweep took over 20 minutes a corner with it and `bench/dco_high.sp`
  took 64 s of CPU at ss. The Makefile now merges devices that share every net, w and l into one with
  `m` (`layout/merge_parallel.py`), which keeps each group's junction area and perimeter and gives 141
  devices. The merged netlist gives the same f_high (1114.61 MHz at ss in both) in 11.9 s.

- The crossings on the extracted DCO (`signoff sim bench/crossings.toml`, extracted layout of b0f2e68)
  found the top end thinnest at ss, −55 °C and 1.71 V: 1035.6 MHz with signoff's nominal-C wiring, and
  934.4 MHz after swapping in the high-C extraction (`layout/extract_high_c.py`) in the same deck. At that
  supply the ring is slower cold than hot. It stands in `signoff/pending` until the DCO is resized for it.
- At the same crossings the DCO bench stopped twice. At ff, 125 °C and 1.71 V kick code 128 came out
  0.012 ps a period faster than 127, because the bit-7 PMOS make up too little of the charge that the
  line drivers lose there. Drawing the longest quarter of those PMOS 15 nm over the base length instead of
  10 nm made the carry add 0.019 ps there and 0.05 to 0.22 ps elsewhere (DCO bench runs of b0f2e68,
  extracted layout), but the clean-clone CI run of 61ea4d8 then put the model's locked peak-to-peak
  agreement at 23.8 % at tt, over the 20 % limit, against 15.8 % in a loop bench run of the same
  extraction before the change. The change was taken back, and the carry stands in `signoff/pending`.
  With it, that crossing also put the kick table's K at 1.78 to 2.06 ps in 11 of 82 cases of load group
  2, under the plan's 2 ps, which stands in `signoff/pending` too. The divider bench read the DCO's top
  period over 13 rises in 12 ns and its restart deck over 153 in 140 ns, which a DCO near 1 GHz does not
  reach; both runs are longer now.

- On the extracted DCO the model's locked peak-to-peak agreement read 23.8 % at tt in the CI run of
  61ea4d8 (with the 15 nm bit-7 quarter) and 53.8 % at ss in the run of 6a2345f (without it), where the
  model's one 16-cycle window gave 4.35 ps against 9.42 ps on transistors. The same bench moved every
  model band by −0.1 to +0.1 ps and got 4.32 to 10.17 ps (median 8.37) at ss, so the window turns on
  where a fine-code carry falls, as in the notes on the model against the locked run below. Settling
  agrees within 7.7 %. The row stands in `signoff/pending` with its figure.

- With `extracted` set, `signoff extract signoff/dco.toml dco` refuses to run until the merged netlist
  exists, so a clean `make all` could not make it. The Makefile extracts through `layout/dco.toml`, which
  has the layout alone. In the CI run of 61ea4d8 the kick fault's patch no longer applied, because the
  bit-7 change had edited its context lines in `ip/dco.spice`. It applies again since that change was
  taken back; a change near a fault's context must be followed by a dry run of its patch.
- At the ss corner the extracted ring1, which carries the fine and kick banks, swings only 0.06 to
  1.47 V at the top code against a ring supply of about 1.65 V, while `out` swings rail to rail
  (`bench/dco_high.sp` of the CI run of 746010f, extracted layout). The node's extra 115 fF of bank
  wiring is the load that a resize for the top end's margin must take off first.

## Output path

- The first divide-by-2 and output buffer gave 51.0 to 52.5 % duty at 500 MHz, because the balanced
  first stage did not take back the divide-by-2's extra stage on the falling edge. A first stage of 3.5 um
  PMOS against 0.7 um NMOS gave 49.7 to 50.0 % at the three corners.
- At ss, −55 °C and 1.71 V that first stage over-corrected and the root's duty was 49.06 %, outside the
  0.8 % budget of the divide-by-2 and buffer, and every other corner sat at or below 50 %. The
  divide-by-2's own output is 51.8 to 54.0 % high at 500 MHz there. A 3.1 um PMOS (4.4 times the NMOS)
  gives 49.51 to 50.41 % at the three sign-off corners and the four crossings (`div2_duty` bench of
  `bench/crossings.toml`, commit c00c098).

## Loop deck

- The locked run's `dj_pp_ps` moved from 33.5 ps (10 ps steps) to 68.7 ps (20 ps) and 50.9 ps (5 ps) at
  typical, with the dividers still behavioural. The simulated DCO period shifts by about 0.1 % with the
  step, and the bang-bang loop's decision sequence, and so its last 16 cycles, follow that shift. The
  sign-off run uses the finest step that its CPU budget allows, and the step is printed with the figure.
- The first all-transistor loop deck took 34 to 39 CPU-minutes a corner against a budget of 15, about 3.6
  Newton iterations at each of 100 timepoints a DCO cycle, with the device evaluations 90 % of it. Bypass
  (about 20 % less, moving the simulated DCO period by 0.2 ps a cycle and `dj_pp_ps` at tt from 26.7 to
  29.0 ps with the 170-device divider) and the leaner divider (19 % less in two 120 ns loop decks run side
  by side) bring the bench to 17 to 20 CPU-minutes in CI. A looser `reltol` (2e-3, about 8 % less) and 80
  timepoints a cycle (about 12 % less) were measured in 120 ns decks and not taken. Each moves the
  simulated period by 0.25 to 0.45 ps a cycle, about one fine LSB's worth, and both together would leave
  the bench at about 15 to 16 CPU-minutes.
- At ff −55 °C the loop deck's DCO ran 1.7 ps a period faster than with bypass off and kept speeding up
  by 0.4 ps over the first 100 ns after it was enabled. The open coarse units' bottom plates float and
  charge slowly, and bypass skipped them while they did, so their charge was integrated wrongly. A
  120 ns piece of the deck with bypass off held its period within 0.012 ps from 20 ns on, as the
  DCO-only deck does. The two calibration runs, which read the period from 30 to 58 ns, had preset the
  integral about 0.8 LSB slow of what the run needed, and the DCO-only code search and the deck
  differed by five fine codes. The loop deck now runs without bypass, at about 30 % more CPU time.

## Sign-off run

- The planted detector fault (latch inputs swapped) made the detector bench stop with an ngspice measure
  error rather than count wrong decisions, so sign-off saw a crash and no catch. A reversed output never
  crosses where the bench waited for it. The bench now times a case only when that case and the one
  before were right, counts an output that crosses back after deciding, and counts an undecided case as
  wrong. The patched detector now gives 27 wrong decisions at each corner.
- At ff the first locked run's 300 ps pull-in with a 6.9 ps kick took 17 same-sign decisions, and the
  run-of-16 loss-of-lock rule cleared `lock` although the edges ended within 52 ps of REF. The run with
  the 132-device divider and bypass follows another trajectory and holds lock at ff, which shows how
  little margin the rule has rather than a repair.
- At ss the loop keeps the feedback edges 47 to 166 ps ahead of REF at their 50 % crossings over the
  last 16 cycles, so `lock_held` is 0 and the output wanders 137 ps.
- A bench script that was edited while `signoff` ran it stopped with a bash syntax error after its
  ngspice run, because bash reads a script as it goes. Benches are edited only between runs.
- At ss with low resistors and capacitors the divider bench stopped on a waveform row whose time equalled
  the row before. ngspice had cut its step far below a femtosecond at a breakpoint, and ten printed
  digits could not tell the times apart. The benches now print waveforms with 15 digits, and the edge
  reader still refuses a repeated time.
- The first locked run's wander at ss came from the DCO, not the loop. Left open for 1 µs, the deck's DCO at ss sped
  up by 1.4 ps a period over the run and was still drifting at the end. While disabled, the DCO had left
  its ring supply at a leakage level of 0.36 V, so the third stage's coarse units were charged across
  their MIMs at enable. Those bottom plates then bled off through the open switches over microseconds,
  and their shrinking swing below ground sped the ring up. The DCO now drains its ring supply while
  disabled, and the same open run holds its period within 0.09 ps over 250 ns. Found in open-loop runs
  of the loop deck at ss (300 ns and 1 µs, with and without the bottom plates preset).
- The warm start's codes came from a DCO-only run, which differs from the loop deck in its loads,
  drivers and time step. The loop bench now measures the period in an open-loop run of its own deck and
  presets the integral with its fraction, which moved the preset by 0.45 LSB at ss.

## Kick and detector inputs

- Resizing alone could not bring the kick unit under 5 ps a REF cycle at ss: the minimum PMOS gate load
  gave 7.28 ps and the smallest thick-oxide one 5.78 ps. Each kick unit is now a PMOS gate load less a
  minimum NMOS gate load on the same line, 3.6 ps at ss.
- With that unit, kick code 32 was only 0.010 ps a period slower than 31 at ss, because bit 5's line
  charge through its 150 ohm driver removed most of a unit. Half of bit 5's PMOS loads are drawn 5 nm
  longer, and the carry is now 0.160 ps a period at every corner.
- A fast true and complement split crossed 18 to 26 ps after the divider's 50 % point while the latch
  decides about 38 ps after its clock's, so the feedback lagged REF by 12 to 18 ps at the flip (tt). The
  split is sized so that its own delay equals the latch's, and the detector's input gates are gone.
- The switching-point search stalled at a 0.6 ps bracket at ss and −55 °C, because kickback through the
  split moves the divider output's crossing with the decision. The search now bisects on the set phase
  and reports the middle of the measured ends.
- With the latch-swap fault, the switching-point search aborted the detector bench instead of letting it
  report wrong decisions, because it assumed one sense of flip. It now accepts either.

## Dividers and compare

- The compare block missed a one-cycle divider mismatch at ss: a divider output falls 900 ps after its
  launching edge at 1 GHz, and the first sample came 114 ps after the edge behind a slow XNOR. Two more
  clock stages move the sample to about 235 ps, and a wider XNOR leaves about 120 ps of setup at ss.
- A held `arm` that fell while REF was high cut a restart short, because arm's own fall makes a capture
  clock edge while the filter is still set. `arm` falls only at REF's falling edge, as the logic drives
  it, and the divider bench holds it until then. A glitch longer than a DCO period that ends while REF is
  high during a restart could still restart a divider; the single-event sweep covers it.

## Logic

- Yosys merged the duplicated modulus flops of the two dividers. `read_slang` puts `keep` on the
  variable, not on the flop cell, so `opt_merge` still merged them. Divider B's copies are stored
  inverted.
- Icarus reported an unknown output although every bit printed as known: `$isunknown` on a
  concatenation of nets. The checks now use a reduction XOR compared with `1'bx`, and the reset test
  counts bits one output at a time.
- The band search ended one band too fast, where the target needed fine code 270, because a 64-edge
  count reads within one edge. The fine search now runs again in the next slower band and keeps the band
  whose code is nearer mid range.
- `int'()` in the filter's thermometer function would have shown an unknown level as a known fine code
  in Icarus. It is now a comparison.
- The second fine search in the next slower band was kept although the target lay below that band's fine
  0, so a top band at exactly 1000 MHz ended in band 1 and never locked. The second search now runs only
  when the first code ends above 128, and the first band is kept when the second code ends at 10 or
  below.
- A DCO whose range stopped at 980 MHz never raised `cal_fail`: 62.7 counts lies inside the recount's
  window of one edge, and nothing ended a hopeless acquisition. `cal_fail` now rises after 256 loop
  cycles without lock with the fine code at the rail's extreme.
- Lock fell about 90 REF cycles after a band move in both drift cases and in the slow ss cold starts. The
  move's 64 cycles at 2K integrated at most 4 LSB, while the step could be 20 to 30 LSB off. A move now
  runs its own ladder of four gears with lock held, and each group of eight bands has its own reset step.
- A pi_tb case at coarse 63 found `lock` still set after 160 cycles, because the edge counter was still
  busy with a window from the case before. The test now disables the loop and waits before its warm
  start. A count in flight at a warm start delays the first judged window by up to 64 cycles.
- A one-period phase step at N = 10 with K scaled to 2.03 ps dropped lock 0.8 µs into the pull-in,
  with the phase still 690 ps out. The table of pull-in limits had no entry for N = 10, which fell to the
  default of N = 20 (606 K against 1148 K). N = 10 now has its own entry.
- A warm start three bands fast at N = 20 (2.6 ns a REF cycle) keeps `lock` for 2.85 µs, over the
  logic bench's 2.5 µs. The error slips the divider's level past REF every few cycles, so the decisions
  never form a run of eight and neither pull-in rule acts, and the 64-cycle count first judges a window
  that ends about 140 cycles after the start. The gears before the pull-in rules gave the same 2.85 µs.
  The first window after a warm start was never judged, although a warm start does not restart the
  dividers. It is judged now, and lock falls after 1.43 µs.

## Loop gain

- The model's bandwidth was 11.2 to 12.9 MHz at the three corners, each set by the 10 ps tone, because
  the slew-limited loop follows any tone whose slope per REF cycle stays under a K of about 11 ps. The
  kick table now gives one unit at the band of 1 GHz. Keeping the old multiples with that K lost lock
  from the 300 ps start (a 4K or 8K boost), left ss cold starts unlocked after 40 us (8K at the top of
  the acquisition ladder), or let the 10 ps tone enter a 16K boost. The ladder is 32K, 12K, 4K, K, with a
  12K boost at twice the low-gear integral step.
- With that K the transistor run settles slowly. At ff the warm start leaves the DCO about 2.5 ps per REF
  cycle fast, one kick unit, and the loop gains only once a run of eight enters the boost, so the strike
  at cycle 20 lands before the edges reach REF (strike phase 131 ps). At ss the boost's integral steps
  leave the DCO slow and the feedback 25 to 30 ps late at the strike. The wrong-sign count against the
  pre-strike grid then counts healthy decisions of a loop that is still settling.
- The detector bench's switching point differs from the one inside the loop deck by about 4 ps at tt,
  more than the 2 ps margin of the strike's wrong-sign test, so healthy decisions counted as wrong. The
  loop bench now finds divider B's switching point from detector B's own decisions over the settled run.
- The kick table's 2 to 4 ps check fails at the ss −55 °C crossing, where one unit is 4.34 ps.
- A warm start began in low gear, so the 300 ps start cost eight decisions at K before a run of eight
  entered the boost, and the edges reached REF at cycle 15 to 23. A warm start now begins in the boost.
- With K of 2.5 to 3.6 ps and an integral step of 1/32 LSB in lock, a phase error of more than about
  30 ps made the loop ring for hundreds of cycles. While K pulls the error back, the integral gains
  more than K, and a boost follows every few tens of cycles. A 50 ps tone at 5 MHz after a warm start in
  the boost did this in the logic bench for 250 cycles. The integral step in lock is now a quarter of
  the step before lock, and the boost integrates at it too.

## Coarse plates, kick table and gears at every N

- After a coarse change the DCO period drifted for microseconds. A DCO-only deck across the 31 to 32
  carry read +4.9 to +5.0 ps at ss and +1.5 to +1.6 ps at ff 200 ns after the change, and coarse 35 to 3
  was still +4.1 ps a period off at 1 us at ss. An off unit's bottom plate had no DC path, so it clamped
  through the switch's junction and then drifted. Each bank node now has a minimum PMOS to its ring node,
  gated by the same coarse line, so an off unit's plate follows the ring with no charge on its MIM. The
  same decks read 0.00 to 0.03 ps, and the DCO bench checks the carry at every corner.
- The fast kick half looked 12 to 18 % larger than the slow half at tt. About half of that came from the
  bench's time step, which followed each run's own period. With one step for the three runs of a case
  the real gap was 3 to 8 %, and the fast half's PMOS is now 5 nm shorter. The halves agree within about
  1 % on average at the three corners.
- K from the kick table was misplaced by up to 12 %, because the kick per DCO period moves by about a
  quarter across a band's fine range and the bench measured it at fine 128. Each (N, band) case is now
  measured at its own fine code for 50 × N MHz.
- A DCO bench window that ran past the end of its run printed the previous window's value, because a
  failed ngspice measure keeps its old value. Each window now has its own vector, and the bench checks
  that the fresh window closes before the change.
- The model could not warm-start at N = 10. It waited a fixed 3 × N × 1.2 ns, as for a DCO near 1 GHz,
  but the dividers power up at modulus 20, so at 500 MHz divider A's first edge came after the wait had
  ended. The warm start now runs until divider A has risen twice.
- The model's bandwidth over every N was 5.18 MHz at tt and 5.62 MHz at ff (N = 12 and 10) with the
  measured device noise, although it was under 5 MHz at N = 20. The kick per REF cycle is N times the
  kick per DCO period, and the table gave two units in groups 3 to 5 and three in groups 6 and 7, so K
  reached 3.9 to 4.5 ps there. The table now gives one unit in groups 0 to 3 and two in groups 4 to 7,
  and K lies within about 1.6 to 4.0 ps over every N and band at the three corners. No whole number of
  today's kick units holds 2 to 3.5 ps everywhere (a unit of a quarter would, with wider kick halves).
- A cold start at tt, N = 12, with loop B's switching point 8.78 ps away locked only at 25.7 us. The 12K
  boost's overshoot parked the phase between the two switching points, every decision was then a hold,
  and holds never ended a boost. Three holds in a row now end a boost. At ff with 15 ps the same parked
  phase gave a lone passed decision every three to five cycles, which the run-of-four rule counted as a
  run and so stalled the 12K and 4K acquisition gears. The three holds now also clear the run.
- A testbench band-search case flipped from band 10 to band 11 when cases were added before it, because
  the count's phase against the testbench's divider model carried over from the earlier cases. Each cold
  start in the testbench now waits out the running count and realigns the divider model.
- A cold start at ss, N = 10, with the dividers powering up at counts 7 and 2 and noise seed 2, neither
  locked nor raised `cal_fail` in 40 us. After a restart the first feedback edge can land almost one
  DCO period (2 ns at 500 MHz) early, and a 4-cycle wait read a DCO 57 fine codes too slow as too fast.
  The loop then slipped cycles, the integral ran to its end, and no rule fired because the frequency
  count is judged only in lock. The fine search waits twice as long at N up to 12, and 512 cycles in the
  loop without lock rerun the fine search once before `cal_fail` rises.

- With one calibration run and bypass back, the locked run at ss slewed: from cycle 11 every decision was
  slow, the phase still drifted 4.3 ps a cycle, boosts repeated, and `strike_wrong_sign` was 4 with
  `dj_pp_ps` 72.4 ps. The DCO in the deck kept speeding up by 0.35 ps a period for about 60 ns after the
  30 to 58 ns window the period was read from, with bypass and without it, which left the preset 0.7 LSB
  a REF cycle off. A DCO-only deck at the same codes holds its period within 0.01 ps from 58 ns on, so the
  slow part comes from the deck's other blocks and is not traced yet. The calibration run now lasts 110 ns
  and the period is read from 72 ns; the locked run at ss then settles by cycle 8 with no wrong sign.
- The compare block sampled an XNOR of the divider outputs on every DCO edge, so its flops switched at
  the DCO rate for the whole run. A difference now sets a static flag once it outlasts a four-inverter
  delay (178 to 342 ps across the corners, against 1.5 ps of skew between the outputs), and each toggle of
  `clear` resets it, with no device clocked by the DCO.
- The locked peak-to-peak agreement at ff read 90.1 % in the CI run of 305f444. Both sides held the same
  four-cycle dither of about 3 ps after the dividers' joint restart, but the model's phase made one
  excursion to +4.4 ps five cycles after it, which doubled its 16-cycle figure against the transistors'
  3.47 ps. The excursion is a delta-sigma carry of the fine code: the fine code stepped 145 to 146
  for one REF cycle at cycle 40 (the integral's fraction was about 0.03), and the two cycles of the
  other sign that followed broke the dither. Warm-starting the model at the transistor run's own preset
  (coarse 17, integral 37102/256) moved the carry, not away: 7.22 ps. With every band of the model moved
  by 0.01 ps steps from -0.1 to +0.1 ps, its 16-cycle figure ranged from 4.01 to 13.82 ps (median
  9.01 ps) at ff, 5.12 to 12.77 ps at tt and 6.13 to 16.43 ps at ss (`bosun-model loop` on the parameter
  files of the CI run of 08cba61). The transistors gave 3.47, 11.47 and 12.72 ps. Where a carry falls in
  the last 16 cycles depends on the integral's fraction to about 1/100 of a fine LSB, far finer than the
  model's DCO fit, so one 16-cycle window on each side agrees or not by chance. The loop bench now prints
  that spread beside the figure.

## Device noise

- The impulse-sensitivity kicks on one node bunched over 7.5 rad, with two at the same phase. Their
  spacing assumed a 1 ns period, but the DCO ran at 0.9987 ns at 200 steps a cycle against 0.9997 ns at
  the code search's 50 steps. The kicks are now spaced from the measured period, and each is weighted by
  half the phase to its neighbours.
- The DCO was off in the `.noise` operating point, because a pulse source on `en` sits at its first
  value there. The noise deck uses a DC enable.
- The detector's `.noise` at its plain DC point meant nothing: with REF high the StrongARM settles with
  its drains near ground and its input pair in triode. The deck holds both drains at 85 % of VDD and the
  latch outputs at VDD, the middle of the integration phase.
- The detector bench's 1 kohm feedback source resistor would have added about 4 nV/√Hz, as much as the
  input pair. Resistors that stand for sources outside the IP carry `noisy=0` in the noise decks.

## Quarter kick unit

- Whole kick units could not hold K between 2 and 3.5 ps per REF cycle at every N: K per unit at a
  case ranged over 1.49 to 3.96 ps across the three corners, and cases between 1.75 and 2 ps per unit
  fail with one unit and with two. The kick unit is now a quarter of the old one, each half has 8 bits,
  and the table holds quarter units.
- Light bits built as a PMOS on the line less a PMOS on an inverted copy of the line weighed 0.96 to
  1.35 quarter units for bit 0 and 1.75 to 2.49 for bit 1 across the corners, and a PMOS 0.15 less an
  NMOS 0.15 ran the other way (1.83 at ss to 2.38 at ff). Neither tracks the PMOS-less-NMOS unit of the
  heavier bits. An NMOS on the line less a longer NMOS on the inverted copy tracks it: bit 0 is 0.815 to
  1.03 and bit 1 2.02 to 2.12 quarter units at the three corners (DCO bench of a2493f3).
- Code 128 was faster than 127 at ss by about 0.6 quarter unit, because the ripple of the 128-code line
  through its driver takes about 4.5 quarter units off bit 7. Eight of bit 7's 32 PMOS are now drawn
  10 nm longer.
- K taken as full scale times the code over 255 read about 4 % low, because bit 2 is 3.4 to 4.5 % heavier
  than 4/255 of full scale (the large bits lose charge in their drivers). The DCO bench now weighs the
  light bits and takes each case's K from the table code's measured share of full scale.
- With that K the first quarter-unit table failed at ss, N = 16, band 8 (3.59 ps) while tt, N = 15,
  band 15 read 2.04 ps, a spread in group 1 beyond the 1.75 that 2 to 3.5 ps allows. The slow half's
  small codes were 4 to 6 % heavier than the fast half's, with their PMOS 5 nm longer. Slow bits 2 and 3
  are now drawn as the fast half's, and group 1 spans 2.04 to 3.44 ps.
- With whole units the model's residual warm start at tt kept lock in 117 of 121 cases (N = 11 at -0.5
  to -0.3 LSB and N = 12 at -0.5 LSB), where K was 1.82 and 1.95 ps. With quarter units K is 2.73 and
  2.93 ps there and all 121 keep lock (model, `tests/cases/model/typical.txt`).
- A DCO bench run died with "command not found" on a word from the middle of a line after
  `bench/dco.sh` was edited while the run was going. Bash reads a script as it runs, so a running
  script must be replaced by writing a copy and renaming it over the original.
- On the DCO with the quarter kick unit the cold start at ss and N = 19 took about 25 µs for 3 of the 16
  power-up counts even without noise, and 40 µs (no lock in the run) in one noisy case with loop B offset
  by -15 ps (model bench, CI run of af81ddf). Band 3 cannot reach N = 19 (its slowest period is 1.0396 ns
  against the 1.0526 ns needed), but the count kept it because band 4 read 64 edges (64.84 true). In
  band 3 at fine 128 the DCO is 76 ps a period fast, so after the restart and the wait the phase had run
  to -6.39 ns against the feedback's 6.32 ns high time, the first read came out late, and the search
  lowered the code to 48. The loop then slipped cycles at 32K, its decisions followed the feedback's duty,
  and the integral walked the fine code to 0 until the rerun after 512 cycles reached band 4. A fix, in
  which the first fine step in the band the count kept always raises the code, gives 16.06 µs at ss
  (worst at N = 12) and leaves tt and ff unchanged in the model. With it, and the dividers of 677b1d2,
  the model bench gives 16.18, 15.64 and 19.42 µs at tt, ss and ff.

## Kick across the MIM corner

- The kick table was indexed by coarse[5:3], and the band that holds a frequency moves with the MIM
  corner while the kick's MOS gates move only with the ring's drive. At the crossings K spanned 1.79 to
  4.02 ps. An index of the code times the measured band step over its reset value, in groups of eight
  bands, could not hold K even with exact steps: in offline checks on the DCO bench's sweeps, one
  group needed 3 quarter units at effective band 9 (ss 125 C with low R and C, band 11) and 4 at 11.6
  (ss -55 C, band 8). At a fixed N the entry needed follows the whole switched load, not the band.
- The entry is now picked by the switched load in fine LSB, coarse x step + fine, in groups of 512 LSB,
  where the step is the band step that the fine search and the band moves measure. Without the fine
  code, or with each carry boundary's extra 4 to 16 LSB left in the step, the window for the 3 to 4
  threshold shrank to a few LSB and no table held a step error of 3 LSB.
- The table fitted on the first resized DCO (offset 116 LSB, 32'h9876_5433, reset step 76 LSB) put K at
  1.96 ps at ff 125 C 1.71 V for N = 18 in band 18 on the DCO with 2.6 um units (DCO bench, schematic).
  Refitted on that DCO's sweeps at the three corners and four crossings, an offset of 259 LSB with
  3, 3, 4, 5, 6, 7, 8 and 10 quarter units holds K with the learned step up to 4 LSB off, and the
  reset step is the 83 LSB of the bands that hold 1 GHz at tt. The tightest case is 2.02 ps at
  ff 125 C 1.71 V, N = 19, band 16.

## Divider restart capture

- With the new DCO the divider bench counted 2 errors at tt: in the N = 19 span the first output after
  the restart came 8 DCO periods late in both dividers. REF reached the capture 15 ps after the capture
  clock rose. The TSPC capture's evaluation stopped part way, c1n fell over 300 ps, the restart pulse
  peaked at 1.38 V after the counter edge, and bit 3 was left at 0.73 V for nanoseconds. The capture is
  now a sense amplifier whose cross-coupled pair settles to one side, with a NAND latch that holds the
  decision through the low half of the clock, and the divider bench restarts at 30 REF phases across a
  DCO period.
- Keepers on c1b or c1n (five variants) made a late REF still capture, but with a slow, partial restart
  pulse that failed at tt or ss. A buffer between the sense amplifier and the restart gates made the
  pulse later and cost margin.
- At ff one phase, REF 13.4 ps after the edge, still gives a first output 16 periods early. The restart
  pulse's peak falls from 1.62 to 1.06 V as REF moves from 6.6 to 12.9 ps after the edge, because the
  amplifier starts late on the clock's slow edge and regenerates slowly with the restart gates on its
  output. A wider clock driver, a stronger pair, smaller restart gates or a buffer each removed the error
  in 15-phase runs at ff but left the pulse near 0.9 to 1.5 V, and none was run at every corner.
- The cause was the static input NAND ahead of the amplifier. A REF that rose after ck swapped the
  amplifier's inputs part way through its evaluation, both sides were left half discharged, c1set fell
  late and slowly, and the precharge cut the pulse short. The REF side of the NAND is now clocked and
  holds while ck is high, the ck driver is doubled, and the force pull-up no longer loads the amplifier
  with its whole width. `restart_phase_errors` is 0 of 48 phases at tt, ss and ff.
- Driving force from the latch output (c1n) instead of c1set was tried and dropped: c1n fell about 90 ps
  after c1set and c2 ended the pulse early, so force peaked at 1.2 V at ff and 0.5 to 0.7 V at ss.
- With the NAND fully clocked, c1a leaked to 0.75 V at ss and 125 C while ck stood high with arm low,
  and the 1.3 pC arm strike (`bench/strike_arm.sh`) then restarted divider A with armed low. The armed
  side of the NAND is unclocked again, and no arm or modulus strike moves a divider.
- At ff the sweep's 1 ps aims landed 7 to 52 ps before the edge and missed the window, because each
  restart lengthens the DCO period by a few hundredths of a picosecond and the period measured from the
  probe edge alone was 0.11 ps short. The restart deck measures the period twice and interleaves its
  aims; a residual walk of 1 to 3 ps a restart remains, so the window is sampled 2 to 6 ps apart.
- The pair bench's worst offset went from 8.78 to 18.19 ps (sample 2 at tt, CI run of af81ddf). The
  capture's added devices in divider A shift the seeded mismatch draws of every device after them, so
  divider B and the detectors got new draws, and in sample 2 divider B is 13.4 ps slower than A. The
  offset spread of the pair is wider than ten samples under 10 ps allow.

- On the DCO with 2.6 um units the restart sweep at ss could not be judged: only 2 of the restarts
  meant to land 90 to 280 ps ahead of their edge did so. The deck aims each restart from a DCO period
  read between edges 20 and 80 of a short first run, and the DCO's period was still settling then
  (809.02 ps over the first 100 periods, 808.40 ps after). The 0.2 ps error walked the aims about
  6 ps a restart, 200 ps by the far phases. Both first runs now read the period over four whole
  counts from edge 77 (divider bench, ss_125C_1v71, schematic).

## Pair offset

- Over 30 mismatch samples at tt the pair's offset was 5.56 ps rms (divider delay 2.77 ps and detector
  lead 2.78 ps rms a loop). Shifting one device at a time by its own threshold sigma (the kit's
  mismatch is threshold only, 3.356 mV um for NMOS and 5.856 mV um for PMOS over the square root of the
  area) showed minimum-area devices on slow edges: the divider clock buffer's NMOS (1.95 ps per sigma),
  the window stack's clocked foot (1.16), the output set PMOS (1.10), the split's complement NMOS (1.69)
  and the detector latch NMOS (0.66 each). The clock buffer now gives the rising DCO edge the larger
  device at the same 3 fF input, the window stack and the output set PMOS are wider, the split's NMOS
  has four times the area at the same W/L, and the latch NMOS are drawn at L = 0.3. That gave 3.07 ps
  rms over 30 samples, 7.82 ps at worst (pair bench runs of 85792f0, schematic). With the clocked
  restart capture merged in, the ten samples that CI runs give 5.67 ps at worst (pair bench run of
  677b1d2).
- With the window stack's s0a gate at 2.52 um as well, the divider counted N = 10, 12 and 13 one period
  long at the top code at ff, because the extra gate load on s0a and the faster clock buffer together
  moved bit 0's sample. That gate stays at 1.68 um.
- With ckn's PMOS at 3.78 um, every restart phase at ff loaded a wrong count, because the earlier ckn
  edge shortened the time from the capture to the counter edge that loads the count. It stays at
  2.52 um, and ckn's NMOS is doubled so that ck rises early enough; at 1.26 um, REF 10.8 ps after ck at
  tt loaded a count 16 periods off.
- With only the split's NMOS at L = 0.3, ff read +5.41 ps with 3 wrong decisions in the detector bench,
  because an NMOS at L = 0.3 against a PMOS at L = 0.15 shifts the balance between corners. Together
  with the latch at L = 0.3 the switching point spans −3.82 to +3.18 ps over the three corners (it was
  −2.52 to +1.24), so the −5 ps case at ss is now 1.2 ps from flipping.
- At the crossing ss, −55 °C and 1.71 V, outside CI, both dividers then counted every modulus one DCO
  period long at the DCO's top code (62 errors, circuits of 2a1a01e). The pair-offset resize caused it:
  the divider with only the restart capture's change counts right there, and so does the current one
  with the clock buffer's devices swapped back to a 1.68 um PMOS and a 0.84 um NMOS, which points at
  the falling DCO edge's path through the 0.84 um PMOS; the waveforms have not been read. Putting the window stack's NMOS back to
  1.68 um left 14 errors, and ckn's NMOS back to 1.26 um left 56. A 1.68 um or 1.26 um PMOS beside the
  1.68 um NMOS counts right at that corner and keeps the pair offset at 5.01 or 5.32 ps over the ten
  samples (divider and pair bench runs outside CI, not yet merged).
- The waveforms at that crossing (top code, 777 ps a period, N = 10) showed the cause. The falling DCO
  edge reached clkb 123 ps after the DCO and the rising one 39 ps, so ckn was low for only 289 ps. The
  termb precharge (0.64 um) ran only while ckn was low and reached 0.91 V by the window's closing edge,
  so f sagged to 1.1 V instead of falling, force stayed high through the next low half of ckn and held
  bit 0, and every period came out N + 1. The clock buffer's PMOS and the termb precharge are now both
  1.26 um. Either alone left too little margin: driven from a clock source faster than the DCO at that
  crossing (N = 10, runs outside the benches), the divider counted right up to 1111 MHz before, 1316 MHz
  with the PMOS alone, 1538 MHz with the precharge alone and 1818 MHz with both. The divider bench then
  counts right at the three sign-off corners and the four crossings, and the pair offset is 5.01 ps at
  worst over the ten samples at tt (divider and pair bench runs of 80b1b97). The capture margin at tt
  fell from 492.9 to 457.5 ps.

## Model against the locked run

- After the pair-offset resize the loop bench at tt settled at cycle 12 on transistors and at cycle 9 in
  the model (25 %, CI run of 2a1a01e). The transistors' pull-in crossed zero at +1.3 ps, just short of
  their switching point, so the boost ran one more cycle and overshot to +39 ps. The model pulls in
  faster (35 against 33 ps a cycle at 12K, 12.4 against 5.3 ps in the first cycle). With the divider
  clock buffer's PMOS at 1.26 um alone (a candidate run outside CI) the settling agreed (0 %) but the
  peak to peak read 28 %, so both rows turned on one trajectory.
- Attempt 1: the model carries each kick bit's own weight, each weighed alone over 24 periods at a
  fixed step of a two-hundredth of the period in the band of 1 GHz, as the DCO bench weighs its light
  bits. The bits are close to binary: at tt the fast half's code 48 weighs 47.0 codes and the slow
  half's 48.9. The 43.9 codes quoted before came from runs whose time step followed each run's own
  period. The model still settled at cycle 9 against 12 (loop bench run at tt on the circuits of
  2a1a01e, whose weights were printed to 10 fs; the model rerun on the weights printed in full also
  settled at 9, with 8.86 ps of locked peak to peak against 8.27).
- Cycle by cycle the 12K pull-in then agreed within 0.4 ps a cycle (33.3 against 32.9 ps, cycles 2 to
  10). What was left was the first cycle and the preset. The transistors' preset came from one
  calibration run at the DCO-only search's fine code 159 and the search's mean step. The fine bank's
  step from 159 to 160, across a thermometer carry, is 0.363 ps a period against 0.407 to 0.410 for its
  neighbours (DCO-only runs at a fixed step, tt), so the preset at 161.5 left the DCO about 0.13 LSB
  fast. In the model a preset 0.2 LSB low alone moves settling from cycle 9 to 13.
- Attempt 2: the loop bench calibrates a second time at the preset's own whole code, which moved the
  tt preset from 41345 to 41366/256. The transistors then settled at cycle 9 like the model (0 %), but
  the locked peak to peak read 11.64 ps against 8.86 ps in the model (23.9 %).
- The first cycle still differed by 7 ps. A kick line's edge injects the charge of its devices into
  ring1 and moves the next output edge at once. Raising the slow half's bits 4 and 5 (a 12K boost's 48
  codes) through their bit drivers moved it by -5.4 ps in a DCO-only run, and lowering them by +5.3 ps.
  The shift follows the DCO phase at which the lines switch: at 17 phases it spans -5.70 to +3.52 ps
  (tt). At a boost's exit both halves' lines fall, and the loop's code instant sits where the shift
  has the other sign, so the transistors turned at once where the model, without the shift, ran on.
- Attempt 3: the model applies that shift, measured at 17 phases in its block runs, at every kick
  change at the DCO phase of the change. With the divider's new clock buffer (80b1b97) the loop bench
  at tt settles at cycle 9 in both (0 %) and reads 7.92 against 7.45 ps of locked peak to peak
  (6.4 %, loop bench run of 53fdb37). The two trajectories agree within 5 ps from the first cycle to
  cycle 16, through the boost's exit and undershoot.
- On the same commit the loop bench at ss and ff settled with the model too (cycle 10 and 8 in both),
  but the locked peak to peak read 14.4 % at ss and 63.5 % at ff (7.54 ps in the model against
  4.61 ps on transistors). The 2-pass calibration had moved the transistors' locked fraction of the
  fine LSB, and the model locked at its own fraction, about 1 ps a period away on the DCO-only band
  table. Over the 22 cycles after the joint restart at ff the two spans agree (about 7.8 against
  8.4 ps), so the 16-cycle window decides by where single excursions fall.
- The model's bands are now moved onto the deck's DCO at the last calibration code (0.73, 0.96 and
  0.05 ps at tt, ss and ff), so the model locks at the deck's fraction. With that alone ff read 6.22
  against 4.61 ps (35 %, model rerun on the runs of 53fdb37). The model's detectors also take the
  switching point that divider B's decisions show in the deck (1.70, 5.47 and -1.31 ps), because the
  detector's block run, with other edges, gives -1.91, 0.54 and -4.46 ps. With both, the model rerun
  on those runs read 8.36, 8.00 and 3.98 ps against 7.45, 8.94 and 4.61 ps, and settled at cycle 9,
  11 and 9 against 9, 10 and 8. The loop bench on e62a44a gives the same: settling 0, 10 and 12.5 %
  and locked peak to peak 12.3, 10.5 and 13.7 % at tt, ss and ff. Note that the switching point
  comes from the same transistor run that the model is compared with, from divider B's decisions
  after cycle 15.

- With the kick lines' glitch in the model, one noiseless cold start at ss and N = 13 took 20.56 µs in
  2 of 16 power-up counts, against 14.4 µs for the rest (model bench run at ss of 53fdb37). From
  13 µs the loop sat in the K gear of acquisition, passing a decision every cycle with no boost, and
  only stepped down to the low gear at 20 µs. That gear has the low gear's kick and integral step,
  and its limit cycle, with the fine code's dither of several K, gives runs of four and more, each of
  which restarted the eight-cycle count. The K gear now steps down unless a run reaches eight, the
  low gear's boost run. The same start then locks at 14.4 µs.

- On the DCO with 2.6 um units and its restored kick step, the loop bench at ff settled at cycle 8 on
  transistors and at 11 in the model while the deck ran at the reset kick step (37.5 %), because the
  reset step of 83 LSB put the ff load in the next group and K at about 3.2 ps, where the model's boost
  pulled in 1.2 ps a cycle slower than the transistors and crossed zero a cycle late. The deck now
  writes KICK_STEP as a previous lock would have learned it, and the model runs with the same value.
  With the extra write the REF stream started from the feedback edge at 36.5 ns, where the DCO was
  still 0.2 to 0.3 ps a period slower than the calibration period read from 72 ns, and at tt the
  deck's first cycle moved 5.6 ps more than the model's (settling 11.1 %, peak to peak 36.3 %). The
  stream now starts from the first feedback edge after 72 ns.

- With the stream started after 72 ns, the model still began 2.3 ps further behind than the transistors
  at tt, 5.9 ps at ss and 1.5 ps ahead at ff, because it places REF from its own fitted delays. At tt
  it then crossed zero 5.6 ps behind, overshot 7 ps less, and its 16-cycle window read 7.56 against
  11.30 ps (33.1 %). The model now starts from the deck's own first phase error, as the
  specification's settling comparison asks. On the same deck runs that gives 10.85 against 11.30 ps
  at tt, 8.81 against 10.40 ps at ss and 7.35 against 6.77 ps at ff, and settling at cycle 10, 11 and
  9 against 10, 12 and 9 (`bosun-model loop` on the parameter files of the loop bench runs of
  37dfbdf).

- Attempt 4: in lock the integral's fraction rides on the slow kick half as a static offset of whole
  kick codes (the fraction times KICK_RATIO, 12.5 at reset), only the remainder below one code is
  dithered, and the fine code stays at the integral's integer part. The fine LSB's dither at every REF
  cycle, 7 to 9 ps per REF cycle against K of 2 to 3.5 ps, had set most of the locked peak to peak, so
  one 16-cycle window turned on where a fine carry fell. Loop bench (schematic blocks, extracted DCO),
  tt on 38dd1ae and ss and ff on ef70e08, which has the same logic: locked peak to peak of divider A
  4.71, 3.99 and 5.02 ps on transistors against 4.49, 4.47 and 4.70 ps in the model (4.7, 12.1 and
  6.3 %), settling 0, 7.7 and 0 %, and `dj_pp_ps` 7.37, 6.88 and 7.92 ps at tt, ss and ff. With every
  band moved by -0.1 to +0.1 ps the model's window now spans 4.01 to 5.54, 3.70 to 4.91 and 4.02 to
  5.53 ps, against 4.1 to 10.9 ps at tt and 4.32 to 10.17 ps at ss before. The model bench at tt on
  ef70e08 reads 1.83 ps of random jitter (2.62 before) and 4.42 MHz of bandwidth at N = 13, the widest
  N (4.10 MHz before). Its worst 16-cycle window over 2100 noiseless locked cycles is 10.65 ps, also at
  N = 13, and 5.80 ps at N = 20.
  The row had passed or failed by machine: with the fine LSB dithered in lock the same netlists gave
  15.8, 53.8 and 8.7 % in the clean-clone CI run of 6a2345f here, and 20.9, 1.5 and 32.0 % (`dj_pp_ps`
  12.08, 13.72 and 9.87 ps) on a clean clone of 8a67e00 on another machine. With the offset taken from
  the registered integral, the kick table's entry registered and the model's switching points from the
  block run, the clean-clone CI run of ef7a491 read 14.6, 9.1 and 6.6 % (4.07 against 4.77, 4.61
  against 4.23 and 5.03 against 5.39 ps), settling 0, 7.7 and 0 %, and `dj_pp_ps` 7.54, 6.85 and 7.88 ps.
  The model's window over band moves of ±0.1 ps spans 3.42 to 5.49, 3.54 to 5.31 and 4.08 to 5.44 ps, so
  the row is met at every corner, but one 16-cycle window is still a chance figure of the limit cycle
  and can read up to about 28 % off the transistors at tt on another machine.

## CI time

- With the noise decks run in the background beside the block fits, the model bench printed 321
  CPU-s for its block runs at tt, because bash counts a background job's CPU into its parent once the
  job ends, and the noise job ended first. The block fits and the noise decks now run each in its own
  subshell, and each counts only its own CPU.
- The benches do not start in the order of `[[bench]]` in the configuration: with the loop bench listed
  first it still started 7 minutes after the DCO, detector, divider and pair benches (CI run of
  af81ddf).
- The loop bench took 26.8, 24.6 and 28.7 CPU-minutes at tt, ss and ff after the quarter kick unit and
  the divider's new capture (CI run of af81ddf), and 20.5, 19.9 and 22.0 in the next run with identical
  figures (8a447d9), against 15.8, 14.1 and 16.5 before. Two loop bench runs at tt side by side took
  20.18 CPU-minutes on 8a447d9 and 19.41 with the divider of e53d9a6, so most of the rise came with the
  8-bit kick halves and their local inverters. The CPU time of one bench moves by up to a third between
  runs on this machine. The whole CI run
  took 41 minutes.
- Cut pieces of the locked deck, profiled with ngspice's own counts (`tools/deck_profile.sh`), traced
  that rise. The 8-bit kick halves added 26 devices that are evaluated at every iteration and cost about
  3 % of the locked run by instruction count, with the same time points and iterations as before. The
  sense-amplifier capture cost about 7 %. The rest is the machine's load, which moves one deck's CPU
  time by up to a third. The loop bench at tt took 18.12 CPU-minutes on 45e6daa outside CI. The
  output path (divide-by-2, output buffer and the 250 fF spine root) adds about 5 time points and 5
  rejected points every DCO cycle, and has done so since it was added (`doc/loop_cpu.md`).
- The benches ahead of the loop bench in signoff's start order (DCO, detector, divider and the ten pair
  samples) took about 3600 CPU-s in the CI run of 8a447d9, so on 8 cores the loop bench could not start
  much before 7 minutes, whatever the order of `[[bench]]`.
- The clean-clone CI run of 2a1a01e took 24.5 minutes, with the loop bench at 11.1, 10.2 and 12.6
  CPU-minutes and the unchanged DCO bench at 277 CPU-s at tt against 459 in the run of 8a447d9. The
  same work costs up to twice the CPU time when the machine is loaded, so one run's CPU figures say
  little about a change of a few percent.
- The clean-clone CI run of 54c033f took 32.7 minutes on 8 cores against 24.5 for 2a1a01e, over the 30
  minutes aimed at. The loop bench took 16.8, 15.2 and 18.4 CPU-minutes (second calibration run) and the
  fault reruns 534 s against 342 s, because the model's block runs now also weigh each kick bit and
  toggle the kick lines at 17 phases, and the model bench runs at three corners for the DCO fault.
- The clean-clone CI run of 0ead0e7 took 38.2 minutes, with the loop bench at 20.1, 17.7 and 21.6
  CPU-minutes and about 135 CPU-minutes of benches in all. The resized DCO has a wider ring and header
  and larger units, the divider's restart deck reads the period over a longer first run, and REF's
  stream in the loop deck starts 40 ns later.

## Stock flow

- The flow's first SDC picked the decision ports with `get_clocks -of_objects`, which OpenSTA does not
  know, and stopped at `1_synth`. The ports are now named.
- With the register bus 4 ns after REF's rising edge the routed logic missed setup at slow by 1.00 ns,
  from `reg_addr` through the integral's load select and the thermometer decoder into
  `filter.fine_therm`. The bus now arrives at 2 ns, which the host's integration must meet, as the
  flow's guide says.
- Detailed routing at `PLACE_DENSITY = 0.60` took 10.9 minutes of a 15.6-minute flow, with 2998
  violations (mostly met1 shorts) after its first pass. At 0.50 it took 6.6 minutes and also ended
  with none.
- `read_vcd` annotated only the 102 port bits, because the flattened netlist names no pin after the
  RTL's inner nets, and the power rested on OpenSTA's propagation alone. `flow/register_activity.py`
  now sets the activity of each flop that synthesis named after a register bit of the VCD.
- `set_power_activity -density` reads transitions per library time unit (ns), not per second, and the
  first per-flop activity gave 117 mW. The script now gives `-activity` per REF cycle with `-clock`.
- OpenSTA 3 has scenes in place of corners, so `sta::find_corner` is gone: the power is read with
  `sta::find_scene`.
- With the fraction's offset taken from `integral_next`, an 8 by 16 multiplier sat on the half-cycle
  path from the decisions, and the flow's timing-driven placement reported a worst slack of −14.0 ns
  (flow bench on 78653dd, stopped before routing). The product now comes from the registered integral,
  and in lock the fine code does too, so that a carry reaches both codes in the same cycle.
- The routed logic of 98bf0e0 then missed setup at slow by 4.99 ns, from `sequencer.coarse` through the
  kick lookup's load product, the table's entry and the gears' pull-in sum into `gears.pull_age`, all
  in one REF cycle. The table's entry is now a register, and the kick follows a change of load group one
  cycle late.
