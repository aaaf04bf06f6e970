* DCO ring with one coarse column, estimated wiring

* plate_unit is one unit's bottom plate to substrate at the corner's C variant:
* 0.4715 fF typical and 0.5568 fF high-C for a 2.43 um met3 plate
.subckt dco_ring_column_estimate vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3
Xcore vdd vss en coarse3 ring1 ring2 ring3 bank1_3 bank2_3 bank3_3 dco_ring_column

* ring routing
CW1 ring1 vss 15f
CW2 ring2 vss 15f
CW3 ring3 vss 15f

* bottom plates of the eight units on each node
CP1 bank1_3 vss {8*plate_unit}
CP2 bank2_3 vss {8*plate_unit}
CP3 bank3_3 vss {8*plate_unit}
.ends dco_ring_column_estimate
