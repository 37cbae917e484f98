* Bench drivers

* static code bit, an inverter pair into the code line
* Use strength=2 on the band lines, which switch the bank on every oscillator node.
.subckt codebit vdd vss level out strength=1
Np1 mid level vdd vdd pmos_lvt l=20n nfin=2 $ light load on the level source
Nn1 mid level vss vss nmos_lvt l=20n nfin=1 $ light load on the level source
Np2 out mid vdd vdd pmos_lvt l=20n nfin={2*strength} $ logic output strength
Nn2 out mid vss vss nmos_lvt l=20n nfin={strength} $ logic output strength
Cmid mid vss {0.15f*wl}
Cout out vss {1f*wl}
.ends codebit

* code bit from a level that ramps up with the supplies
.subckt codelevel vdd vss out level=0 ramp=100p strength=1 start=0
Vlevel in vss pwl(0 {start*level*vdd} {ramp} {level*vdd})
Xbit vdd vss in out codebit strength={strength}
.ends codelevel

* code bit and its complement, for the pump's switch pairs
.subckt codepair vdd vss level out outb
Np1 outb level vdd vdd pmos_lvt l=20n nfin=2 $ logic output strength
Nn1 outb level vss vss nmos_lvt l=20n nfin=1 $ logic output strength
Np2 out outb vdd vdd pmos_lvt l=20n nfin=2 $ logic output strength
Nn2 out outb vss vss nmos_lvt l=20n nfin=1 $ logic output strength
Cout out vss {1f*wl}
Coutb outb vss {1f*wl}
.ends codepair

* static code from one inverter
.subckt codeinverter vdd vss in out
Np out in vdd vdd pmos_lvt l=20n nfin=1 $ static code
Nn out in vss vss nmos_lvt l=20n nfin=1 $ static code
Cout out vss {1f*wl}
.ends codeinverter

* logic output, two inverters
.subckt logicdriver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=1 $ logic output strength
Nn1 mid in vss vss nmos_lvt l=20n nfin=1 $ logic output strength
Np2 out mid vdd vdd pmos_lvt l=20n nfin=2 $ logic output strength
Nn2 out mid vss vss nmos_lvt l=20n nfin=2 $ logic output strength
Cmid mid vss {0.15f*wl}
.ends logicdriver

* detector clock, two inverters
.subckt clockdriver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the 20 ps source edge
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ sharpens the 20 ps source edge
Np2 out mid vdd vdd pmos_lvt l=20n nfin=1 $ 15 to 25 ps edge into the detector
Nn2 out mid vss vss nmos_lvt l=20n nfin=1 $ 15 to 25 ps edge into the detector
Cmid mid vss {0.15f*wl}
.ends clockdriver

* oscillator tap stand-in, two inverters
.subckt tapdriver vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ sharpens the 20 ps source edge
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ sharpens the 20 ps source edge
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ tap buffer strength
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ tap buffer strength
Cmid mid vss {0.15f*wl}
.ends tapdriver

* reference chain, source resistance and two inverters
.subckt refchain vdd vss source out
Rsource source drive 200
Np1 mid drive vdd vdd pmos_lvt l=20n nfin=3 $ reference buffer, first stage
Nn1 mid drive vss vss nmos_lvt l=20n nfin=2 $ reference buffer, first stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=6 $ drives the detector and the lock detector inputs
Nn2 out mid vss vss nmos_lvt l=20n nfin=4 $ drives the detector and the lock detector inputs
Cdrive drive vss {0.15f*wl}
Cmid mid vss {0.15f*wl}
.ends refchain

* divider output stage after a behavioural divider, sized as the program counter's
.subckt fbstage vdd vss in out
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 $ the program counter's output stage
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 $ the program counter's output stage
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4 $ drives fb into the detectors
Nn2 out mid vss vss nmos_lvt l=20n nfin=3 $ drives fb into the detectors
Cin in vss {0.15f*wl}
Cmid mid vss {0.15f*wl}
.ends fbstage
