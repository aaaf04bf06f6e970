* detector switching point as the loop sees it
* The script writes model_cells.inc in the run folder with the corner's header, netlist and load inverter.
.include model_cells.inc
.options method=trap

* feedback source offset against REF, trimmed by the search below
.param offset=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* REF pin, rising at 1.5 ns and 7.5 ns, 100 ps edges through 50 ohm; a short period keeps the
* runs short, and the latch precharges for 3 ns between edges
Vref ref_source 0 pulse(0 {vdd} 1.5n 100p 100p 2.9n 6n)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin clk refbuf

* other REF loads: both dividers' restart inputs and the logic's clock input
Xref_divider_a vdd vss clk ref_load_a load_inverter wn=0.84 wp=0.84
Xref_divider_b vdd vss clk ref_load_b load_inverter wn=0.84 wp=0.84
Xref_logic vdd vss clk ref_load_logic load_inverter wn=0.65 wp=1

* divider-like output: the first edge 1 ns ahead of REF sets the latch early, the second is
* placed by offset; the source falls where the feedback rises
Vfeedback feedback_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4n 0 4.1n {vdd}
+ {7.5n+offset} {vdd} {7.6n+offset} 0)
Rfeedback feedback_source stage_in 1k
Xstage vdd vss stage_in in load_inverter wn=1 wp=2
Cwire in 0 10f
Xcompare vdd vss in compare_load load_inverter
Xfbsplit vdd vss in split split_b fbsplit
Xdetector vdd vss clk split split_b early late detector

* the other loop's detector sees a quiet input, so the sampler holds
Xdetector_b vdd vss clk in_b inb_b early_b late_b detector
Vquiet_b in_b 0 0
Vquiet_bb inb_b 0 {vdd}
Xsampler vdd vss early late early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1

.control
let low = -150e-12
let high = 150e-12
let phase_low = 0
let phase_high = 0
let step = 0

* Each run gives the phase at the detector pins (REF 50 % to feedback 50 %) and the decision
* after the second REF edge, early when the early output is above mid-rail. The largest step
* stays off the REF grid, because steps that add up exactly to the distance between two
* breakpoints can stop just short of the second and abort the run.
while step lt 14
  if step eq 0
    let trial = low
  else
    if step eq 1
      let trial = high
    else
      let trial = (low + high)/2
    end
  end
  alterparam offset = $&trial
  reset
  tran 1p 9.5n 0 4.73p
  let half = v(vdd)[0]/2
  meas tran clock_edge when v(clk)=$&half rise=2
  meas tran feedback_edge when v(in)=$&half rise=2
  meas tran decision find v(early) at=9.3n
  let phase = feedback_edge - clock_edge
  let is_early = decision gt half
  let phase_ps = phase*1e12
  echo "trial: $&step $&phase_ps $&is_early"
  if step eq 0
    if is_early eq 0
      echo "search: not early at the lower end"
      quit 1
    end
    let phase_low = phase
  end
  if step eq 1
    if is_early eq 1
      echo "search: not late at the upper end"
      quit 1
    end
    let phase_high = phase
  end
  if step gt 1
    if is_early eq 1
      let low = trial
      let phase_low = phase
    else
      let high = trial
      let phase_high = phase
    end
  end
  let step = step + 1
end
let switching = (phase_low + phase_high)/2
let bracket = phase_high - phase_low
echo "switch_s: $&switching"
echo "bracket_s: $&bracket"
.endc
.end
