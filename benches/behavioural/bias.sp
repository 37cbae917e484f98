* bias, behavioural
.subckt bias vdd vss pd icp_ref ivco_ref
bicp icp_ref vss i = {10u/0.7/rscale} * v(vdd, vss) * (v(pd, vss) < v(vdd, vss) / 2 ? 1 : 0)
bivco ivco_ref vss i = 20u * (v(pd, vss) < v(vdd, vss) / 2 ? 1 : 0)
.ends bias
