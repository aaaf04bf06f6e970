* DCO ring with one coarse row, frequency

* corner.spice holds the kit's models (with sw_fox_cap), .temp and the param vdd;
* dut.spice defines dco_ring_column_dut as the schematic, the estimate or the extraction
.include corner.spice
.include dut.spice
.options method=trap
.param coarse=0

* supply, enable and the coarse line behind its driver's resistance
Vsupply vdd 0 {vdd}
Ven en_source 0 pulse(0 {vdd} 100p 50p 50p 1 2)
Ren en_source en 1k
Vcoarse coarse3_source 0 {coarse*vdd}
Rcoarse coarse3_source coarse3 150

Xdut vdd 0 en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3 dco_ring_column_dut

* 4 ps steps are 50 a cycle up to 5 GHz
.tran 4p 50n 0 4p
.save v(ring1)

* average 20 cycles after 5 to settle
.meas tran t_first when v(ring1)='vdd/2' rise=6
.meas tran t_last when v(ring1)='vdd/2' rise=26
.meas tran f_mhz param='20/(t_last-t_first)/1e6'

.end
