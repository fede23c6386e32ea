.subckt gated_ref vdda dvdd vss iref dump out src_en src_en_b snk_en snk_en_b

* NMOS REFERENCE
* Each mirror stack is 320 um^2 of gate in series segments, with a high
* overdrive, so that random mismatch of the copies stays near 0.2 % a stack.
xn_ref_c iref iref nref_g vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; cascode diode, sets the copies' stack drain level
xn_ref_1 nref_g nref_g n_ref_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; diode at the stack's top, W/L 4/80
xn_ref_2 n_ref_1 nref_g n_ref_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_ref_3 n_ref_2 nref_g n_ref_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_ref_4 n_ref_3 nref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SINK COPY
xn_snk_c snk_d iref snk_s vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; cascode, holds the stack's drain at the reference's
xn_snk_1 snk_s nref_g n_snk_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1:1 with the reference
xn_snk_2 n_snk_1 nref_g n_snk_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_snk_3 n_snk_2 nref_g n_snk_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_snk_4 n_snk_3 nref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PMOS REFERENCE
* A wide-swing cascode mirror. Its stack gate hangs on the cascode's drain,
* so reference and copy stacks see the same drain voltage at any vdda.
xn_pref_c pref_g iref pref_n vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; cascoded NMOS copy feeds the PMOS reference
xn_pref_1 pref_n nref_g n_pref_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_pref_2 n_pref_1 nref_g n_pref_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_pref_3 n_pref_2 nref_g n_pref_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_pref_4 n_pref_3 nref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp_pref_c pref_g pcas pref_s vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; cascode, W/L 16 keeps it near threshold
xp_pref_1 p_pref_1 pref_g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; stack W/L 8/80, 640 um^2
xp_pref_2 p_pref_2 pref_g p_pref_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_pref_3 p_pref_3 pref_g p_pref_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_pref_4 pref_s pref_g p_pref_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58

* PMOS CASCODE BIAS
xp_cas_bias pcas pcas vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; W/L 1/16 puts the stacks 0.2 V into saturation at ss
xn_cas_c pcas iref cas_n vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xn_cas_1 cas_n nref_g n_cas_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_cas_2 n_cas_1 nref_g n_cas_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_cas_3 n_cas_2 nref_g n_cas_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_cas_4 n_cas_3 nref_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58

* SOURCE COPY
xp_src_c src_d pcas src_s vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; cascode
xp_src_1 p_src_1 pref_g vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 1:1 with the PMOS reference
xp_src_2 p_src_2 pref_g p_src_1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_src_3 p_src_3 pref_g p_src_2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp_src_4 src_s pref_g p_src_3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 as=2.32 ad=2.32 ps=16.58 pd=16.58

* STEERING SWITCHES
* All four are the same device so both windows inject the same charge.
xp_src_out steer src_out_gate src_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; small, for little injected charge
xp_src_dump dump src_dump_gate src_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_snk_out steer snk_out_gate snk_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_snk_dump dump snk_dump_gate snk_d vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SWITCH DRIVERS
* Every switch gate has its own inverter, fed by the shifter output that falls
* when the switch must open, so each switch opens within a nanosecond. Driven
* directly, a switch opened as slowly as the shifter's weak pull-up, and at the
* end of a range B window steer's charge ran back through it into the dump.
* Between the two edges the copy's drain floats and moves by about 0.1 V.
xn_src_out_drive src_out_gate src_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; one switch gate of load
xp_src_out_drive src_out_gate src_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; twice the NMOS for similar edges
xn_src_dump_drive src_dump_gate src_gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_src_dump_drive src_dump_gate src_gate_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_snk_out_drive snk_out_gate snk_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_snk_out_drive snk_out_gate snk_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_snk_dump_drive snk_dump_gate snk_gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_snk_dump_drive snk_dump_gate snk_gate_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OUTPUT FILTER
* A polarity change in range A steps the current into we by 1.2 uA, faster
* than the integrator can answer, and the electrode took 7 mV through its
* 5 kohm. The steered current reaches we through a 50 ns RC instead, which
* also keeps the switches' gate charge off the electrode. It costs the copies
* 8 mV of headroom.
* A window's charge lifts steer and, with it, the copy's drain, whose charge
* then goes to the dump. The capacitance is therefore as large as the room
* allows, with the resistance scaled to keep 50 ns.
xfilter_r steer out vss sky130_fd_pr__res_high_po_0p35 l=12.5 ; about 13 kohm
xfilter_c1 steer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, the largest that Magic's generator draws
xfilter_c2 steer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* LEVEL SHIFTERS
xls_src vdda dvdd vss src_en src_en_b src_gate src_gate_b level_shift
xls_snk vdda dvdd vss snk_en snk_en_b snk_gate snk_gate_b level_shift

.ends
