.subckt level_shift vdda dvdd vss in in_b out out_b

* PULL-DOWNS
* sized for the worst crossing (ss, 0 C, vdda 3.6 V, in at 1.62 V)
xn_set out_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; about 9 times the load pair at that crossing
xn_clear out in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches xn_set

* CROSS-COUPLED LOADS
xp_out_b out_b out vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak, so a pull-down wins
xp_out out out_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; matches xp_out_b

* POWER-UP STATE
* With dvdd still off both pull-downs are off. The capacitors hold out low
* and lift out_b with vdda, so a copy is dumped and the integrator reset.
xc_out out vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF, about twice the node
xc_out_b vdda out_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; mirror of xc_out

.ends
