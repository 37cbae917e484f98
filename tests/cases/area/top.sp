* area test top level
.subckt top vdd vss a y
* two leaves, one of them three times
xleaf1 vdd vss a m leaf
Xleaf2 vdd vss m n leaf
Xleaf3 vdd vss n p leaf
Xother vdd vss p y other
cw_a a vss {1f*wl}
cs_y y vss 20f
.ends top
