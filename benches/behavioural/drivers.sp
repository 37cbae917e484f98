* bench drivers, behavioural
* The behavioural blocks' XSPICE devices set trtol to 1 for the whole deck, and under it the
* transistor drivers hold the step near 0.02 ps through every bridge edge. The loop's 14 ns
* alignment deck took 210 s of CPU at tt with them and under 3 s with these.

* static code bit: the level, inside the supply
.subckt codebit vdd vss level out strength=1
bout out vss v = min(max(v(level, vss), 0), v(vdd, vss))
.ends codebit

* code bit from a level that ramps up with the supplies
.subckt codelevel vdd vss out level=0 ramp=100p strength=1 start=0
Vlevel in vss pwl(0 {start*level*vdd} {ramp} {level*vdd})
Xbit vdd vss in out codebit strength={strength}
.ends codelevel

* reference chain: the source edge without the buffers' delay
.subckt refchain vdd vss source out
bout out vss v = min(max(v(source, vss), 0), v(vdd, vss))
.ends refchain
