.subckt integrator vdda vss ref in out rst ib
xcore vdda vss ref in in out rst ib integrator_core
.ends

* The amplifier input (sense) is a port of its own so that the loop bench can
* open the loop between it and in. The integrator above ties the two together.
.subckt integrator_core vdda vss ref sense in out rst ib

* BIAS MIRROR
xbias ib ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 1 uA, weak inversion for the sink's headroom
xtail tail ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; 4 uA, 2 uA a side

* INPUT STAGE
xinn load sense tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; 160 um2 against flicker and offset
xinp stage1 ref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 as=11.6 ad=11.6 ps=80.58 pd=80.58 ; matches xinn
xloadd load load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; gm half the pair's, small noise share
xloadm stage1 load vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; matches xloadd

* OUTPUT STAGE
xdrive out stage1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58 ; 6x the load, so no systematic offset
xsink out ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 as=13.92 ad=13.92 ps=96.58 pd=96.58 ; 12 uA, saturated down to 0.2 V
xzero stage1 comp vss sky130_fd_pr__res_high_po_0p69 l=13.5 ; about 1/gm of xdrive, 6.9 kohm
xmiller comp out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1.0 pF, GBW near 5 MHz for the reset loop at 1 kohm

* FEEDBACK CAPACITOR
xfeedback in out sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 ; 10 pF, 2.4 pC in 0.24 V

* RESET PATH
* The reset empties the capacitor through 285 kohm and shorts the first
* 230 kohm about 25 us later. A switch straight across the capacitor moves
* the output faster than the amplifier can follow, and the electrode takes
* the error. Each step keeps the discharge current near 2 uA, also with
* 550 nA flowing, and leaves 55 kohm in series (0.3 pC on the capacitor at
* 500 nA when the reset opens).
xslow out step vss sky130_fd_pr__res_high_po_0p35 l=230 ; 230 kohm
xfinal step path vss sky130_fd_pr__res_high_po_0p35 l=55 ; 55 kohm
xresetp path gate_b in vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; on the input side, so the bypass injects into out
xbypassp out late_b step vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; 8 kohm against 230 kohm

* SLOW GATE DRIVE
* The switch gate moves slowly both ways, so the switch's channel charge and
* gate coupling reach the electrode slowly enough for the amplifier. A
* 550 nA copy of ib pulls it down over about 1.5 us, and a long PMOS pulls it
* up over about 200 ns, which leaves the switch off well inside the first
* loop period. The switch is a PMOS alone because an NMOS beside it would
* turn on at once at the inverter's threshold.
xgatebp pullup rst vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; rst steps pullup, not gate_b
xgateweak gate_b vss pullup vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=7 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; sets the rise
xgatebn gate_b rst starve vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; little channel charge into starve and ib
xgatestarve starve ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=2 as=0.64 ad=0.64 ps=4.98 pd=4.98 ; 0.55 of xbias
xgatecap gate_b vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, sets both ramps and swallows the rst edge
xgatep gate gate_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xgaten gate gate_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SECOND STEP DELAY
* A 100 nA copy of ib discharges 1.1 pF from vdda while the reset is held.
* The end of the reset recharges it at once, so a new reset always starts
* with the slow step.
xprecharge delay gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdelayswitch delay gate sink vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdelaysink sink ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.8 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; about 100 nA, a small gate so the precharge step on sink stays off ib
xdelaycap delay vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; 1.1 pF, 25 us at 100 nA to the trip point
xlatep late delay vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; little current through the slow crossing
xlaten late delay vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42

* BYPASS GATE
* In the second step late_b is pulled to gate_b rather than to vss, so the
* bypass opens with the reset switch on the slow ramp. Once late falls the
* bypass is already off, and the 50 fF keeps the last rise of late_b gentle.
* The capacitor goes to gate_b rather than vss, so its charge stays between
* the two nodes when the second step starts and does not lift gate_b.
xlatebp late_b late vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; weak, its crossing current flows into gate_b
xlatebn late_b late gate_b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; short, little coupling from late
xlatecap late_b gate_b sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF
.ends
