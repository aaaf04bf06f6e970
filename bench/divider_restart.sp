* divider restart against the capture clock edge
* divider.sh writes restart_circuit.inc with the corner's cells, the supplies, the DCO at its top code
* and the stand-in load inverter.
.include restart_circuit.inc
* Device bypass is off here. It moves the DCO period between the two runs by up to 0.6 ps at
* ff -55 C, which would walk the last aims through a whole period.
.options method=trap klu

* the DCO's other loads: divider B's clock input and the divide-by-2
Xclock_b vdd vss dco_out clock_b load_inverter wn=0.84 wp=1.68
Xclock_half vdd vss dco_out clock_half load_inverter wn=1 wp=2

* modulus 19 and arm from logic-like levels through 1 kohm
Vn0 n0_source 0 {vdd}
Vn1 n1_source 0 {vdd}
Vn2 n2_source 0 0
Vn3 n3_source 0 0
Vn4 n4_source 0 {vdd}
Rn0 n0_source n0 1k
Rn1 n1_source n1 1k
Rn2 n2_source n2 1k
Rn3 n3_source n3 1k
Rn4 n4_source n4 1k
Varm arm_source 0 {vdd}
Rarm arm_source arm 1k

* REF phase against the capture clock at the divider (ps, positive when REF comes after ck rises)
* The 1 ps steps come first, where the DCO has drifted least from the period that the first runs
* measured, and cover the window in which the capture changes edge at every corner. They climb
* from -14 ps and fall from +16 ps in turn, because the period moves by a few hundredths of a
* picosecond with the restarts, and a drift that holds one of the two series in place still lets
* the other cross the window. At ff the phases beyond 240 ps fall on the other side of the next
* edge, so the four from -90 to -220 ps give the output delay at every corner.
.param phase1=-14 phase2=16 phase3=-13 phase4=15 phase5=-12 phase6=14
.param phase7=-11 phase8=13 phase9=-10 phase10=12 phase11=-9 phase12=11
.param phase13=-8 phase14=10 phase15=-7 phase16=9 phase17=-6 phase18=8
.param phase19=-5 phase20=7 phase21=-4 phase22=6 phase23=-3 phase24=5
.param phase25=-2 phase26=4 phase27=-1 phase28=3 phase29=0 phase30=2
.param phase31=1 phase32=-30 phase33=-24 phase34=-18 phase35=18 phase36=24
.param phase37=30 phase38=-280 phase39=-220 phase40=-190 phase41=-150 phase42=-90
.param phase43=-55 phase44=45 phase45=60 phase46=120 phase47=200 phase48=270

* Restart k aims REF at the capture clock edge 27k periods after ck0. The count is near 11 there
* (bit 3 set), and the next output of the last restart is still 8 periods away.
.param ck0=1 period=1 lead=0 spacing=27
.param probe=2n high=3n
.func tref(k, phase) {ck0 + k*spacing*period + phase*1p - lead - 50p}

* REF pin, 100 ps edges through 50 ohm; the probe edge at 2 ns gives the buffer delay
Vref ref_source 0 pwl(0 0 {probe} 0 {probe+100p} {vdd} {probe+high} {vdd} {probe+high+100p} 0
+ {tref(1,phase1)} 0 {tref(1,phase1)+100p} {vdd} {tref(1,phase1)+high} {vdd} {tref(1,phase1)+high+100p} 0
+ {tref(2,phase2)} 0 {tref(2,phase2)+100p} {vdd} {tref(2,phase2)+high} {vdd} {tref(2,phase2)+high+100p} 0
+ {tref(3,phase3)} 0 {tref(3,phase3)+100p} {vdd} {tref(3,phase3)+high} {vdd} {tref(3,phase3)+high+100p} 0
+ {tref(4,phase4)} 0 {tref(4,phase4)+100p} {vdd} {tref(4,phase4)+high} {vdd} {tref(4,phase4)+high+100p} 0
+ {tref(5,phase5)} 0 {tref(5,phase5)+100p} {vdd} {tref(5,phase5)+high} {vdd} {tref(5,phase5)+high+100p} 0
+ {tref(6,phase6)} 0 {tref(6,phase6)+100p} {vdd} {tref(6,phase6)+high} {vdd} {tref(6,phase6)+high+100p} 0
+ {tref(7,phase7)} 0 {tref(7,phase7)+100p} {vdd} {tref(7,phase7)+high} {vdd} {tref(7,phase7)+high+100p} 0
+ {tref(8,phase8)} 0 {tref(8,phase8)+100p} {vdd} {tref(8,phase8)+high} {vdd} {tref(8,phase8)+high+100p} 0
+ {tref(9,phase9)} 0 {tref(9,phase9)+100p} {vdd} {tref(9,phase9)+high} {vdd} {tref(9,phase9)+high+100p} 0
+ {tref(10,phase10)} 0 {tref(10,phase10)+100p} {vdd} {tref(10,phase10)+high} {vdd} {tref(10,phase10)+high+100p} 0
+ {tref(11,phase11)} 0 {tref(11,phase11)+100p} {vdd} {tref(11,phase11)+high} {vdd} {tref(11,phase11)+high+100p} 0
+ {tref(12,phase12)} 0 {tref(12,phase12)+100p} {vdd} {tref(12,phase12)+high} {vdd} {tref(12,phase12)+high+100p} 0
+ {tref(13,phase13)} 0 {tref(13,phase13)+100p} {vdd} {tref(13,phase13)+high} {vdd} {tref(13,phase13)+high+100p} 0
+ {tref(14,phase14)} 0 {tref(14,phase14)+100p} {vdd} {tref(14,phase14)+high} {vdd} {tref(14,phase14)+high+100p} 0
+ {tref(15,phase15)} 0 {tref(15,phase15)+100p} {vdd} {tref(15,phase15)+high} {vdd} {tref(15,phase15)+high+100p} 0
+ {tref(16,phase16)} 0 {tref(16,phase16)+100p} {vdd} {tref(16,phase16)+high} {vdd} {tref(16,phase16)+high+100p} 0
+ {tref(17,phase17)} 0 {tref(17,phase17)+100p} {vdd} {tref(17,phase17)+high} {vdd} {tref(17,phase17)+high+100p} 0
+ {tref(18,phase18)} 0 {tref(18,phase18)+100p} {vdd} {tref(18,phase18)+high} {vdd} {tref(18,phase18)+high+100p} 0
+ {tref(19,phase19)} 0 {tref(19,phase19)+100p} {vdd} {tref(19,phase19)+high} {vdd} {tref(19,phase19)+high+100p} 0
+ {tref(20,phase20)} 0 {tref(20,phase20)+100p} {vdd} {tref(20,phase20)+high} {vdd} {tref(20,phase20)+high+100p} 0
+ {tref(21,phase21)} 0 {tref(21,phase21)+100p} {vdd} {tref(21,phase21)+high} {vdd} {tref(21,phase21)+high+100p} 0
+ {tref(22,phase22)} 0 {tref(22,phase22)+100p} {vdd} {tref(22,phase22)+high} {vdd} {tref(22,phase22)+high+100p} 0
+ {tref(23,phase23)} 0 {tref(23,phase23)+100p} {vdd} {tref(23,phase23)+high} {vdd} {tref(23,phase23)+high+100p} 0
+ {tref(24,phase24)} 0 {tref(24,phase24)+100p} {vdd} {tref(24,phase24)+high} {vdd} {tref(24,phase24)+high+100p} 0
+ {tref(25,phase25)} 0 {tref(25,phase25)+100p} {vdd} {tref(25,phase25)+high} {vdd} {tref(25,phase25)+high+100p} 0
+ {tref(26,phase26)} 0 {tref(26,phase26)+100p} {vdd} {tref(26,phase26)+high} {vdd} {tref(26,phase26)+high+100p} 0
+ {tref(27,phase27)} 0 {tref(27,phase27)+100p} {vdd} {tref(27,phase27)+high} {vdd} {tref(27,phase27)+high+100p} 0
+ {tref(28,phase28)} 0 {tref(28,phase28)+100p} {vdd} {tref(28,phase28)+high} {vdd} {tref(28,phase28)+high+100p} 0
+ {tref(29,phase29)} 0 {tref(29,phase29)+100p} {vdd} {tref(29,phase29)+high} {vdd} {tref(29,phase29)+high+100p} 0
+ {tref(30,phase30)} 0 {tref(30,phase30)+100p} {vdd} {tref(30,phase30)+high} {vdd} {tref(30,phase30)+high+100p} 0
+ {tref(31,phase31)} 0 {tref(31,phase31)+100p} {vdd} {tref(31,phase31)+high} {vdd} {tref(31,phase31)+high+100p} 0
+ {tref(32,phase32)} 0 {tref(32,phase32)+100p} {vdd} {tref(32,phase32)+high} {vdd} {tref(32,phase32)+high+100p} 0
+ {tref(33,phase33)} 0 {tref(33,phase33)+100p} {vdd} {tref(33,phase33)+high} {vdd} {tref(33,phase33)+high+100p} 0
+ {tref(34,phase34)} 0 {tref(34,phase34)+100p} {vdd} {tref(34,phase34)+high} {vdd} {tref(34,phase34)+high+100p} 0
+ {tref(35,phase35)} 0 {tref(35,phase35)+100p} {vdd} {tref(35,phase35)+high} {vdd} {tref(35,phase35)+high+100p} 0
+ {tref(36,phase36)} 0 {tref(36,phase36)+100p} {vdd} {tref(36,phase36)+high} {vdd} {tref(36,phase36)+high+100p} 0
+ {tref(37,phase37)} 0 {tref(37,phase37)+100p} {vdd} {tref(37,phase37)+high} {vdd} {tref(37,phase37)+high+100p} 0
+ {tref(38,phase38)} 0 {tref(38,phase38)+100p} {vdd} {tref(38,phase38)+high} {vdd} {tref(38,phase38)+high+100p} 0
+ {tref(39,phase39)} 0 {tref(39,phase39)+100p} {vdd} {tref(39,phase39)+high} {vdd} {tref(39,phase39)+high+100p} 0
+ {tref(40,phase40)} 0 {tref(40,phase40)+100p} {vdd} {tref(40,phase40)+high} {vdd} {tref(40,phase40)+high+100p} 0
+ {tref(41,phase41)} 0 {tref(41,phase41)+100p} {vdd} {tref(41,phase41)+high} {vdd} {tref(41,phase41)+high+100p} 0
+ {tref(42,phase42)} 0 {tref(42,phase42)+100p} {vdd} {tref(42,phase42)+high} {vdd} {tref(42,phase42)+high+100p} 0
+ {tref(43,phase43)} 0 {tref(43,phase43)+100p} {vdd} {tref(43,phase43)+high} {vdd} {tref(43,phase43)+high+100p} 0
+ {tref(44,phase44)} 0 {tref(44,phase44)+100p} {vdd} {tref(44,phase44)+high} {vdd} {tref(44,phase44)+high+100p} 0
+ {tref(45,phase45)} 0 {tref(45,phase45)+100p} {vdd} {tref(45,phase45)+high} {vdd} {tref(45,phase45)+high+100p} 0
+ {tref(46,phase46)} 0 {tref(46,phase46)+100p} {vdd} {tref(46,phase46)+high} {vdd} {tref(46,phase46)+high+100p} 0
+ {tref(47,phase47)} 0 {tref(47,phase47)+100p} {vdd} {tref(47,phase47)+high} {vdd} {tref(47,phase47)+high+100p} 0
+ {tref(48,phase48)} 0 {tref(48,phase48)+100p} {vdd} {tref(48,phase48)+high} {vdd} {tref(48,phase48)+high+100p} 0)
Rref ref_source ref_pin 50
Xrefbuf vdd vss ref_pin refb refbuf
Xref_divider_b vdd vss refb ref_load_b load_inverter wn=0.84 wp=0.84
Xref_logic vdd vss refb ref_load_logic load_inverter wn=0.65 wp=1

* divider and its next stages, as in the loop
Xdiv vdd vss dco_out refb arm n0 n1 n2 n3 n4 fb divider
Xfbsplit vdd vss fb fbt fbb fbsplit
Xdetector vdd vss refb fbt fbb early late detector

.control
set wr_singlescale
set wr_vecnames
setplot const
let lead_s = 0
let period_s = 0
let ck_s = 0

* measure the buffer delay, the period and a capture clock edge with the probe edge alone
* The DCO's period settles over its first 80 ns after enable. At ss with 2.6 um units a period taken
* from edge 20 was 0.2 ps long and walked the aims 6 ps a restart. Both runs take it over four
* whole counts from edge 77, which keeps the count at the first aim where edge 20 left it. 170 ns
* holds edge 153 down to about 950 MHz, below the extracted DCO's top at ss, -55 C and 1.71 V.
save refb xdiv.ck half_node
tran 20p 170n
meas tran probe_refb when v(refb)=v(half_node) rise=1
meas tran ck_first when v(xdiv.ck)=v(half_node) rise=77
meas tran ck_last when v(xdiv.ck)=v(half_node) rise=153
let const.lead_s = probe_refb - 2.05n
let const.period_s = (ck_last - ck_first)/76
let const.ck_s = ck_first
destroy all
echo "restart_lead_s: $&lead_s"
alterparam ck0 = $&ck_s
alterparam period = $&period_s
alterparam lead = $&lead_s
reset

* measure the period and the clock edge again with the first restarts in place
* The restarts lengthen the DCO period. At ff a period taken with the probe edge alone was 0.1 ps
* short and walked the aims 3 ps a restart.
save xdiv.ck half_node
tran 20p 170n
meas tran ck_first when v(xdiv.ck)=v(half_node) rise=77
meas tran ck_last when v(xdiv.ck)=v(half_node) rise=153
let const.period_s = (ck_last - ck_first)/76
let const.ck_s = ck_first
destroy all
echo "restart_period_s: $&period_s"
alterparam ck0 = $&ck_s
alterparam period = $&period_s
let tstop = ck_s + 49*27*period_s
reset

* restart once at every phase
save refb xdiv.ck fb xdiv.ckn xdiv.force
tran 20p $&tstop
wrdata restart.txt v(refb) v(xdiv.ck) v(fb) v(xdiv.ckn) v(xdiv.force)
echo "restart_stop_s: $&tstop"
.endc
.end
