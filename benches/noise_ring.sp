legpll noise bench: drain noise of a ring stage at bias points of one cycle
.include header.spice
.include cells.spice

.param inp=0 inn=0 outp=0 outn=0 tail=0.44

* Every terminal of the stage is held, so each device's drain noise into outp flows into vout.
vdd vdd 0 {vdd}
vinp inp 0 {inp}
vinn inn 0 {inn}
voutn outn 0 {outn}
vtail tail 0 {tail}
vsense outp outx 0
vout outx 0 {outp}
hsense sense 0 vsense 1
rsense sense 0 1meg
vin in 0 0 ac 1
xcell vdd 0 inp inn outp outn tail vco_cell

* State the slvt models' flicker parameters after the analysis, when they are set up; the model
* cards give none.
.control
option sparse
noise v(sense) vin lin 1 1meg 1meg 1
showmod n.xcell.nmainn1 : noia noib noic ef em
showmod n.xcell.nmainp1 : noia noib noic ef em
setplot noise1
set filetype=ascii
write noise_ring.raw all
.endc
.end
