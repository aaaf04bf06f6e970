* detector noise at the bias point of its decision
* The script writes noise_cells.inc in the run folder with the corner's header, netlist and load inverter.
.include noise_cells.inc
.options method=trap
.param level=0.9

Vdd vdd 0 {vdd}
Vss vss 0 0

* REF held high, the latch evaluating; the pin resistor is noiseless because it stands for the
* source outside the IP
Vref ref_source 0 dc {vdd}
Rref ref_source ref_pin 50 noisy=0
Xrefbuf vdd vss ref_pin clk refbuf
Xref_divider_a vdd vss clk ref_load_a load_inverter wn=0.84 wp=0.84
Xref_divider_b vdd vss clk ref_load_b load_inverter wn=0.84 wp=0.84
Xref_logic vdd vss clk ref_load_logic load_inverter wn=0.65 wp=1

* divider output held where the true and complement split cross
Vin_hold in 0 dc {level} ac 1
Cwire in 0 10f
Xcompare vdd vss in compare_load load_inverter
Xfbsplit vdd vss in split split_b fbsplit
Xdetector vdd vss clk split split_b early late detector

* mid-integration state: both pair drains held halfway down the 30 % fall that starts the latch,
* the latch outputs still at their precharge level; each drain's current is sensed through a
* noiseless 1 ohm transresistance
Vhold_in xdetector.drain_in 0 dc {0.85*vdd}
Vhold_inb xdetector.drain_inb 0 dc {0.85*vdd}
Vhold_out xdetector.out_in 0 dc {vdd}
Vhold_outb xdetector.out_inb 0 dc {vdd}
Hsense_in sense_in 0 Vhold_in 1
Hsense_inb sense_inb 0 Vhold_inb 1

* the other loop's detector and the sampler as loads
Xdetector_b vdd vss clk in_b inb_b early_b late_b detector
Vquiet_b in_b 0 0
Vquiet_bb inb_b 0 {vdd}
Xsampler vdd vss early late early_b late_b slow fast disagree sampler
Xslow_load vdd vss slow slow_load load_inverter wn=0.65 wp=1
Xfast_load vdd vss fast fast_load load_inverter wn=0.65 wp=1
Xdisagree_load vdd vss disagree disagree_load load_inverter wn=0.65 wp=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* find the split's crossing
dc Vin_hold 0 2 0.002
let difference = v(split) - v(split_b)
meas dc crossing when difference=0
echo "crossing_v: $&crossing"

* input-referred noise of the differential drain current at the crossing
alterparam level = $&crossing
reset
noise v(sense_in, sense_inb) Vin_hold dec 10 10k 20g
setplot previous
wrdata noise_detector_input.txt inoise_spectrum
.endc
.end
