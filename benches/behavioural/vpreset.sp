* control-voltage preset, behavioural
.subckt vpreset vdd vss pre psel1 psel0 vctrl c1
btap tap vss v = v(vdd, vss) * (v(psel1) > 0.35 ? 0.45 : (v(psel0) > 0.35 ? 0.35 : 0.25)) / 0.7
sv tap vctrl pre vss switch
sc tap c1 pre vss switch
.model switch sw(vt=0.35 vh=0.01 ron=500 roff=1e12)
.ends vpreset
