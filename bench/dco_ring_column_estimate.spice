* DCO ring with one coarse row, estimated wiring

* The lines below are the estimate lines of ip/dco.spice that fall on this circuit: the ring wiring,
* and the plate, drain vias and ring coupling of bit 3's row on each ring node. Copy them again when
* they change there. CR holds one row's 8.7 um of the met4 spine, because this cell has one row.
.subckt dco_ring_column_estimate vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3
Xcore vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3 dco_ring_column

* capacitance corner of the wire estimates
.param plate_area = {sw_fox_cap > 1.1 ? 16.3e-18 : sw_fox_cap < 0.9 ? 10.2e-18 : 12.37e-18}
.param plate_edge = {sw_fox_cap > 1.1 ? 47.38e-18 : sw_fox_cap < 0.9 ? 36.05e-18 : 40.99e-18}

* ring
CW1 ring1 vss 15f
CW2 ring2 vss 15f
CW3 ring3 vss 15f
CR1 ring1 vss {3.7e-15*sw_fox_cap}
CR2 ring2 vss {3.7e-15*sw_fox_cap}
CR3 ring3 vss {3.7e-15*sw_fox_cap}

* bit 3 on each ring node
CP1_3 bank1_3 vss {plate_area*26.96*2.88 + plate_edge*59.68}
CB1_3 bank1_3 vss {3.2e-15*sw_fox_cap}
CC1_3 ring1 bank1_3 {2e-15*sw_fox_cap}
CP2_3 bank2_3 vss {plate_area*26.96*2.88 + plate_edge*59.68}
CB2_3 bank2_3 vss {3.2e-15*sw_fox_cap}
CC2_3 ring2 bank2_3 {2e-15*sw_fox_cap}
CP3_3 bank3_3 vss {plate_area*26.96*2.88 + plate_edge*59.68}
CB3_3 bank3_3 vss {3.2e-15*sw_fox_cap}
CC3_3 ring3 bank3_3 {2e-15*sw_fox_cap}

* coarse line
CLC3 coarse3 vss {10e-15*sw_fox_cap}
.ends dco_ring_column_estimate
