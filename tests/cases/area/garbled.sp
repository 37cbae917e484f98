* area test, a capacitor with a value the rule does not know
.subckt bad vdd vss a
Cstrange a vss {2p*cscale*wl}
.ends bad
