* lock detector

.subckt lockdet vdd vss ref fb ldsel1 ldsel0 early late

* window delays
Xrefdelay vdd vss ref ldsel1 ldsel0 ref_delayed ld_delay
Xfbdelay vdd vss fb ldsel1 ldsel0 fb_delayed ld_delay

* sample each clock with the other one delayed
Xlate vdd vss ref_delayed fb late ld_flop
Xearly vdd vss fb_delayed ref early ld_flop

* wire loads
Cref_delayed ref_delayed vss {1f*wl}
Cfb_delayed fb_delayed vss {1f*wl}
.ends lockdet
