# Loop logic and its co-simulation

The loop logic (`rtl/bosun_logic.sv`) calibrates the DCO from a cold start, closes the loop and keeps it locked. Every register is clocked on the falling edge of REF except the edge counter of divider A, which runs on divider A's own rising edge. At each falling edge the logic takes the sampler's decision, updates the integral and the gear, and registers new codes for the DCO, so every output changes just after REF falls and stays put through the next sampling edge. A cycle with `slow` alone or `fast` alone is a passed decision, and `slow` means that the DCO is too fast. A cycle with neither or both is a hold.

In the RTL the REF input is named `ref_clk`, because `ref` is a SystemVerilog keyword.

| Input | Use |
|---|---|
| `ref_clk`, `rst_n` | REF and the asynchronous reset |
| `fb_a` | divider A's output, counted during band search and in lock |
| `fb_b` | divider B's output, not read by the logic |
| `slow`, `fast` | the sampler's decision |
| `disagree` | counted for status only |
| `mismatch` | the compare block's flag |
| `reg_we`, `reg_addr[3:0]`, `reg_wdata[15:0]` | register writes |

| Output | Use |
|---|---|
| `dco_en`, `coarse[5:0]`, `fine_therm[14:0]`, `fine_bin[3:0]`, `kick_slow[7:0]`, `kick_fast[7:0]` | DCO codes |
| `n_a[4:0]`, `arm_a` | divider A's modulus and restart |
| `n_b[4:0]`, `arm_b` | divider B's modulus and restart |
| `clear` | toggles at every falling edge to clear the compare block's flag |
| `lock`, `cal_fail` | status |
| `reg_rdata[15:0]` | read-back of the register at `reg_addr` |

Each divider has its own modulus and arm flops, so one upset flop moves only one divider. Divider B's copies are stored inverted, because Yosys merges identical flops even when their variables carry a keep attribute.

## Start-up

Writing CONTROL with enable set while the loop is disabled starts it. `dco_en` is high from that edge until enable is cleared.

| State (STATUS[7:5]) | Action | Length |
|---|---|---|
| 0 off | DCO disabled, kick at hold, codes from BAND and INTEGRAL | |
| 1 wake | DCO enabled at coarse 32 and fine 128 | 10 cycles |
| 2 band search | six counts of divider A at fine 128 | about 70 cycles a count |
| 3 recount | one count at the matching fine extreme, after a search that ended at coarse 0 or 63 | about 70 cycles |
| 4 fine search | six steps of restart, wait and decision, in the band found and, if its code ends above 128, in the next slower one | 70 or 140 cycles (86 or 172 at N = 12 and below) |
| 5 settle | skips the decision of the last restart edge | 1 cycle |
| 6 loop | acquisition gears, then lock | |
| 7 failed | calibration failed, `cal_fail` high, DCO left running at the last codes | |

A cold start runs from state 1 to state 6. With a live divider, wake, band search and both fine searches take about 580 REF cycles (11.6 µs), and about 70 cycles less when one fine search is enough, which happens only at a coarse rail. A warm start goes straight to the loop state in the 12K boost with `lock` set, from the coarse code in BAND and the integral in INTEGRAL, so you write those two first while the loop is disabled. K then comes from the kick table at the load of BAND, INTEGRAL and KICK_STEP (see Kick table), so you also write back the KICK_STEP that you read after an earlier lock. Clearing enable returns to the off state from any state, and the gear returns to 32K and `lock` clears at the following edge.

A write to CONTROL with enable set while the loop is running is a write of N. It moves both moduli at once, clears `lock` at the next edge, and restarts the band search at mid band. A loss of frequency in lock does the same.

`cal_fail` is set by a failed rail recount, by an acquisition that cannot reach the reference at a coarse rail, by a second stalled acquisition, or by a third band move (below). It is cleared only by the next start or by reset.

The rail recount resolves one edge in 64, so a top band up to about 1.6 % short of the reference can pass it. The loop then stays in acquisition with the fine code pinned at the rail's extreme. If the loop state has run 256 cycles or more without `lock` while the fine code is at 0 in band 0 or at 255 in band 63, the sequencer moves to the failed state and raises `cal_fail`. A band that reaches the reference locks well within that time, so this rule never fires on it.

An acquisition that runs 512 cycles without `lock` anywhere else is taken as stalled. A fine code 50 or more codes from the target at N = 10 makes the loop slip cycles, and its decisions then average out, so it can neither pull in nor reach a rail. The sequencer then runs the fine search again from fine 128 in the present band, with fresh restarts. A second stall before `lock` is set moves it to the failed state and raises `cal_fail`. A start therefore always ends in `lock` or `cal_fail`. The longest pull-in seen in the model, about 50 codes at tt and N = 10, took about 300 cycles.

### Band search

Each count holds a window open for 64 REF cycles and counts the rising edges of divider A inside it. The window flag passes into divider A's domain through two flops at both ends, so the two ends see the same latency, and the count is read once the flag has come back low through two flops on REF. A divider that never answers reads 0, and one that stops during a window is read after 16 further cycles. The search is a successive approximation over the coarse code from the top bit down. A bit is kept when its count is above 64 (the band is too fast, and higher codes are slower).

If the search ends at coarse 63, the slowest band was too fast at fine 128, so the logic counts again at fine 255 and fails if the count is above 65. If it ends at coarse 0, it counts again at fine 0 and fails if the count is below 63. A band whose fine extreme lands exactly on the reference therefore passes.

### Fine search

The fine search starts at fine 128 with a step of 64. At each step both dividers are restarted (`arm_a` and `arm_b` for one cycle), the logic waits W cycles, and it reads the decision of the Wth REF rising edge after the restart. A slow decision raises the fine code by the step and a fast one lowers it. A hold leaves it. The step then halves. The first step in the band that the count kept is the exception and always raises the code, because the count has already judged that band fast at mid range. Its decision is not used, because a DCO whose target lies beyond fine 255 there can run past the feedback's high time within the wait and read late (at ss and N = 19 the phase moves 1.45 ns a cycle against a high time of 6.3 ns). The wait grows as the step shrinks, so that W times the remaining error stays under 4 ns, well inside the shorter half period of the divider output.

| Step | 64 | 32 | 16 | 8 | 4 | 2 |
|---|---|---|---|---|---|---|
| W (REF cycles), N = 13 to 20 | 4 | 4 | 8 | 16 | 16 | 16 |
| W (REF cycles), N = 10 to 12 | 8 | 8 | 16 | 16 | 16 | 16 |

A restart leaves the first feedback edge anywhere from almost one DCO period early to the divider's rise delay late, because the capturing DCO edge can fall anywhere in the period after REF rises. A DCO that is too slow reads late only once its phase has run past that offset, so a short wait can read it as fast. At N = 10 and ss the period is 2 ns and a fine code moves the phase 6.4 ps a cycle, so with the short waits a DCO 57 codes too slow still read fast, the search ended 60 codes off, and the loop never locked. The waits are therefore doubled up to 16 at N = 12 and below, where W times the remaining error stays under about 7 ns.

The count compares within one edge, about 1.6 %, so the band search can judge a band that is up to 1.6 % fast to be slow and end one band too fast, where the target may lie beyond fine 255. The fine search is therefore run a second time in a neighbour band, which also measures the band step that the kick table needs. A first code above 128 searches the next slower band. After the count the first code always ends there, because its first step is raised. A first code at or below 128, which only a search after a stall or after the rail recount can give, searches the next faster band instead, because the slower band would hold the target a whole step lower or not at all, and a search there reads the wrong sign. The faster band holds the target a whole step higher. Its first step is raised when the first code is 80 or more, since every band step is over 50 LSB and a DCO whose target lies far above mid range can run past the feedback's high time within the wait. No second search is made when the neighbour would lie beyond coarse 0 or 63.

After two searches, the band whose final fine code is nearer 128 is kept, the first on a tie. The first band is also kept when the second code ends at 10 or below (slower band) or at 246 or above (faster band). If both codes lie inside 10 to 246, their difference becomes the band step of that boundary (see Band moves) and, less the boundary's carry excess, the kick step (see Kick table).

After the last step the dividers are restarted once more at the kept band and fine code, which normally lies within a few LSB of the target, and acquisition starts at 32K.

## Filter

Each cycle the kick bank shows that cycle's decision on top of the offset, which is 0 outside lock.

| Decision | `kick_slow` | `kick_fast` |
|---|---|---|
| slow (+1) | offset + kick size, clipped to 255 | 255 |
| fast (−1) | offset | 255 − kick size |
| hold | offset | 255 |

Each kick half is an 8-bit binary code in which bit i weighs 2^i kick steps. A step is a quarter of the kick unit of the earlier 6-bit halves. The kick size is the gear's multiple of K, clipped to 255. K is an entry of the kick table, in steps (see Kick table).

The integral has 8 integer and 8 fractional bits. A slow decision adds the gear's step and a fast one subtracts it, and the result saturates at 0x0000 and 0xFFFF. The fine code leaves as `fine_therm[i] = (code[7:4] > i)` and `fine_bin = code[3:0]`.

In lock the fine code is the integer part, and the fraction is carried on the slow kick half instead. The fraction times KICK_RATIO, the fine LSB in kick steps, gives the offset in 8.16 kick steps. Its integer part is held on the slow half, and a first-order delta-sigma modulator with a 16-bit accumulator adds one step whenever its remainder carries. The offset stays on the slow half under a fast kick too, because dropping it would make a fast kick K plus the offset and raise the loop's bandwidth. The fine bank and the kick bank are both MOS-gate loads on ring1, so a fine LSB is 12.4 to 12.7 kick steps at the three corners, and the reset ratio of 12.5 (0x0C80) needs no trim. An error of 5 % in the ratio leaves a step of 0.05 LSB where the fine code carries, far below K.

Outside lock, while the loop runs, a first-order delta-sigma modulator adds the fraction into an 8-bit accumulator at every falling edge, and the fine code is the integer part plus the carry, clipped to 255. Over any 256 cycles the fine code therefore averages the integral exactly. Each accumulator is cleared while the other is in use. When `lock` rises or falls, the mean load therefore moves only by the ratio's error and the kick bits' departure from binary weights. With the slow bits weighed at tt in the loop bench's block runs, that is at most 0.04 LSB (0.31 ps per REF cycle at 1 GHz) at any fraction. Outside the loop state both accumulators are cleared, the kick is at hold and the fine code is the integer part.

A register write to INTEGRAL, a sequencer load or a band move replaces the decision of its cycle. In lock the offset and the fine code are taken from the registered integral, which keeps the offset's multiplier off the half-cycle path from the decisions, so the integral's steps of 1/128 LSB reach the DCO one REF cycle late. A load reaches the fine code in its own cycle, because a band move changes the coarse code in that cycle too, and its fraction reaches the offset one cycle later.

## Gears and lock

S is the STEP register, whose reset value 2 is 1/128 of a fine LSB.

| Gear | Kick | Integral step | Next gear |
|---|---|---|---|
| Acquisition 32K | 32K | 64 S | 12K after eight counted cycles |
| Acquisition 12K | 12K | 16 S | 4K after eight counted cycles |
| Acquisition 4K | 4K | 8 S | 1K after eight counted cycles |
| Acquisition 1K | K | 4 S | low gear after eight counted cycles |
| Low gear, before lock | K | 4 S | boost at 4K on a run of eight |
| Low gear, in lock | K | S | boost at 4K on a run of eight |
| Boost at 4K | 4K | S | boost at 12K after eight boosted decisions, low gear as at 12K |
| Boost at 12K | 12K | S | low gear on the first passed decision of the other sign or on three holds in a row; in lock, pull-in at its 16th passed decision |
| Pull-in | 32K | S | ladder at 12K on the first passed decision of the other sign or on three holds in a row |
| Ladder at 12K | 12K | S | ladder at 4K after eight counted cycles; pull-in on a run of eight |
| Ladder at 4K | 4K | S | low gear after eight counted cycles; pull-in on a run of eight |
| Band move | 32K to 4K | 256 S to 8 S | low gear after four stages (see Band moves) |

The integral step in lock is a quarter of the step before lock. While the kick pulls a phase error E back at K a cycle, the integral speeds or slows the DCO by E S / K a cycle (S taken in ps a REF cycle), and once that passes K the loop rings at its own slew limit for hundreds of cycles. With K of 2.5 to 3.6 ps and S of 1/32 LSB that happened from E of about 30 ps, which a boost's overshoot or a 50 ps tone reaches. At 1/128 LSB the bound is 120 to 160 ps. Acquisition and the low gear before lock keep the larger step, so cold start is not slowed.

Only the low gear's K sets the loop bandwidth, because the model's widest -3 dB point comes from the smallest (10 ps) tone, which the low gear tracks. The kick per REF cycle is N times the kick per DCO period, and a band group holds different N at different corners, so the table must keep K between 2 and 3.5 ps per REF cycle at every N from 10 to 20 and every corner. Whole units of the earlier kick bank could not do that, and quarter-unit steps can. The other gears keep kicks of 4 to 32 times K: the acquisition ladder pulls in the error left by the fine search, the band move re-acquires after its integral shift, and the boost catches a phase that low gear cannot follow. Kicks above 255 steps are clipped, so 32K is 255 steps from an entry of 8 up. The 12K gear is never clipped.

A boost from low gear starts at 4K and steps up to 12K after eight boosted decisions of its sign. Holds between them do not count. A boost set off by noise or a small frequency step then overshoots by 4K at most, and a large one still meets 12K before the boost's 16th passed decision. A boost from low gear pulls in 8K + 8 × 4K + 8 × 12K = 136K (about 330 ps at the smallest K of the model's warm-start bands, 2.41 ps at ss and N = 17) by then. Before lock that decision returns the loop to acquisition at 32K.

In lock the boost's 16th passed decision starts a pull-in at 32K instead, with `lock` held and the lock integral step, because a strike on a DCO node steps the phase by up to one DCO period (2 ns at N = 10) and leaves the frequency alone. The run's kicks are added up in K from its first decision, a clipped 32K counting as the whole K that fit in 255 steps (25 at an entry of 10). Lock drops when that sum passes the limit of N in the table below, which a one-period step at the least K of 2.03 ps stays under with 10 % and two 32K kicks to spare. A pull-in that crosses ends on a passed decision of the other sign or on three holds, and the ladder at 12K and 4K brings the loop back to low gear, stepping down as acquisition does. A run of eight in the ladder, or a 16th boosted decision, starts another pull-in, and lock drops if that comes within 128 REF cycles of the previous one. A frequency error that the count cannot see (under 312 ps a REF cycle) flips the detectors' sign before a pull-in has moved one period when it is large, and so gives a train of pull-ins, while a strike gives one.

| N | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Pull-in limit, K | 1148 | 1050 | 968 | 898 | 839 | 787 | 742 | 702 | 667 | 635 | 606 |

A warm start begins in the boost at 12K, so that the phase error left by the start is pulled in from the first decision. It does not climb the 4K ladder, because the locked run's 300 ps start must arrive within the boost's 16 passed decisions at every corner with the integral preset up to half an LSB off. With K of 2.6 ps (ss) to 3.1 ps (ff) at N = 20, 16 × 12K is 500 to 600 ps. In the model the warm start at 12K settles within 30 ps by cycle 12 at tt, 10 at ss and 8 at ff, and keeps lock for every preset from -0.5 to +0.5 LSB at every N. Starting it at 4K, the model lost lock at ff even with an exact preset, and at tt with the preset 0.2 LSB or more low. The first passed decision of a warm start sets the sign of its boost.

A run is the number of consecutive same-sign passed decisions. A single hold or two neither extends nor breaks it, but three holds in a row clear it in every gear. In acquisition every cycle counts, passed or hold, unless it is a passed decision that makes a run of four or more, which clears the count instead. In the K gear the run must reach eight, the low gear's boost run, because that gear has the low gear's kick and step, and its own limit cycle with the fine code's dither gives runs of four and more: with a run of four there, a cold start at ss and N = 13 stayed in the K gear for 6 µs. A run carries across gear changes. Lock is set after 32 cycles in low gear, and holds count toward them. Entering boost restarts that count, and cycles in boost do not add to it.

Three holds in a row also end a boost, in either of its gears. A hold means the phase sits between the two switching points (or within the detectors' noise of one), which is where the boost should leave it. Without this rule a boost whose overshoot parked the phase between switching points 8.78 ps apart saw nothing but holds, never ended, and kept `lock` low for 9 µs. Three is the shortest run that does not end boosts early: the 300 ps warm start gives no hold until it is within 30 ps of REF, while with one or two holds the model ended boosts near a switching point that the residual frequency error still needed, and the later excursions grew. Clearing the run on the same three holds matters in acquisition too, because a phase parked between the switching points gives a lone passed decision of one sign every three to five cycles, and those made runs of four that held the acquisition ladder for microseconds.

A decision is handled in the gear in force at the start of its cycle, and a gear change applies from the next decision. The eighth counted cycle is still kicked in the old gear, the ninth boosted decision is the first at 12K, and the decision that ends a boost still gets that boost's kick.

Lock is lost in five ways:

| Loss | Then |
|---|---|
| a pull-in whose run has added up more K than the limit of N | acquisition at 32K |
| a second pull-in within 128 REF cycles of the first | acquisition at 32K |
| a clean frequency count in lock outside 64 ± 1 | band search |
| a fine code pinned (integral below 0x0100 or from 0xFF00) on 16 cycles of a 32-cycle frame, away from coarse 0 and 63 | band search |
| a write of N | band search |

While `mismatch` is high the gear, the run and every count of the gears (the count of holds among them), the move timer and `lock` all hold. Decisions still kick and integrate in the held gear.

### Frequency count in lock

In the loop state the edge counter runs back to back windows of 64 REF cycles. A window is judged only if `lock` was set, no band move was under way and `mismatch` stayed low for the whole window, and the first window after a cold start's divider restart is never judged. A warm start leaves the dividers running, so its first window is judged, and a warm start in a wrong band drops lock within about 90 cycles. At coarse 0 and 63 the pinned rule is off, so there a pinned fine code drops lock only through the count.

### Band moves

In lock and in low gear, the coarse code moves one band when the fine code comes within half a band step of either end. A fine code at or above 255 − s/2 moves to the next slower band and lowers the integral by s. A fine code at or below s/2 moves to the next faster band and raises it by s. No move is made from coarse 63 up or from coarse 0 down. The logic keeps a step s for each group of eight bands, stored at the lower band of its boundary. The reset values below are the mean band steps of the model fits at tt, ss and ff of the DCO before its resize. The resized DCO's steps span 62 to 108 LSB over the bands of 500 to 1000 MHz at those corners (DCO bench sweeps of the CI run of 0ead0e7), so a reset value can be up to 32 LSB off, against the 30 LSB that the re-acquisition ladder was sized for. The fine search measures the step of the boundary it straddles when both of its codes lie inside the range. The BAND_STEP register reads and writes the entry of the group that holds the current band. A settled step, less its boundary's carry excess, also becomes the kick step. A write to BAND_STEP does not.

| Group (bands) | 0 (0–7) | 1 (8–15) | 2 (16–23) | 3 (24–31) | 4 (32–39) | 5 (40–47) | 6 (48–55) | 7 (56–63) |
|---|---|---|---|---|---|---|---|---|
| Reset step, LSB | 111 | 100 | 94 | 91 | 88 | 87 | 86 | 85 |
| BAND_STEP reset | 0x6F00 | 0x6400 | 0x5E00 | 0x5B00 | 0x5800 | 0x5700 | 0x5600 | 0x5500 |

A move is a short re-acquisition with lock held. The step used for the shift can be 30 LSB off, which leaves the DCO over 200 ps per REF cycle off, so the move climbs down a ladder of its own gears. Each stage ends after eight counted cycles without a run of four passed decisions of one sign, as in acquisition, and a decision is handled in the stage in force at the start of its cycle.

| Stage | Kick | Integral step |
|---|---|---|
| 1 | 32K | 256 S (2 LSB) |
| 2 | 32K | 64 S |
| 3 | 12K | 16 S |
| 4 | 4K | 8 S |

At 2 LSB a decision the first stage takes out a 30 LSB error in about 15 decisions. During the whole move the boost and every loss of lock are paused. When the fourth stage ends, the difference between the integral before the move and the settled integral becomes the group's step, if it lies between 16 and 192 LSB. A move that has not finished its fourth stage 256 cycles after the shift ends there, and its step is not kept.

After a move to a slower band, no move back is made until the fine code has reached 128 or more, and after a move to a faster band, until it has fallen below 128. Moves are counted in STATUS. The count clears after 1024 cycles in lock without a move, and a third move within that time raises `cal_fail`. The move is still made, and the loop keeps running.

## Resynchronisation

`clear` inverts at every falling edge of REF once the logic is out of reset. The logic counts consecutive falling edges with `mismatch` high while the DCO is enabled. At the edge where the count reaches the threshold in RESYNC (reset value 8), `arm_a` and `arm_b` rise together for one cycle, the count restarts and the resynchronisation count in RESYNC adds one. A threshold of 0 acts as 1. The sequencer's restarts use the same two arm flops.

## Reset

`rst_n` low resets every register at once. Its release is synchronised to REF, so the logic leaves reset at the second falling edge after `rst_n` rises, and writes at those two edges are ignored.

| Output | Value in reset |
|---|---|
| `dco_en`, `arm_a`, `arm_b`, `clear`, `lock`, `cal_fail` | 0 |
| `coarse` | 32 |
| `fine_therm`, `fine_bin` | 0x00FF, 0 (fine code 128) |
| `kick_slow`, `kick_fast` | 0, 255 |
| `n_a`, `n_b` | 20 |

## Clocks

The logic has two clocks: REF, on its falling edge, and divider A's output, on its rising edge, which clocks only the edge counter. The two are asynchronous. The window flag enters divider A's domain through two flops and returns through two flops on REF, and the 7-bit count is read on REF only after the returning flag has fallen, when the count no longer changes. A timing run must therefore treat every path between the two domains as asynchronous. Reset reaches the counter's flops asynchronously as well, which is safe because they hold their reset values until a window opens.

## Kick table

K per REF cycle is T_REF C_kick / C_total, so the entry must follow the ring's total load. The band code alone does not give that load, because a coarse unit is a MIM while the kick and the fine bank are MOS gates, and their ratio moves with the MIM corner. The logic therefore picks the entry by the switched load in fine LSB,

    load = coarse × kick step + fine code,

where the kick step is the band step in fine LSB that the logic has measured, less the carry excess of its boundary, and the fine code is the integral's integer part. The entry is that of group min(7, (load + 259) / 512), rounded down, so group g starts at 512 g − 259 LSB. KICK_LOW and KICK_HIGH hold the eight entries, and `rtl/bosun_kick_table.svh` holds their reset values and the constants. The reset values are the same at every corner, so this is a self-calibration and not a trim. The entry is registered, so K follows a change of load group one REF cycle late.

| Group | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Load from, LSB | 0 | 253 | 765 | 1277 | 1789 | 2301 | 2813 | 3325 |
| Reset entry, quarter units | 3 | 3 | 4 | 5 | 6 | 7 | 8 | 10 |

The kick step is taken from every plausible step that the logic measures (16 to 192 LSB): the fine search's two codes and the settled integral of a band move in lock. A carry boundary measures a larger step, because the switched-in units bring their own plate and wiring, and that excess is about the same number of LSB at every corner. It is taken off by the number of trailing ones of the boundary's lower band.

| Trailing ones of the lower band | 0 | 1 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|
| Excess, LSB | 0 | 4 | 8 | 12 | 14 | 16 |

Until a step has been measured, the kick step keeps its reset value of 83 LSB (0x5300), the step of the bands that hold 1 GHz at tt. Every cold start that does not end at a coarse rail measures it. The DCO bench checks K at every band that holds each N from 10 to 20, with the step that a fine search would learn at either boundary of the band.

## Registers

A write (`reg_we`, `reg_addr`, `reg_wdata`) is captured at the falling edge of REF. `reg_rdata` follows `reg_addr` combinationally.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0 | CONTROL | [0] enable, [1] warm start, [6:2] N (drives `n_a` and `n_b`) | 0x0050 | read and write |
| 1 | STATUS | [0] lock, [1] sticky loss of lock, [2] `cal_fail`, [4:3] band-move count, [7:5] sequencer state, [15:8] disagreement count | 0x0000 | read; write 1 to bit 1 to clear the sticky flag, or to bit 8 to clear the disagreement count |
| 2 | BAND | [5:0] coarse code | 0x0020 | read and write |
| 3 | INTEGRAL | [15:0] integral, 8.8 | 0x8000 | read and write |
| 4 | KICK_LOW | [4i+3:4i] K in quarter-unit kick steps for load group i, i = 0 to 3 | `KICK_TABLE_RESET[15:0]` | read and write |
| 5 | KICK_HIGH | the same for i = 4 to 7 | `KICK_TABLE_RESET[31:16]` | read and write |
| 6 | STEP | [7:0] integral step in lock S, 8.8 | 0x0002 | read and write |
| 7 | RESYNC | [3:0] resynchronisation threshold, [15:8] resynchronisation count | 0x0008 | read and write; write 1 to bit 8 to clear the count |
| 8 | BAND_STEP | [15:0] band step of the current group, 8.8 LSB | by group, 0x5800 at band 32 (see Band moves) | read and write |
| 9 | KICK_STEP | [15:0] kick step, 8.8 LSB (see Kick table) | `KICK_STEP_RESET`, 0x5300 | read and write |
| 10 | KICK_RATIO | [15:0] fine LSB in kick steps, 8.8 (see Filter) | `KICK_RATIO_RESET`, 0x0C80 | read and write |
| 11 to 15 | none | | 0x0000 | reads 0 |

The sticky flag is set whenever `lock` falls while the DCO stays enabled, so disabling the loop does not set it. The disagreement count adds one for each cycle with `disagree` high while the DCO is enabled, and the resynchronisation count adds one for each arming by `mismatch`. Both saturate at 255. A write to BAND or INTEGRAL takes effect in any state and overrides the sequencer for that cycle.

## Co-simulation

In ngspice the logic runs inside `d_cosim` as the Verilator model of `rtl/bosun_cosim.sv`, which has one 29-bit input vector and two output vectors (32 and 25 bits). The outputs are split at 32 bits because the d_cosim shim reads each output bit with a 32-bit shift, so bits 31 and up of a wider port come out wrong. `reg_rdata` is left out. Verilator keeps the declared order of ports of the same width class, and `make cosim` checks the order in the generated header.

d_cosim takes each vector's pins most significant bit first, in the order `digital_in`, then `digital_out_low`, then `digital_out_high`. The position column below is the index in the d_cosim input or output pin list.

| Signal | Vector bits | d_cosim position |
|---|---|---|
| `ref` | `digital_in[0]` | input 28 |
| `rst_n` | `digital_in[1]` | input 27 |
| `slow` | `digital_in[2]` | input 26 |
| `fast` | `digital_in[3]` | input 25 |
| `disagree` | `digital_in[4]` | input 24 |
| `mismatch` | `digital_in[5]` | input 23 |
| `fb_a` | `digital_in[6]` | input 22 |
| `fb_b` | `digital_in[7]` | input 21 |
| `reg_we` | `digital_in[8]` | input 20 |
| `reg_addr[3:0]` | `digital_in[12:9]` | inputs 16 to 19, `reg_addr3` first |
| `reg_wdata[15:0]` | `digital_in[28:13]` | inputs 0 to 15, `reg_wdata15` first |
| `dco_en` | `digital_out_low[0]` | output 31 |
| `coarse[5:0]` | `digital_out_low[6:1]` | outputs 25 to 30, `coarse5` first |
| `fine_therm[14:0]` | `digital_out_low[21:7]` | outputs 10 to 24, `fine_therm14` first |
| `fine_bin[3:0]` | `digital_out_low[25:22]` | outputs 6 to 9, `fine_bin3` first |
| `kick_slow[5:0]` | `digital_out_low[31:26]` | outputs 0 to 5, `kick_slow5` first |
| `kick_slow[7:6]` | `digital_out_high[1:0]` | outputs 55 and 56, `kick_slow7` first |
| `kick_fast[7:0]` | `digital_out_high[9:2]` | outputs 47 to 54, `kick_fast7` first |
| `n_a[4:0]` | `digital_out_high[14:10]` | outputs 42 to 46, `n_a4` first |
| `n_b[4:0]` | `digital_out_high[19:15]` | outputs 37 to 41, `n_b4` first |
| `arm_a` | `digital_out_high[20]` | output 36 |
| `arm_b` | `digital_out_high[21]` | output 35 |
| `clear` | `digital_out_high[22]` | output 34 |
| `lock` | `digital_out_high[23]` | output 33 |
| `cal_fail` | `digital_out_high[24]` | output 32 |

Note that `kick_slow` straddles the split, so its two top bits are the last two pins of the output list.

`tb/cosim_smoke.sh` writes a complete deck and is the reference for the syntax. Its elements, with the pin lists shortened, are:

```
aref [ref] [d_ref] ref_adc
.model ref_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
astimulus [d_rst_n d_slow ... d_reg_wdata15] stimulus
.model stimulus d_source input_file="inputs.txt"
alogic [d_reg_wdata15 ... d_rst_n d_ref] [d_kick_slow5 ... d_dco_en d_cal_fail ... d_kick_slow6] logic
.model logic d_cosim simulation="/absolute/path/build/cosim/bosun_cosim.so"
aout [d_dco_en d_coarse0 ...] [dco_en coarse0 ...] out_dac
.model out_dac dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=100p t_fall=100p
```

Each row of the d_source file is a time and one state per pin, for example `92ns 1s 0s 0s ...`.

Note the following when you write a deck:
- Verilator is two-state and starts with every register at 0, and an `rst_n` that is low from time 0 is no edge. The reset therefore takes effect at the first falling edge of REF, and the outputs are 0 until then.
- A warm start needs reset at the first falling edge, `rst_n` released before the second, writes to BAND, INTEGRAL, KICK_STEP and CONTROL (enable, warm start and N) at the fourth to seventh, and the loop acts from the eighth. K comes from the kick table's reset values at the written kick step. Without the KICK_STEP write the loop acts from the seventh, at the reset kick step.
- `fb_a` must reach the logic for the frequency count. If it stays low in lock, the second window after a warm start reads 0 and drops lock, about 160 cycles after the start.
- The shim keeps the previous outputs in a static table, so load the library in one d_cosim instance per ngspice process.

## Building and testing

| Target | Action |
|---|---|
| `make cosim` | builds `build/cosim/bosun_cosim.so` with ngspice's `vlnggen` and Verilator `-Wall` |
| `make lint-rtl` | lints the RTL with Verilator `-Wall` |
| `make test-rtl` | lints, runs `tb/pi_tb.sv` in Verilator and in Icarus, runs `tb/cosim_smoke.sh` and the reset test |
| `make synth-rtl` | synthesizes `bosun_logic` with Yosys (`read_slang`, generic `synth`) and fails on any latch or on a `check` problem |

`tb/pi_tb.sv` checks the outputs cycle by cycle against the rules above, with the co-simulation wrapper running beside the core and compared at every edge. It drives `fb_a` from the reference rate, from a fixed period, or from a DCO model whose period follows the coarse and fine codes (band step 100 LSB, fine range 2.55 band steps), and during the searches it answers like the detectors from the same model, optionally reading late whenever the DCO is more than 1.5 % fast. Each cold start waits for the frequency window left running and realigns that model to REF, so the band search's counts do not depend on the cases run before. `tb/cosim_smoke.sh` resets the library in ngspice, makes a warm start through the register port, applies decisions with `mismatch`, `fb_a` and `fb_b` high, arms the dividers after eight mismatching cycles, writes N in lock, and lets a cold start fail with divider A silent. Both print a final `N passed, N failed` line and exit non-zero on any failure.

`bench/reset.sh` runs `tb/reset_tb.sv` in Icarus. It releases `rst_n` at six points between REF edges, starts the loop cold, warm or not at all, and samples every output bit twice a cycle for 400 cycles after each release. It prints `unknown_outputs`, the number of X or Z bit samples, and fails if the simulation does not run or if the count saw no unknown output before the first reset.
