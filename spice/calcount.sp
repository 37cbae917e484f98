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
Nt2p ty gclk vdd vdd pmos_lvt l=20n nfin=2 $ precharge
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

* bit 1, static toggle flop clocked by bit 0 falling
Nc1p cb1 outb0 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc1n cb1 outb0 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi1n ma1 cb1 qb1 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi1p ma1 outb0 qb1 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn1p1 mb1 ma1 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn1p2 mb1 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn1n1 mb1 ma1 ms1 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn1n2 ms1 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf1p mf1 mb1 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf1n mf1 mb1 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk1n ma1 outb0 mf1 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk1p ma1 cb1 mf1 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi1n sa1 outb0 mb1 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi1p sa1 cb1 mb1 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn1p1 sp1 sa1 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn1p2 sq1 reset sp1 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn1n1 sq1 sa1 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn1n2 sq1 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb1p qb1 sq1 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb1n qb1 sq1 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk1n sa1 cb1 qb1 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk1p sa1 outb0 qb1 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq1op q1 qb1 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq1on q1 qb1 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 2, static toggle flop clocked by bit 1 falling
Nc2p cb2 qb1 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc2n cb2 qb1 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi2n ma2 cb2 qb2 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi2p ma2 qb1 qb2 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn2p1 mb2 ma2 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn2p2 mb2 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn2n1 mb2 ma2 ms2 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn2n2 ms2 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf2p mf2 mb2 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf2n mf2 mb2 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk2n ma2 qb1 mf2 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk2p ma2 cb2 mf2 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi2n sa2 qb1 mb2 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi2p sa2 cb2 mb2 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn2p1 sp2 sa2 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn2p2 sq2 reset sp2 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn2n1 sq2 sa2 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn2n2 sq2 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb2p qb2 sq2 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb2n qb2 sq2 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk2n sa2 cb2 qb2 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk2p sa2 qb1 qb2 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq2op q2 qb2 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq2on q2 qb2 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 3, static toggle flop clocked by bit 2 falling
Nc3p cb3 qb2 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc3n cb3 qb2 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi3n ma3 cb3 qb3 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi3p ma3 qb2 qb3 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn3p1 mb3 ma3 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn3p2 mb3 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn3n1 mb3 ma3 ms3 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn3n2 ms3 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf3p mf3 mb3 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf3n mf3 mb3 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk3n ma3 qb2 mf3 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk3p ma3 cb3 mf3 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi3n sa3 qb2 mb3 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi3p sa3 cb3 mb3 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn3p1 sp3 sa3 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn3p2 sq3 reset sp3 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn3n1 sq3 sa3 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn3n2 sq3 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb3p qb3 sq3 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb3n qb3 sq3 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk3n sa3 cb3 qb3 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk3p sa3 qb2 qb3 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq3op q3 qb3 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq3on q3 qb3 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 4, static toggle flop clocked by bit 3 falling
Nc4p cb4 qb3 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc4n cb4 qb3 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi4n ma4 cb4 qb4 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi4p ma4 qb3 qb4 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn4p1 mb4 ma4 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn4p2 mb4 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn4n1 mb4 ma4 ms4 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn4n2 ms4 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf4p mf4 mb4 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf4n mf4 mb4 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk4n ma4 qb3 mf4 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk4p ma4 cb4 mf4 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi4n sa4 qb3 mb4 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi4p sa4 cb4 mb4 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn4p1 sp4 sa4 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn4p2 sq4 reset sp4 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn4n1 sq4 sa4 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn4n2 sq4 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb4p qb4 sq4 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb4n qb4 sq4 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk4n sa4 cb4 qb4 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk4p sa4 qb3 qb4 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq4op q4 qb4 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq4on q4 qb4 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 5, static toggle flop clocked by bit 4 falling
Nc5p cb5 qb4 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc5n cb5 qb4 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi5n ma5 cb5 qb5 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi5p ma5 qb4 qb5 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn5p1 mb5 ma5 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn5p2 mb5 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn5n1 mb5 ma5 ms5 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn5n2 ms5 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf5p mf5 mb5 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf5n mf5 mb5 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk5n ma5 qb4 mf5 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk5p ma5 cb5 mf5 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi5n sa5 qb4 mb5 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi5p sa5 cb5 mb5 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn5p1 sp5 sa5 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn5p2 sq5 reset sp5 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn5n1 sq5 sa5 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn5n2 sq5 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb5p qb5 sq5 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb5n qb5 sq5 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk5n sa5 cb5 qb5 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk5p sa5 qb4 qb5 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq5op q5 qb5 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq5on q5 qb5 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 6, static toggle flop clocked by bit 5 falling
Nc6p cb6 qb5 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc6n cb6 qb5 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi6n ma6 cb6 qb6 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi6p ma6 qb5 qb6 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn6p1 mb6 ma6 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn6p2 mb6 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn6n1 mb6 ma6 ms6 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn6n2 ms6 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf6p mf6 mb6 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf6n mf6 mb6 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk6n ma6 qb5 mf6 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk6p ma6 cb6 mf6 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi6n sa6 qb5 mb6 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi6p sa6 cb6 mb6 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn6p1 sp6 sa6 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn6p2 sq6 reset sp6 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn6n1 sq6 sa6 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn6n2 sq6 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb6p qb6 sq6 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb6n qb6 sq6 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk6n sa6 cb6 qb6 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk6p sa6 qb5 qb6 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq6op q6 qb6 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq6on q6 qb6 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 7, static toggle flop clocked by bit 6 falling
Nc7p cb7 qb6 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc7n cb7 qb6 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi7n ma7 cb7 qb7 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi7p ma7 qb6 qb7 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn7p1 mb7 ma7 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn7p2 mb7 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn7n1 mb7 ma7 ms7 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn7n2 ms7 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf7p mf7 mb7 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf7n mf7 mb7 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk7n ma7 qb6 mf7 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk7p ma7 cb7 mf7 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi7n sa7 qb6 mb7 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi7p sa7 cb7 mb7 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn7p1 sp7 sa7 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn7p2 sq7 reset sp7 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn7n1 sq7 sa7 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn7n2 sq7 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb7p qb7 sq7 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb7n qb7 sq7 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk7n sa7 cb7 qb7 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk7p sa7 qb6 qb7 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq7op q7 qb7 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq7on q7 qb7 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 8, static toggle flop clocked by bit 7 falling
Nc8p cb8 qb7 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc8n cb8 qb7 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi8n ma8 cb8 qb8 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi8p ma8 qb7 qb8 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn8p1 mb8 ma8 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn8p2 mb8 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn8n1 mb8 ma8 ms8 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn8n2 ms8 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf8p mf8 mb8 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf8n mf8 mb8 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk8n ma8 qb7 mf8 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk8p ma8 cb8 mf8 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi8n sa8 qb7 mb8 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi8p sa8 cb8 mb8 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn8p1 sp8 sa8 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn8p2 sq8 reset sp8 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn8n1 sq8 sa8 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn8n2 sq8 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb8p qb8 sq8 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb8n qb8 sq8 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk8n sa8 cb8 qb8 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk8p sa8 qb7 qb8 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq8op q8 qb8 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq8on q8 qb8 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 9, static toggle flop clocked by bit 8 falling
Nc9p cb9 qb8 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc9n cb9 qb8 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi9n ma9 cb9 qb9 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi9p ma9 qb8 qb9 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn9p1 mb9 ma9 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn9p2 mb9 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn9n1 mb9 ma9 ms9 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn9n2 ms9 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf9p mf9 mb9 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf9n mf9 mb9 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk9n ma9 qb8 mf9 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk9p ma9 cb9 mf9 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi9n sa9 qb8 mb9 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi9p sa9 cb9 mb9 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn9p1 sp9 sa9 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn9p2 sq9 reset sp9 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn9n1 sq9 sa9 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn9n2 sq9 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb9p qb9 sq9 vdd vdd pmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsb9n qb9 sq9 vss vss nmos_lvt l=20n nfin=2 $ slave loop, toggle input and next clock
Nsk9n sa9 cb9 qb9 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk9p sa9 qb8 qb9 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq9op q9 qb9 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq9on q9 qb9 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

* bit 10, static toggle flop clocked by bit 9 falling
Nc10p cb10 qb9 vdd vdd pmos_lvt l=20n nfin=1 $ local clock phase
Nc10n cb10 qb9 vss vss nmos_lvt l=20n nfin=1 $ local clock phase
Nmi10n ma10 cb10 qb10 vss nmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmi10p ma10 qb9 qb10 vdd pmos_lvt l=20n nfin=1 $ master input gate, open while the clock is low
Nmn10p1 mb10 ma10 vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn10p2 mb10 resetb vdd vdd pmos_lvt l=20n nfin=1 $ nand with the clear
Nmn10n1 mb10 ma10 ms10 vss nmos_lvt l=20n nfin=1 $ nand stack
Nmn10n2 ms10 resetb vss vss nmos_lvt l=20n nfin=1 $ nand stack
Nmf10p mf10 mb10 vdd vdd pmos_lvt l=30n nfin=1 $ master keeper
Nmf10n mf10 mb10 vss vss nmos_lvt l=30n nfin=1 $ master keeper
Nmk10n ma10 qb9 mf10 vss nmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nmk10p ma10 cb10 mf10 vdd pmos_lvt l=20n nfin=1 $ keeper gate, open while the clock is high
Nsi10n sa10 qb9 mb10 vss nmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsi10p sa10 cb10 mb10 vdd pmos_lvt l=20n nfin=1 $ slave input gate, open while the clock is high
Nsn10p1 sp10 sa10 vdd vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn10p2 sq10 reset sp10 vdd pmos_lvt l=20n nfin=2 $ nor with the clear
Nsn10n1 sq10 sa10 vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsn10n2 sq10 reset vss vss nmos_lvt l=20n nfin=1 $ nor pull-down
Nsb10p qb10 sq10 vdd vdd pmos_lvt l=20n nfin=1 $ slave loop, toggle input and next clock
Nsb10n qb10 sq10 vss vss nmos_lvt l=20n nfin=1 $ slave loop, toggle input and next clock
Nsk10n sa10 cb10 qb10 vss nmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsk10p sa10 qb9 qb10 vdd pmos_lvt l=20n nfin=1 $ slave loop gate, open while the clock is low
Nsq10op q10 qb10 vdd vdd pmos_lvt l=20n nfin=1 $ output to the logic
Nsq10on q10 qb10 vss vss nmos_lvt l=20n nfin=1 $ output to the logic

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
Ccb1 cb1 vss {0.15f*wl}
Cma1 ma1 vss {0.15f*wl}
Cmb1 mb1 vss {0.15f*wl}
Cms1 ms1 vss {0.15f*wl}
Cmf1 mf1 vss {0.15f*wl}
Csa1 sa1 vss {0.15f*wl}
Csp1 sp1 vss {0.15f*wl}
Csq1 sq1 vss {0.15f*wl}
Cqb1 qb1 vss {0.15f*wl}
Ccb2 cb2 vss {0.15f*wl}
Cma2 ma2 vss {0.15f*wl}
Cmb2 mb2 vss {0.15f*wl}
Cms2 ms2 vss {0.15f*wl}
Cmf2 mf2 vss {0.15f*wl}
Csa2 sa2 vss {0.15f*wl}
Csp2 sp2 vss {0.15f*wl}
Csq2 sq2 vss {0.15f*wl}
Cqb2 qb2 vss {0.15f*wl}
Ccb3 cb3 vss {0.15f*wl}
Cma3 ma3 vss {0.15f*wl}
Cmb3 mb3 vss {0.15f*wl}
Cms3 ms3 vss {0.15f*wl}
Cmf3 mf3 vss {0.15f*wl}
Csa3 sa3 vss {0.15f*wl}
Csp3 sp3 vss {0.15f*wl}
Csq3 sq3 vss {0.15f*wl}
Cqb3 qb3 vss {0.15f*wl}
Ccb4 cb4 vss {0.15f*wl}
Cma4 ma4 vss {0.15f*wl}
Cmb4 mb4 vss {0.15f*wl}
Cms4 ms4 vss {0.15f*wl}
Cmf4 mf4 vss {0.15f*wl}
Csa4 sa4 vss {0.15f*wl}
Csp4 sp4 vss {0.15f*wl}
Csq4 sq4 vss {0.15f*wl}
Cqb4 qb4 vss {0.15f*wl}
Ccb5 cb5 vss {0.15f*wl}
Cma5 ma5 vss {0.15f*wl}
Cmb5 mb5 vss {0.15f*wl}
Cms5 ms5 vss {0.15f*wl}
Cmf5 mf5 vss {0.15f*wl}
Csa5 sa5 vss {0.15f*wl}
Csp5 sp5 vss {0.15f*wl}
Csq5 sq5 vss {0.15f*wl}
Cqb5 qb5 vss {0.15f*wl}
Ccb6 cb6 vss {0.15f*wl}
Cma6 ma6 vss {0.15f*wl}
Cmb6 mb6 vss {0.15f*wl}
Cms6 ms6 vss {0.15f*wl}
Cmf6 mf6 vss {0.15f*wl}
Csa6 sa6 vss {0.15f*wl}
Csp6 sp6 vss {0.15f*wl}
Csq6 sq6 vss {0.15f*wl}
Cqb6 qb6 vss {0.15f*wl}
Ccb7 cb7 vss {0.15f*wl}
Cma7 ma7 vss {0.15f*wl}
Cmb7 mb7 vss {0.15f*wl}
Cms7 ms7 vss {0.15f*wl}
Cmf7 mf7 vss {0.15f*wl}
Csa7 sa7 vss {0.15f*wl}
Csp7 sp7 vss {0.15f*wl}
Csq7 sq7 vss {0.15f*wl}
Cqb7 qb7 vss {0.15f*wl}
Ccb8 cb8 vss {0.15f*wl}
Cma8 ma8 vss {0.15f*wl}
Cmb8 mb8 vss {0.15f*wl}
Cms8 ms8 vss {0.15f*wl}
Cmf8 mf8 vss {0.15f*wl}
Csa8 sa8 vss {0.15f*wl}
Csp8 sp8 vss {0.15f*wl}
Csq8 sq8 vss {0.15f*wl}
Cqb8 qb8 vss {0.15f*wl}
Ccb9 cb9 vss {0.15f*wl}
Cma9 ma9 vss {0.15f*wl}
Cmb9 mb9 vss {0.15f*wl}
Cms9 ms9 vss {0.15f*wl}
Cmf9 mf9 vss {0.15f*wl}
Csa9 sa9 vss {0.15f*wl}
Csp9 sp9 vss {0.15f*wl}
Csq9 sq9 vss {0.15f*wl}
Cqb9 qb9 vss {0.15f*wl}
Ccb10 cb10 vss {0.15f*wl}
Cma10 ma10 vss {0.15f*wl}
Cmb10 mb10 vss {0.15f*wl}
Cms10 ms10 vss {0.15f*wl}
Cmf10 mf10 vss {0.15f*wl}
Csa10 sa10 vss {0.15f*wl}
Csp10 sp10 vss {0.15f*wl}
Csq10 sq10 vss {0.15f*wl}
Cqb10 qb10 vss {0.15f*wl}
.ends calcount
