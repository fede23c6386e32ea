* The buffer loops close outside the block, we_drive to vwe and dump_sense to
* vdump, so that a testbench can open them on the drawn block.
.subckt bias vdda vss vredox vwe vdump ib_ctrl ib_int ib_buf we_drive dump_sense

* CONSTANT-GM CORE
xcore_p1 pbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; long for mirror output resistance
xcore_p2 nbias pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches core_p1
xcore_n1 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit device, 1 uA
xcore_n2a pbias nbias degen vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; four units set the 4:1 ratio
xcore_n2b pbias nbias degen vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_n2c pbias nbias degen vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_n2d pbias nbias degen vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore_r degen vss vss sky130_fd_pr__res_high_po_0p35 l=69.5 ; 1 uA at tt, drawn as two 34.75 um bars

* START-UP
xstart_pull1 start_a nbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; four long devices in series keep the pull-up weak
xstart_pull2 start_b nbias start_a vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstart_pull3 start_c nbias start_b vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstart_pull4 kick nbias start_c vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xstart_sense kick nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; overpowers the pull-up once running
xstart_kick pbias kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, only has to pull pbias down

* OUTPUT CURRENTS
xout_ctrl ib_ctrl nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy of core_n1
xout_int ib_int pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy of core_p1
xbuf_feed ib_buf pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1 uA into the buffer line
xbuf_diode ib_buf ib_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit for all buffer tails

* VWE AMPLIFIER BIAS
xwe_bias_n we_pbias ib_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1 uA
xwe_bias_p we_pbias we_pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; unit for the PMOS sources

* VWE AMPLIFIER INPUT STAGE
xwe_tail we_tail we_pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1 uA tail
xwe_in_pa we_stage1 vredox we_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; large area for flicker noise
xwe_in_pb we_stage1 vredox we_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xwe_in_ma we_mirror we_fb we_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xwe_in_mb we_mirror we_fb we_tail vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xwe_load_a we_mirror we_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; long, low gm for noise
xwe_load_b we_stage1 we_mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58

* VWE AMPLIFIER OUTPUT STAGE
xwe_drive_a we_drive we_stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; two load copies at twice the current
xwe_drive_b we_drive we_stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=10 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwe_source_a we_drive we_pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; driver plus divider, 2 uA
xwe_source_b we_drive we_pbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xwe_rz we_stage1 we_zero vss sky130_fd_pr__res_high_po_0p35 l=97.36 ; moves the right-half-plane zero to the left, 98 kohm as four 24.34 um bars
xwe_cc we_zero we_drive sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; Miller capacitor, bottom plate on the output

* VWE GAIN OF TWO
xwe_rtop vwe we_fb vss sky130_fd_pr__res_high_po_0p35 l=1006 ; equal pair, 1 uA from 2 V, each thirty 33.53 um bars interleaved
xwe_rbottom we_fb vss vss sky130_fd_pr__res_high_po_0p35 l=1006
xwe_cff we_fb vwe sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; matches the input-pair gate capacitance on we_fb

* DUMP FOLLOWER INPUT STAGE
xdump_tail dump_tail ib_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1 uA tail
xdump_in_p dump_stage1 vwe dump_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; wide for gm, offset uncritical here
xdump_in_m dump_mirror dump_sense dump_tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdump_load_a dump_mirror dump_mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; small gate area on dump_stage1
xdump_load_b dump_stage1 dump_mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DUMP FOLLOWER OUTPUT STAGE
xdump_drive_a vdump dump_stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; four load copies at four times the current
xdump_drive_b vdump dump_stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump_drive_c vdump dump_stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump_drive_d vdump dump_stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdump_sink_a vdump ib_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 2 uA covers a 600 nA inflow
xdump_sink_b vdump ib_buf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdump_rz dump_stage1 dump_zero vss sky130_fd_pr__res_high_po_0p35 l=489.16 ; first-stage gain above the zero, sets the crossover, 488 kohm as fourteen 34.94 um bars
xdump_cz dump_zero vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; zero well below the crossover
xdump_decap_1 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 ; 20 pF in all holds each clock step to about 1 mV, in units the generator can draw
xdump_decap_2 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_3 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_4 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_5 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_6 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_7 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_8 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_9 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_10 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_11 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xdump_decap_12 vdump vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xc_ib_buf ib_buf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF on the buffers' bias line

.ends
