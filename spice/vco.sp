* Oscillator level

.subckt vco vdd vss vctrl ivco_ref hold band3 band2 band1 band0 ck0 ck90 ck180 ck270 tap

* ring supply
Xvi vdd vss vctrl ivco_ref hold vtail vco_vi

* ring, crossed at the first stage
Xstage1 vdd vss ring4n ring4p ring1p ring1n vtail vco_cell
Xstage2 vdd vss ring1p ring1n ring2p ring2n vtail vco_cell
Xstage3 vdd vss ring2p ring2n ring3p ring3n vtail vco_cell
Xstage4 vdd vss ring3p ring3n ring4p ring4n vtail vco_cell

* band banks
Xbank1p vdd vss ring1p band3 band2 band1 band0 vco_bank
Xbank1n vdd vss ring1n band3 band2 band1 band0 vco_bank
Xbank2p vdd vss ring2p band3 band2 band1 band0 vco_bank
Xbank2n vdd vss ring2n band3 band2 band1 band0 vco_bank
Xbank3p vdd vss ring3p band3 band2 band1 band0 vco_bank
Xbank3n vdd vss ring3n band3 band2 band1 band0 vco_bank
Xbank4p vdd vss ring4p band3 band2 band1 band0 vco_bank
Xbank4n vdd vss ring4n band3 band2 band1 band0 vco_bank

* quadrature outputs from stages 1 and 3
Xbuf0 vdd vss ring1p ck0 outbuf
Xbuf90 vdd vss ring3p ck90 outbuf
Xbuf180 vdd vss ring1n ck180 outbuf
Xbuf270 vdd vss ring3n ck270 outbuf

* divider tap and equal dummies
Xbuftap vdd vss ring2p tap outbuf
Xdummy2n vdd vss ring2n dummy2n outbuf
Xdummy4p vdd vss ring4p dummy4p outbuf
Xdummy4n vdd vss ring4n dummy4n outbuf

* ring tap wire loads
Cring1p ring1p vss {2f*wl}
Cring1n ring1n vss {2f*wl}
Cring2p ring2p vss {2f*wl}
Cring2n ring2n vss {2f*wl}
Cring3p ring3p vss {2f*wl}
Cring3n ring3n vss {2f*wl}
Cring4p ring4p vss {2f*wl}
Cring4n ring4n vss {2f*wl}

* wire loads between blocks
Cvtail vtail vss {1f*wl}
Cdummy2n dummy2n vss {1f*wl}
Cdummy4p dummy4p vss {1f*wl}
Cdummy4n dummy4n vss {1f*wl}
.ends vco
