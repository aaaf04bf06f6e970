* detector integration time and feedback slope
* The script writes noise_cells.inc with the corner's cells and noise_level.inc with .param level,
* the split's crossing.
.include noise_cells.inc
.include noise_level.inc
.options method=trap

Vdd vdd 0 {vdd}
Vss vss 0 0

* the crossing level as a node, so that the control block can read it
Vlevel level_node 0 dc {level}

* REF pin, rising at 1.5 ns and 7.5 ns, 100 ps edges through 50 ohm
Vref ref_source 0 pulse(0 {vdd} 1.5n 100p 100p 2.9n 6n)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin clk refbuf
Xref_divider_a vdd vss clk ref_load_a load_inverter wn=0.84 wp=0.84
Xref_divider_b vdd vss clk ref_load_b load_inverter wn=0.84 wp=0.84
Xref_logic vdd vss clk ref_load_logic load_inverter wn=0.65 wp=1

* divider-like output rising at the second REF edge, as in the switching point search
Vfeedback feedback_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 4n 0 4.1n {vdd} 7.5n {vdd} 7.6n 0)
Rfeedback feedback_source stage_in 1k
Xstage vdd vss stage_in in load_inverter wn=1 wp=2
Cwire in 0 10f
Xcompare vdd vss in compare_load load_inverter
Xfbsplit vdd vss in split split_b fbsplit
Xdetector vdd vss clk split split_b early late detector

Xdetector_b vdd vss clk in_b inb_b early_b late_b detector
Vquiet_b in_b 0 0
Vquiet_bb inb_b 0 {vdd}
Xsampler vdd vss early late early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1

.control
tran 1p 9.5n 0 2p
let half = v(vdd)[0]/2
let level = v(level_node)[0]
let start = 0.7*v(vdd)[0]
meas tran clock_edge when v(clk)=$&half rise=2
meas tran fall_in when v(xdetector.drain_in)=$&start fall=2
meas tran fall_inb when v(xdetector.drain_inb)=$&start fall=2
let edge_rate = deriv(v(in))
meas tran slope find edge_rate when v(in)=$&level rise=2
let first_fall = fall_in
if fall_inb lt fall_in
let first_fall = fall_inb
end
let window = first_fall - clock_edge
echo "window_s: $&window"
echo "slope_v_s: $&slope"
.endc
.end
