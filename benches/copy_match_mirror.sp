Source and sink copies fed from a PMOS mirror on vdda, against an ideal feed
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* source copy on the output, sink copy on the dump
vsrc_en src_en 0 {dvdd}
vsrc_en_b src_en_b 0 0
vsnk_en snk_en 0 0
vsnk_en_b snk_en_b 0 {dvdd}

* IDEAL FEED
iiref vdda iref 600n
vwe we 0 2.0
vdump dump 0 2.0
xideal vdda dvdd 0 iref dump we src_en src_en_b snk_en snk_en_b gated_ref

* MIRROR FEED
* Each side is W/L 20/80, a stack of 20 um segments. At ss_cold the output
* has about 1 V less drain voltage than its diode, and that difference alone
* sets the error, so a longer or wider pair gains little.
imirror mirror_gate 0 600n
xmirror_in1 mirror_in1 mirror_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_in2 mirror_in2 mirror_gate mirror_in1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_in3 mirror_in3 mirror_gate mirror_in2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_in4 mirror_gate mirror_gate mirror_in3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_out1 mirror_out1 mirror_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_out2 mirror_out2 mirror_gate mirror_out1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_out3 mirror_out3 mirror_gate mirror_out2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmirror_out4 iref_mirror mirror_gate mirror_out3 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
vwe_mirror we_mirror 0 2.0
vdump_mirror dump_mirror 0 2.0
xmirrored vdda dvdd 0 iref_mirror dump_mirror we_mirror src_en src_en_b snk_en snk_en_b gated_ref

* WIDE-SWING CASCODE FEED
* Not part of the row. The cascodes hold both stacks at the same drain
* voltage, 0.33 to 0.40 V below vdda, so the error drops out within the same
* headroom. Its bias takes a second 600 nA, which a real source would copy
* from the same reference.
icascode_in cascode_gate 0 600n
icascode_bias cascode_bias 0 600n
xcascode_bias cascode_bias cascode_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; weak enough to leave the cascodes about 0.1 V at ss_cold
xcascode_in1 cascode_in1 cascode_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; W/L 40/40 stacks
xcascode_in2 cascode_in_drain cascode_gate cascode_in1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcascode_in_c cascode_gate cascode_bias cascode_in_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcascode_out1 cascode_out1 cascode_gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcascode_out2 cascode_out_drain cascode_gate cascode_out1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 as=11.6 ad=11.6 ps=80.58 pd=80.58
xcascode_out_c iref_cascode cascode_bias cascode_out_drain vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
vwe_cascode we_cascode 0 2.0
vdump_cascode dump_cascode 0 2.0
xcascoded vdda dvdd 0 iref_cascode dump_cascode we_cascode src_en src_en_b snk_en snk_en_b gated_ref

.control
op
let ideal_source_na = i(vwe)*1e9
let ideal_sink_na = -i(vdump)*1e9
let source_na = i(vwe_mirror)*1e9
let sink_na = -i(vdump_mirror)*1e9
let source_change_pct = 100*(source_na/ideal_source_na - 1)
let sink_change_pct = 100*(sink_na/ideal_sink_na - 1)
let iref_v = v(iref_mirror)
let ideal_iref_v = v(iref)
let headroom_v = v(vdda) - v(iref_mirror)
let diode_vsg = v(vdda) - v(mirror_gate)
let cascode_source_pct = 100*(i(vwe_cascode)/i(vwe) - 1)
let cascode_sink_pct = 100*(i(vdump_cascode)/i(vdump) - 1)
let cascode_change_pct = cascode_source_pct
if abs(cascode_sink_pct) > abs(cascode_source_pct)
  let cascode_change_pct = cascode_sink_pct
end
let cascode_stack_vsd = v(vdda) - v(cascode_out_drain)

* judge the worse of the two copies
let change_pct = source_change_pct
if abs(sink_change_pct) > abs(source_change_pct)
  let change_pct = sink_change_pct
end
echo "ideal_iref_v = $&ideal_iref_v"
echo "iref_v = $&iref_v"
echo "headroom_v = $&headroom_v"
echo "diode_vsg = $&diode_vsg"
echo "source_na = $&source_na"
echo "sink_na = $&sink_na"
echo "source_change_pct = $&source_change_pct"
echo "sink_change_pct = $&sink_change_pct"
echo "change_pct = $&change_pct"
echo "cascode_stack_vsd = $&cascode_stack_vsd"
echo "cascode_change_pct = $&cascode_change_pct"
.endc
.end
