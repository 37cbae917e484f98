legpll noise bench: the tap buffer's output stage held half way through an edge
.include header.spice
.include cells.spice

* The input sits at a rail of the ring's swing, so one output device drives the edge; out is held at
* half the supply and its current sensed.
.param level=0
vdd vdd 0 {vdd}
vring in 0 {level}
xbuf vdd 0 in outd outbuf
vsense outd out 0
vout out 0 {vdd/2}
hsense sense 0 vsense 1
rsense sense 0 1meg
vin ac 0 0 ac 1

.control
option sparse
op
print i(vsense)
noise v(sense) vin lin 1 1g 1g 1
setplot noise1
set filetype=ascii
write noise_edge.raw all
.endc
.end
