* detector switching points with the loop's own edges
* The script writes model_cells.inc in the run folder with the corner's header, netlist and load inverter.
.include model_cells.inc
.options method=trap bypass=1 klu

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

* the divide-by-2 clock input, the DCO's fourth load beside the dividers and the compare block
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus 10, arm and clear low, each line from a logic-like source through 1 kohm
* Modulus 10 brings the first output edge about 9.7 ns after the start. The rising output edge
* takes the same path from the window flop at every even modulus, N = 20 in the locked run too.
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
Rclear line_low clear 1k

* REF pin, 100 ps edges through 50 ohm as in the locked run, the REF buffer and the logic's input
Vref ref_source 0 pulse(0 {vdd} {ref_time} 100p 100p 9.9n 20n)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf
Xref_logic vdd vss refb ref_load_logic load_inverter wn=0.65 wp=1

* both loops' dividers, splits and detectors, the compare block and the logic's inputs
Xdivider_a vdd vss dco_out refb arm_a n0_a n1_a n2_a n3_a n4_a fb_a divider
Xdivider_b vdd vss dco_out refb arm_b n0_b n1_b n2_b n3_b n4_b fb_b divider
Xcompare vdd vss dco_out fb_a fb_b clear mismatch compare
Xsplit_a vdd vss fb_a true_a complement_a fbsplit
Xsplit_b vdd vss fb_b true_b complement_b fbsplit
Xdetector_a vdd vss refb true_a complement_a early_a late_a detector
Xdetector_b vdd vss refb true_b complement_b early_b late_b detector
Xfb_logic_a vdd vss fb_a fb_load_a load_inverter wn=0.65 wp=1
Xfb_logic_b vdd vss fb_b fb_load_b load_inverter wn=0.65 wp=1
Xmismatch_load vdd vss mismatch mismatch_load load_inverter wn=0.65 wp=1

* sampler, each output on a logic input
Xsampler vdd vss early_a late_a early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1

.control
* Make the search state before the first run, so that it outlasts every run
let half = 0
let ref_delay = 0
let centre = 0
let stop_time = 11.6n
let trial = 0
let probes = 0
let unclear = 0
let step_apart = 0
let early_ref_a = 0
let late_ref_a = 0
let early_found_a = 0
let late_found_a = 0
let early_phase_a = 0
let late_phase_a = 0
let early_ref_b = 0
let late_ref_b = 0
let early_found_b = 0
let late_found_b = 0
let early_phase_b = 0
let late_phase_b = 0

* Search the REF start at which each detector flips
* The first run places REF near the feedback edges and measures the REF buffer's delay. The next
* two put REF 150 ps either side of divider A's edge, then the wider of the two loops' brackets is
* halved until both are under 0.5 ps. A later REF sees the feedback earlier, so it decides early.
* Each run reads both detectors 1.5 ns after REF at the detectors.
* The maximum step stays off the 1 ns clock grid, because steps that add up exactly to the distance
* between two breakpoints can stop just short of the second and abort the run.
while probes lt 24
  if probes gt 2
    if early_found_a * late_found_a * early_found_b * late_found_b eq 0
      break
    end
    if (late_phase_a - early_phase_a lt 0.5p) * (late_phase_b - early_phase_b lt 0.5p) gt 0
      break
    end
    let trial = (early_ref_a + late_ref_a) / 2
    if late_phase_b - early_phase_b gt late_phase_a - early_phase_a
      let trial = (early_ref_b + late_ref_b) / 2
    end
  end
  if probes eq 0
    let trial = 9.55n
  end
  if probes eq 1
    let trial = centre + 150p
  end
  if probes eq 2
    let trial = centre - 150p
  end
  alterparam ref_time = $&trial
  reset
  tran 1p $&stop_time 0 4.73p
  let half = v(vdd)[0] / 2
  meas tran ref_edge when v(refb)=$&half rise=1
  meas tran edge_a when v(fb_a)=$&half rise=1 td=5n
  meas tran edge_b when v(fb_b)=$&half rise=1 td=5n
  let read_time = ref_edge + 1.5n
  meas tran early_a_level find v(early_a) at=$&read_time
  meas tran late_a_level find v(late_a) at=$&read_time
  meas tran early_b_level find v(early_b) at=$&read_time
  meas tran late_b_level find v(late_b) at=$&read_time
  if probes eq 0
    let ref_delay = ref_edge - trial
    let centre = edge_a - ref_delay
    let stop_time = centre + 150p + ref_delay + 1.6n
    let step_apart = abs(edge_a - edge_b) gt 0.5n
  end
  let phase_a = edge_a - ref_edge
  let phase_b = edge_b - ref_edge
  let decision_a = early_a_level gt late_a_level
  let decision_b = early_b_level gt late_b_level
  let unclear = unclear + (abs(early_a_level - late_a_level) lt half) + (abs(early_b_level - late_b_level) lt half)
  let phase_a_ps = phase_a * 1e12
  let phase_b_ps = phase_b * 1e12
  echo "probe: $&probes $&phase_a_ps $&decision_a $&phase_b_ps $&decision_b"

  * Narrow each loop's bracket
  if decision_a gt 0
    if (early_found_a eq 0) + (trial lt early_ref_a) gt 0
      let early_ref_a = trial
      let early_phase_a = phase_a
      let early_found_a = 1
    end
  else
    if (late_found_a eq 0) + (trial gt late_ref_a) gt 0
      let late_ref_a = trial
      let late_phase_a = phase_a
      let late_found_a = 1
    end
  end
  if decision_b gt 0
    if (early_found_b eq 0) + (trial lt early_ref_b) gt 0
      let early_ref_b = trial
      let early_phase_b = phase_b
      let early_found_b = 1
    end
  else
    if (late_found_b eq 0) + (trial gt late_ref_b) gt 0
      let late_ref_b = trial
      let late_phase_b = phase_b
      let late_found_b = 1
    end
  end
  let probes = probes + 1
end

* Report both loops as the model counts them, feedback 50 % after REF 50 % at the detectors
let found = early_found_a * late_found_a * early_found_b * late_found_b
let inverted = (late_ref_a gt early_ref_a) + (late_ref_b gt early_ref_b)
let switch_a = (early_phase_a + late_phase_a) / 2
let switch_b = (early_phase_b + late_phase_b) / 2
let bracket_a = late_phase_a - early_phase_a
let bracket_b = late_phase_b - early_phase_b
echo "probes: $&probes"
echo "found: $&found"
echo "inverted: $&inverted"
echo "unclear: $&unclear"
echo "step_apart: $&step_apart"
echo "ref_delay_s: $&ref_delay"
echo "switch_a_s: $&switch_a"
echo "switch_b_s: $&switch_b"
echo "bracket_a_s: $&bracket_a"
echo "bracket_b_s: $&bracket_b"
.endc
.end
