* Calibration counter

.subckt calcount vdd vss clk en q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0

* enable delay and clear pulse
Ned1p endelay1 en vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned1n endelay1 en vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned2p endelay2 endelay1 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned2n endelay2 endelay1 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned3p endelay3 endelay2 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned3n endelay3 endelay2 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned4p endelay4 endelay3 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned4n endelay4 endelay3 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned5p endelay5 endelay4 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned5n endelay5 endelay4 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned6p endelay6 endelay5 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned6n endelay6 endelay5 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned7p endelay7 endelay6 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned7n endelay7 endelay6 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned8p endelay8 endelay7 vdd vdd pmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Ned8n endelay8 endelay7 vss vss nmos_lvt l=30n nfin=1 $ delay stage, sets the clear pulse width
Nclrp1 clrp endelay1 vdd vdd pmos_lvt l=20n nfin=2 $ nor of en and the delayed en
Nclrp2 clear endelay8 clrp vdd pmos_lvt l=20n nfin=2 $ nor of en and the delayed en
Nclrn1 clear endelay1 vss vss nmos_lvt l=20n nfin=1 $ nor of en and the delayed en
Nclrn2 clear endelay8 vss vss nmos_lvt l=20n nfin=1 $ nor of en and the delayed en
Nrsbp resetb clear vdd vdd pmos_lvt l=20n nfin=3 $ drives ten nand inputs
Nrsbn resetb clear vss vss nmos_lvt l=20n nfin=3 $ drives ten nand inputs
Nrstp reset resetb vdd vdd pmos_lvt l=20n nfin=3 $ drives ten nor inputs and the first stage clear
Nrstn reset resetb vss vss nmos_lvt l=20n nfin=3 $ drives ten nor inputs and the first stage clear

* clock gate, enable latched while clk is low
Nckbp clkb clk vdd vdd pmos_lvt l=20n nfin=1 $ latch clock phase, light load on the tap
Nckbn clkb clk vss vss nmos_lvt l=20n nfin=1 $ latch clock phase, light load on the tap
Nglin latch clkb endelay8 vss nmos_lvt l=20n nfin=1 $ latch input gate
Nglip latch clk endelay8 vdd pmos_lvt l=20n nfin=1 $ latch input gate
Nglfp latchb latch vdd vdd pmos_lvt l=20n nfin=1 $ latch loop
Nglfn latchb latch vss vss nmos_lvt l=20n nfin=1 $ latch loop
Nglwp latchf latchb vdd vdd pmos_lvt l=40n nfin=1 $ weak latch keeper
Nglwn latchf latchb vss vss nmos_lvt l=40n nfin=1 $ weak latch keeper
Nglkn latch clk latchf vss nmos_lvt l=20n nfin=1 $ keeper gate, closed while sampling
Nglkp latch clkb latchf vdd pmos_lvt l=20n nfin=1 $ keeper gate, closed while sampling
Ngnp1 gateb clk vdd vdd pmos_lvt l=20n nfin=2 $ nand of clk and the latched enable
Ngnp2 gateb latch vdd vdd pmos_lvt l=20n nfin=2 $ nand of clk and the latched enable
Ngnn1 gateb clk gates vss nmos_lvt l=20n nfin=2 $ nand stack
Ngnn2 gates latch vss vss nmos_lvt l=20n nfin=2 $ nand stack
Ngckp gclk gateb vdd vdd pmos_lvt l=20n nfin=2 $ drives the first stage clock
Ngckn gclk gateb vss vss nmos_lvt l=20n nfin=2 $ drives the first stage clock

* bit 0, TSPC toggle with a keeper
Nt1pd tpc out0 vdd vdd pmos_lvt l=20n nfin=2 $ input, matched to the clocked device
Nt1pc tx gclk tpc vdd pmos_lvt l=20n nfin=2 $ clocked pull-up, next to the dynamic node
Nt1n tx out0 vss vss nmos_lvt l=20n nfin=1 $ input pull-down
* The precharge device is regular Vt. An lvt device leaked ty up past the output stage's threshold
* about 40 ns after the tap stopped high with en asserted at ff_hot, and bit 0 flipped.
Nt2p ty gclk vdd vdd pmos_rvt l=20n nfin=2 $ precharge, low leakage while gclk is held high
Nt2nd ty tx tys vss nmos_lvt l=20n nfin=2 $ evaluate
Nt2nc tys gclk vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Nt3p out0 ty vdd vdd pmos_lvt l=20n nfin=2 $ output stage, overrides the keeper
Nt3nc out0 gclk ts3 vss nmos_lvt l=20n nfin=2 $ output latch foot
Nt3ny ts3 ty vss vss nmos_lvt l=20n nfin=2 $ output latch pull-down
Nt0clr out0 reset vss vss nmos_lvt l=20n nfin=2 $ clears the bit while gclk is held low
Nt0bp outb0 out0 vdd vdd pmos_lvt l=20n nfin=2 $ keeper forward path, clocks bit 1
Nt0bn outb0 out0 vss vss nmos_lvt l=20n nfin=2 $ keeper forward path, clocks bit 1
Nt0kp out0 outb0 vdd vdd pmos_lvt l=40n nfin=1 $ weak keeper, holds the bit once gclk stops
Nt0kn out0 outb0 vss vss nmos_lvt l=40n nfin=1 $ weak keeper, holds the bit once gclk stops
Nt0qp q0 outb0 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nt0qn q0 outb0 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bits 1 to 10, each clocked by the bit below falling
* Eleven bits hold 1760 counts, the longest window of 160 reference cycles at 4.4 GHz.
Xbit1 vdd vss outb0 reset resetb qb1 q1 cal_flop
Xbit2 vdd vss qb1 reset resetb qb2 q2 cal_flop
Xbit3 vdd vss qb2 reset resetb qb3 q3 cal_flop
Xbit4 vdd vss qb3 reset resetb qb4 q4 cal_flop
Xbit5 vdd vss qb4 reset resetb qb5 q5 cal_flop
Xbit6 vdd vss qb5 reset resetb qb6 q6 cal_flop
Xbit7 vdd vss qb6 reset resetb qb7 q7 cal_flop
Xbit8 vdd vss qb7 reset resetb qb8 q8 cal_flop
Xbit9 vdd vss qb8 reset resetb qb9 q9 cal_flop
Xbit10 vdd vss qb9 reset resetb qb10 q10 cal_flop

* wire loads
Cendelay1 endelay1 vss {0.15f*wl}
Cendelay2 endelay2 vss {0.15f*wl}
Cendelay3 endelay3 vss {0.15f*wl}
Cendelay4 endelay4 vss {0.15f*wl}
Cendelay5 endelay5 vss {0.15f*wl}
Cendelay6 endelay6 vss {0.15f*wl}
Cendelay7 endelay7 vss {0.15f*wl}
Cendelay8 endelay8 vss {0.15f*wl}
Cclrp clrp vss {0.15f*wl}
Cclear clear vss {0.15f*wl}
Cresetb resetb vss {0.15f*wl}
Creset reset vss {0.15f*wl}
Cclkb clkb vss {0.15f*wl}
Clatch latch vss {0.15f*wl}
Clatchb latchb vss {0.15f*wl}
Clatchf latchf vss {0.15f*wl}
Cgateb gateb vss {0.15f*wl}
Cgates gates vss {0.15f*wl}
Cgclk gclk vss {0.15f*wl}
Ctpc tpc vss {0.15f*wl}
Ctx tx vss {0.15f*wl}
Cty ty vss {0.15f*wl}
Ctys tys vss {0.15f*wl}
Cts3 ts3 vss {0.15f*wl}
Cout0 out0 vss {0.15f*wl}
Coutb0 outb0 vss {0.15f*wl}
Cqb1 qb1 vss {0.15f*wl}
Cqb2 qb2 vss {0.15f*wl}
Cqb3 qb3 vss {0.15f*wl}
Cqb4 qb4 vss {0.15f*wl}
Cqb5 qb5 vss {0.15f*wl}
Cqb6 qb6 vss {0.15f*wl}
Cqb7 qb7 vss {0.15f*wl}
Cqb8 qb8 vss {0.15f*wl}
Cqb9 qb9 vss {0.15f*wl}
Cqb10 qb10 vss {0.15f*wl}
.ends calcount
