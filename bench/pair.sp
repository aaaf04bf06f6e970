* feedback pair switching points
* The script writes pair_cells.inc in the run folder with the corner's header and netlist.
.include pair_cells.inc
* The KLU solver and device bypass halve the run time, as in the divider testbench.
.options method=trap bypass=1 klu

.subckt load_inverter vdd vss a y wn=0.42 wp=0.84
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* REF source start, moved by the search below
.param ref_time=9.55n

Vdd vdd 0 {vdd}
Vss vss 0 0

* DCO-like clock at 1 GHz: ring-node edges through 500 ohm into a copy of the DCO's output
* buffer and its 30 fF wire
Vring ring_source 0 pulse(0 {vdd} 0.3n 80p 80p 420p 1n)
Rring ring_source ring 500
Xbuffer_in vdd vss ring buffer load_inverter wn=1.5 wp=3
Xbuffer_out vdd vss buffer dco_out load_inverter wn=4 wp=8
Cwire_dco dco_out 0 30f

* the DCO's other loads: compare and divide-by-2 clock inputs
Xclock_compare vdd vss dco_out clock_compare load_inverter wn=1 wp=2
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus 10 and arm low, each divider on its own lines from logic-like sources through 1 kohm
* Modulus 10 brings the first output edge 9.7 ns after the start, half the time that 20 takes.
* The rising output edge takes the same path from the window flop at every even modulus.
Vhigh line_high 0 {vdd}
Vlow line_low 0 0
Rn0_a line_low n0_a 1k
Rn1_a line_high n1_a 1k
Rn2_a line_low n2_a 1k
Rn3_a line_high n3_a 1k
Rn4_a line_low n4_a 1k
Rarm_a line_low arm_a 1k
Rn0_b line_low n0_b 1k
Rn1_b line_high n1_b 1k
Rn2_b line_low n2_b 1k
Rn3_b line_high n3_b 1k
Rn4_b line_low n4_b 1k
Rarm_b line_low arm_b 1k

* REF pin, 100 ps edges through 50 ohm, and the REF buffer with the logic's clock input
Vref ref_source 0 pulse(0 {vdd} {ref_time} 100p 100p 9.9n 20n)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf
Xref_logic vdd vss refb ref_load_logic load_inverter wn=0.65 wp=1

* loop A: divider, split, detector and the compare input
Xdivider_a vdd vss dco_out refb arm_a n0_a n1_a n2_a n3_a n4_a fb_a divider
Xsplit_a vdd vss fb_a true_a complement_a fbsplit
Xdetector_a vdd vss refb true_a complement_a early_a late_a detector
Xcompare_a vdd vss fb_a compare_a load_inverter

* loop B
Xdivider_b vdd vss dco_out refb arm_b n0_b n1_b n2_b n3_b n4_b fb_b divider
Xsplit_b vdd vss fb_b true_b complement_b fbsplit
Xdetector_b vdd vss refb true_b complement_b early_b late_b detector
Xcompare_b vdd vss fb_b compare_b load_inverter

* sampler, each output on a logic input
Xsampler vdd vss early_a late_a early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1

.control
* Make the search state before the first run, so that it outlasts every run
let half = 0
let period = 0
let clock_edge = 0
let ref_delay = 0
let centre = 0
let trial = 0
let probes = 0
let stage = 0
let unclear = 0
let step_apart = 0
let delay_a = 0
let delay_b = 0
let low_a = 0
let high_a = 0
let low_found_a = 0
let high_found_a = 0
let low_phase_a = 0
let high_phase_a = 0
let low_lead_a = 0
let high_lead_a = 0
let low_b = 0
let high_b = 0
let low_found_b = 0
let high_found_b = 0
let low_phase_b = 0
let high_phase_b = 0
let low_lead_b = 0
let high_lead_b = 0

* Search the REF start at which each detector flips
* The first run places REF near the feedback edges and measures the DCO edge behind them and
* the REF buffer's delay. The next runs put REF 20 ps on either side of divider A's edge, 150 ps
* out where a loop has not flipped, then halve the wider of the two loops' brackets until both
* are under 0.5 ps. Each run gives both loops' decisions 1.2 ns after REF. The DCO clock does not
* depend on REF, so its edge is taken from the first run.
while probes lt 30
  if stage eq 3
    if high_found_a * high_found_b gt 0
      let stage = 4
    end
  end
  if stage eq 4
    if low_found_a * low_found_b gt 0
      let stage = 5
    end
  end
  if stage eq 5
    if low_found_a * high_found_a * low_found_b * high_found_b eq 0
      break
    end
    if (high_a - low_a lt 0.5p) * (high_b - low_b lt 0.5p) gt 0
      break
    end
    let trial = (low_a + high_a) / 2
    if high_b - low_b gt high_a - low_a
      let trial = (low_b + high_b) / 2
    end
  end
  if stage eq 0
    let trial = 9.55n
  end
  if stage eq 1
    let trial = centre + 20p
  end
  if stage eq 2
    let trial = centre - 20p
  end
  if stage eq 3
    let trial = centre + 150p
  end
  if stage eq 4
    let trial = centre - 150p
  end
  alterparam ref_time = $&trial
  reset
  tran 1p 11.3n 0 20p
  let half = v(vdd)[0] / 2
  meas tran ref_edge when v(refb)=$&half rise=1
  meas tran edge_a when v(fb_a)=$&half rise=1 td=5n
  meas tran edge_b when v(fb_b)=$&half rise=1 td=5n
  let read_time = ref_edge + 1.2n
  meas tran early_a_level find v(early_a) at=$&read_time
  meas tran late_a_level find v(late_a) at=$&read_time
  meas tran early_b_level find v(early_b) at=$&read_time
  meas tran late_b_level find v(late_b) at=$&read_time
  if stage eq 0
    meas tran first_clock when v(dco_out)=$&half rise=1
    meas tran last_clock when v(dco_out)=$&half rise=9
    let period = (last_clock - first_clock) / 8
    let clock_edge = first_clock + floor((edge_a - first_clock) / period) * period
    let ref_delay = ref_edge - trial
    let centre = edge_a - ref_delay
    let delay_a = edge_a - clock_edge
    let delay_b = edge_b - clock_edge
    let step_apart = abs(edge_a - edge_b) gt period / 2
  end
  let phase = ref_edge - clock_edge
  let lead_a = ref_edge - edge_a
  let lead_b = ref_edge - edge_b
  let decision_a = early_a_level gt late_a_level
  let decision_b = early_b_level gt late_b_level
  let unclear = unclear + (abs(early_a_level - late_a_level) lt half) + (abs(early_b_level - late_b_level) lt half)
  let phase_ps = phase * 1e12
  echo "probe: $&probes $&phase_ps $&decision_a $&decision_b"

  * Narrow each loop's bracket; a later REF finds the feedback edge earlier
  if decision_a gt 0
    if (high_found_a eq 0) + (trial lt high_a) gt 0
      let high_a = trial
      let high_phase_a = phase
      let high_lead_a = lead_a
      let high_found_a = 1
    end
  else
    if (low_found_a eq 0) + (trial gt low_a) gt 0
      let low_a = trial
      let low_phase_a = phase
      let low_lead_a = lead_a
      let low_found_a = 1
    end
  end
  if decision_b gt 0
    if (high_found_b eq 0) + (trial lt high_b) gt 0
      let high_b = trial
      let high_phase_b = phase
      let high_lead_b = lead_b
      let high_found_b = 1
    end
  else
    if (low_found_b eq 0) + (trial gt low_b) gt 0
      let low_b = trial
      let low_phase_b = phase
      let low_lead_b = lead_b
      let low_found_b = 1
    end
  end

  let probes = probes + 1
  if stage lt 5
    let stage = stage + 1
  end
end

* Report both loops
let found = low_found_a * high_found_a * low_found_b * high_found_b
let inverted = (low_a gt high_a) + (low_b gt high_b)
let switch_a = (low_phase_a + high_phase_a) / 2
let switch_b = (low_phase_b + high_phase_b) / 2
let lead_a = (low_lead_a + high_lead_a) / 2
let lead_b = (low_lead_b + high_lead_b) / 2
let bracket_a = high_phase_a - low_phase_a
let bracket_b = high_phase_b - low_phase_b
echo "probes: $&probes"
echo "found: $&found"
echo "inverted: $&inverted"
echo "unclear: $&unclear"
echo "step_apart: $&step_apart"
echo "delay_a_s: $&delay_a"
echo "delay_b_s: $&delay_b"
echo "switch_a_s: $&switch_a"
echo "switch_b_s: $&switch_b"
echo "lead_a_s: $&lead_a"
echo "lead_b_s: $&lead_b"
echo "bracket_a_s: $&bracket_a"
echo "bracket_b_s: $&bracket_b"
.endc
.end
