.subckt comparator vdda dvdd vss inp inn clk out ib

* PREAMPLIFIER
* The latch kicks only amp_p and amp_n. The cascodes hold the pair's drains
* and the capacitors hold their kick under 0.5 V, so the inputs carry the same
* gate charge whatever the strobe does. With the cascode gates on vdda the
* loads may drop about one threshold, which sets the gain at 13 to 20.
* The capacitors also set a time constant near 100 ns. In range A the
* decision then acts like one taken 100 ns before the strobe.
xpre_tail pre_tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 2 uA from the integrator's 1 uA diode
xpre_inp pair_n inp pre_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; 400 um2, 0.5 mV sigma for the pair
xpre_inn pair_p inn pre_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; matches xpre_inp
xcas_n amp_n vdda pair_n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; narrow, so its drop leaves the load room
xcas_p amp_p vdda pair_p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matches xcas_n
xload_p vdda amp_p vss sky130_fd_pr__res_high_po_0p35 l=900 ; about 0.9 Mohm, short enough to keep the clamps off at balance
xload_n vdda amp_n vss sky130_fd_pr__res_high_po_0p35 l=900 ; matches xload_p
xhold_p amp_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF against the latch's kick
xhold_n amp_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; matches xhold_p

* SWING CLAMPS
* With the inputs far apart the whole tail runs through one load, which would
* pull that cascode into triode and let the latch kick its pair drain and so
* the input. Each clamp holds its node about 0.25 V above the cascode source.
* With the inputs close a clamp sees the load's drop as its gate-source
* voltage, and that drop is largest with high passives at ff and 70 C. There
* 1000 um loads let each clamp carry 35 nA at balance, which cut the gain
* from 19 to 10. The 900 um loads leave it 6 nA.
xclamp_p vdda vdda amp_p vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 8x the cascode's W/L, so it clamps above the cascode's knee
xclamp_n vdda vdda amp_n vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches xclamp_p

* STRONGARM LATCH
* clk low precharges every node to vdda, clk high evaluates.
* out_n falls first when amp_p is above amp_n.
xn_tail tail clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; decides in a few ns at ss
xn_in_p drain_p amp_p tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; latch offset near 6 mV sigma, 0.35 mV at the input
xn_in_n drain_n amp_n tail vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matches xn_in_p
xn_latch_p out_n out_p drain_p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_latch_n out_p out_n drain_n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp_latch_p out_n out_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_latch_n out_p out_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PRECHARGE
xp_pre_out_p out_p clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xp_pre_out_n out_n clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
xp_pre_drain_p drain_p clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; clears memory of the last decision
xp_pre_drain_n drain_n clk vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58

* OUTPUT INVERTERS
* Equal loads on out_p and out_n whatever the stored decision, so the
* held state leaves no hysteresis in the next evaluation.
xp_inv_n set out_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn_inv_n set out_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp_inv_p clear out_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn_inv_p clear out_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* NOR SR LATCH
* decision, held through the precharge until the next strobe
xp_set_a set_mid clear vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp_set_b decision decision_b set_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn_set_a decision clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn_set_b decision decision_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xp_clear_a clear_mid set vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xp_clear_b decision_b decision clear_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.24 ad=0.24 ps=2.26 pd=2.26
xn_clear_a decision_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xn_clear_b decision_b decision vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* OUTPUT TO LOGIC LEVELS
* a 5 V inverter on dvdd, driven rail to rail from vdda
xp_out out decision_b dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; wide, since it has only 1.62 V of drive at ss
xn_out out decision_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends
