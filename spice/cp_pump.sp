* CSI charge pump

.subckt cp_pump vdd vss up upb dn dnb icp_ref trim3 trim2 trim1 trim0 ctl out rep

* Every mirror device sits under an slvt cascode, gate tied to the mirror gate. Both sides of a
* mirror then see one drain voltage (0.1 to 0.2 V), so the ratio no longer follows the drain
* voltage of a weak-inversion diode from corner to corner. The cascodes have twice the fins of their
* mirror device in the trim stages; at vbp and vbn they are sized for their own offset instead.

* Each side's idle current is steered into rep, which the amplifier holds at out, so the idle pu and nd
* sit at the output's voltage at every control voltage and an edge moves them only by the amplifier's
* offset. The matched devices and their 80 nm cascodes can then be as wide as the mismatch run needs
* without a charge a cycle that follows the control voltage. With both sides idle rep takes both up
* currents and gives both down currents, the same balance as with both on, so the pump's DC states
* are read with both switches on or both off; one side alone leaves the amplifier no balance.

* reference diode
Nref rfx icp_ref vdd vdd pmos_rvt l=40n nfin=16 $ takes the 10 uA reference, rvt for 0.17 V of drain headroom
Nrefc icp_ref icp_ref rfx vdd pmos_slvt l=20n nfin=32 $ cascode, diode taken at its drain
Crfx rfx vss {0.15f*wl}

* trim bit inverters
Ni3p trim3b trim3 vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Ni3n trim3b trim3 vss vss nmos_lvt l=20n nfin=1 $ static level only
Ni0p trim0b trim0 vdd vdd pmos_lvt l=20n nfin=1 $ static level only
Ni0n trim0b trim0 vss vss nmos_lvt l=20n nfin=1 $ static level only
Ctrim3b trim3b vss {0.15f*wl}
Ctrim0b trim0b vss {0.15f*wl}

* Give each segment its own cascode and switch it at that cascode's drain. A shared cascode
* changes its current density with the code and moves every mirror drain with it.

* trim stage A, 45/39 on trim1 and 27/25 on trim0
Nas1 tax icp_ref vdd vdd pmos_rvt l=40n nfin=39 $ base of the 45/39 step
Nas1c tra icp_ref tax vdd pmos_slvt l=20n nfin=78 $ cascode
Nas2 tasx icp_ref vdd vdd pmos_rvt l=40n nfin=6 $ 6/39 segment for trim1
Nas2c tras icp_ref tasx vdd pmos_slvt l=20n nfin=12 $ segment cascode
Nasw tras trim1 tra vss nmos_lvt l=20n nfin=4 $ segment switch, n type for the low diode node
Nad1 tay tra vss vss nmos_lvt l=40n nfin=25 $ diode kept in every code, lvt like the stage B mirror
Nad1c tra tra tay vss nmos_slvt l=20n nfin=50 $ diode cascode
Nad2 tady tra vss vss nmos_lvt l=40n nfin=2 $ two of 27 fins dropped on trim0
Nad2c trad tra tady vss nmos_slvt l=20n nfin=4 $ segment cascode
Nadw tra trim0b trad vss nmos_lvt l=20n nfin=2 $ segment switch, off when trim0 is set
Ctax tax vss {0.15f*wl}
Ctasx tasx vss {0.15f*wl}
Ctra tra vss {0.15f*wl}
Ctras tras vss {0.15f*wl}
Ctay tay vss {0.15f*wl}
Ctady tady vss {0.15f*wl}
Ctrad trad vss {0.15f*wl}

* Keep the n mirror (Nad into Nbs) in lvt. With nmos_rvt there the operating point at zero supply
* fails at -40 C.

* trim stage B, 43/24 on trim3 and 78/58 on trim2
* Size the vbp mirror (diode, up source, replica, quarter branch) for 1.1 uA a fin at most. At
* 2 uA a fin (slow hot devices, low resistors, code 15) vbp falls to 0.31 V, the up cascode leaves
* saturation and the code-15 step reads 4 % short.
Nbs1 tby tra vss vss nmos_lvt l=40n nfin=24 $ base of the 43/24 step
Nbs1c vbp tra tby vss nmos_slvt l=20n nfin=48 $ cascode
Nbs2 tbsy tra vss vss nmos_lvt l=40n nfin=19 $ 19/24 segment for trim3
Nbs2c trbs tra tbsy vss nmos_slvt l=20n nfin=38 $ segment cascode
Nbsw trbs trim3b vbp vdd pmos_slvt l=20n nfin=8 $ segment switch, low threshold for the 0.4 V diode node
* Mirror devices at vbp and vbn run at a 256th to a 512th of the current a fin of release 0.2, so
* their thresholds match closely enough for the mismatch run. Their cascodes take their gates from the
* vcp and vcn diodes. Each diode is an lvt device at the current a fin of the slvt cascodes it biases,
* so the mirror devices beneath sit about one threshold difference (0.1 V) from their rail.
Nbd1 tbx vbp vdd vdd pmos_sram l=40n nfin=14848 $ diode kept in every code, at the up source's current a fin
Nbd1c vbp vcp tbx vdd pmos_slvt l=80n nfin=464 $ diode cascode, the up cascode's current a fin and length, so tbx sits where px does
Nbd2 tbdx vbp vdd vdd pmos_sram l=40n nfin=5120 $ 20 of 78 parts dropped on trim2
Nbd2c trbd vcp tbdx vdd pmos_slvt l=80n nfin=160 $ segment cascode, the up cascode's length
Nbdw vbp trim2 trbd vdd pmos_slvt l=20n nfin=8 $ segment switch, off when trim2 is set
Ctby tby vss {0.15f*wl}
Ctbsy tbsy vss {0.15f*wl}
Cvbp vbp vss {0.15f*wl}
Ctrbs trbs vss {0.15f*wl}
Ctbx tbx vss {0.15f*wl}
Ctbdx tbdx vss {0.15f*wl}
Ctrbd trbd vss {0.15f*wl}

* cascode gate biases, each fed with an eighth of the up current
Nvcnf vcn vbp vdd vdd pmos_sram l=40n nfin=2304 $ an eighth of the up current
Nvcnd vcn vcn vss vss nmos_lvt l=40n nfin=58 $ the down cascodes' current a fin
Nvcps vcp vcn vss vss nmos_lvt l=40n nfin=58 $ copies the vcn diode, so vcp no longer waits on vbn, whose branch waits on vcp
Nvcpd vcp vcp vdd vdd pmos_lvt l=40n nfin=72 $ the up cascodes' current a fin
Cvcn vcn vss {0.15f*wl}
Cvcp vcp vss {0.15f*wl}
* Each edge on pu and nd kicks the cascode gates through their overlap, and the diodes at an eighth
* of the current took 140 to 300 ps to bring vcp back, with part of the charge into out.
Cvcpd vcp vdd {0.4p*cscale} $ holds vcp against the edges that reach it through the cascodes' overlap; to vdd, the up cascodes' source side
Cvcnd vcn vss {0.4p*cscale} $ holds vcn likewise; to vss, the down cascodes' source side

* half-current sink bias
Nnbs nbx vbp vdd vdd pmos_sram l=40n nfin=4608 $ a quarter of the up current
Nnbsc vbn vbp nbx vdd pmos_slvt l=20n nfin=144 $ cascode
Nnbd nby vbn vss vss nmos_sram l=40n nfin=3584 $ half the sink's parts, so the fixed sinks carry about Icp/2
Nnbdc vbn vcn nby vss nmos_slvt l=80n nfin=144 $ diode cascode, the down cascodes' current a fin and length
Cnbx nbx vss {0.15f*wl}
Cnby nby vss {0.15f*wl}
Cvbn vbn vss {0.15f*wl}

* output branch, up side
Nup px vbp vdd vdd pmos_sram l=40n nfin=18432 $ up source, 18432 fins for 0.34 % of mismatch as a pair (block note, mismatch run)
Nupc pu vcp px vdd pmos_slvt l=80n nfin=576 $ cascode, wide for its offset; pu idles at rep, so its drain shares little charge
Nupsw out upb pu vdd pmos_slvt l=20n nfin=16 $ up switch, low threshold for a small drop at the 0.25 V end
Nupst rep up pu vdd pmos_slvt l=20n nfin=16 $ steers the idle up current into rep, which holds pu at out
Cpx px vss {0.15f*wl}
Cpu pu vss {0.15f*wl}

* output branch, down side
Nhalf ns vbn vss vss nmos_sram l=40n nfin=7168 $ fixed half of the down current, 7168 fins for 0.32 % as a pair
Ninj ns ctl vss vss nmos_sram l=80n nfin=6144 $ injecting transistor, 6144 fins for 0.28 % as a pair; high threshold and long to keep ctl up where the n input pair works
Ndnc nd vcn ns vss nmos_slvt l=80n nfin=576 $ shared cascode, wide for its offset; nd idles at rep, so its drain shares little charge
Ndnsw out dn nd vss nmos_slvt l=20n nfin=16 $ down switch, low threshold for a small drop at the 0.45 V end
Ndnst rep dnb nd vss nmos_slvt l=20n nfin=16 $ steers the idle down current from rep, which holds nd at out
Cns ns vss {0.15f*wl}
Cnd nd vss {0.15f*wl}

* replica branch
Nrup prx vbp vdd vdd pmos_sram l=40n nfin=18432 $ copy of the up source
Nrupc pr vcp prx vdd pmos_slvt l=80n nfin=576 $ copy of its cascode
Nrupsw rep vss pr vdd pmos_slvt l=20n nfin=16 $ always-on copy of the up switch
Nrhalf nrs vbn vss vss nmos_sram l=40n nfin=7168 $ copy of the fixed half, leaves the residue
Nsteal nrs ctl vss vss nmos_sram l=80n nfin=6144 $ stealing transistor, matches the injector
Nrdnc nr vcn nrs vss nmos_slvt l=80n nfin=576 $ copy of the shared cascode
Nrdnsw rep vdd nr vss nmos_slvt l=20n nfin=16 $ always-on copy of the down switch
Cprx prx vss {0.15f*wl}
Cpr pr vss {0.15f*wl}
Cnrs nrs vss {0.15f*wl}
Cnr nr vss {0.15f*wl}

* Miller compensation across the stealing stage. With both sides of rep cascoded, rep is a second
* high-impedance node after the amplifier's output, and the two poles left 3 degrees of margin at tt.
* Cm splits them: the loop crosses near gm_amp/Cm (18 to 75 MHz over the corners) while the pole at
* ctl moves out to about gm_steal/C(ctl). Rz makes Cm's feed-forward zero a left-half-plane zero where
* it is above 1/gm_steal (1 to 2 k at code 10). Above the crossover the loop gain flattens near
* gm_amp Rz, so Rz must also stay low enough for that shelf to sit under unity at ff_cold.
Rz ctl ccz {3.5k*rscale} $ 5 k left 40.7 degrees at ff_cold on the shelf with Crep; code 0 at 105 C (4.8 k) keeps 68.6
Cm ccz rep {0.7p*cscale} $ sets the crossover with gm_amp; 0.5 pF with 2.5 k left 46.6 degrees at code 0 at ff_hot
Cccz ccz vss {0.15f*wl}

* A one-sided pulse takes its side's current off rep for the pulse's length. On its few fF rep swung far
* from out, the idle pu and nd followed it, and the next edge shared the difference with out: the loop
* on transistors crossed over 12 % below the model at four corners and 60 % above it at ss_cold.
Crep rep vss {0.1p*cscale} $ holds rep through a pulse; more costs the margin at code 0, 105 C

* Start the operating point near the working bias. From ngspice's own first guess, gmin and source
* stepping drive the wide mirror devices to voltages where the model returns NaN. This node set
* carries the operating points of single pumps (bias bench) at every corner; the pump's DC sweeps
* start from a power-up run as well, which the node set alone does not replace at ff_cold (design
* notes, pump mismatch).
.nodeset v(vbp)={vdd-0.3} v(vcp)={vdd-0.32}
.ends cp_pump
