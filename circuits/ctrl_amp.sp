.subckt ctrl_amp vdda vss inp inn out ib

* BIAS
Xbias ib ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit cell, low overdrive keeps tail saturated at 3.0 V

* TAIL
Xtail1 tail ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; two units, 2 uA
Xtail2 tail ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; second unit

* INPUT PAIR
* Each side is two 5 um units, drawn ABBA between dummies.
Xinp_1 stage1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 100 um2 a side for offset, body tied to source for headroom
Xinp_2 stage1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58
Xinn_1 mirror inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matches Xinp
Xinn_2 mirror inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=5 l=10 as=1.45 ad=1.45 ps=10.58 pd=10.58

* MIRROR
* Each side is two 3 um units, drawn ABBA between dummies.
Xdiode_1 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=18 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; 108 um2 a side in strong inversion for offset
Xdiode_2 mirror mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=18 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xcopy_1 stage1 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=18 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; matches Xdiode
Xcopy_2 stage1 mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=18 as=0.87 ad=0.87 ps=6.58 pd=6.58

* CLASS-AB BIAS STACKS
* Each stack sets the gate of one floating device two diode drops from its
* rail, so the idle output current tracks the stack current over supply and corner.
Xfeedn nstack_top ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; half a unit, 0.5 uA
Xnstack_top nstack_top nstack_top nstack_bottom vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; density of Xfloatn
Xnstack_bottom nstack_bottom nstack_bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; density of Xsink
Xpstack_top pstack_top pstack_top vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; density of Xsource
Xpstack_bottom pstack_bottom pstack_bottom pstack_top pstack_top sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; density of Xfloatp, body on source as there
Xfeedp pstack_bottom nstack_bottom vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 0.5 uA copy

* FLOATING CLASS-AB CONTROL
* The pair passes 0.25 uA from pgate into stage1 and moves both output gates
* together. An equal source into the mirror diode balances the first stage,
* so the offset rests on two matched PMOS sources and not on an NMOS return.
* Its cascode keeps both sources at the same drain voltage as vdda moves, or
* the supply ripple would reach ce through their output conductance.
Xfloatsrc_1 pgate ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=18 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; a quarter unit in two ABBA units, long for matching, and 1.2 um wide because narrow units carry more current per um
Xfloatsrc_2 pgate ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xbalance_1 balance ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=18 as=0.348 ad=0.348 ps=2.98 pd=2.98 ; matches Xfloatsrc
Xbalance_2 balance ib vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=18 as=0.348 ad=0.348 ps=2.98 pd=2.98
Xbalance_cascode mirror pstack_bottom balance balance sky130_fd_pr__pfet_g5v0d10v5 w=3 l=4 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; holds balance one diode below vdda, as pgate
Xfloatp stage1 pstack_bottom pgate pgate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.125 uA idle
Xfloatn pgate nstack_top stage1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 0.125 uA idle

* OUTPUT STAGE
Xsink out stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; three stack units, about 1.4 uA idle
Xsource out pgate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; three stack units, about 1.4 uA idle and over 250 uA at full drive

* COMPENSATION
* Above the 64 kHz cell zero the load looks like 5 kohm, so the stage1 node sets the crossing near 220 kHz.
* Keep the bottom plate on out, which is the low-impedance side.
Xmiller stage1 out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF

.ends
