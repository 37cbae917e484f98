* area test, an instance of a subcircuit that is not there
.subckt top vdd vss a
Xnone vdd vss a nowhere
.ends top
