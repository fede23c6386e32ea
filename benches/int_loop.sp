integrator loop gain converting and in reset

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vref ref 0 2.0
vce ce 0 1.0
vhigh high 0 {vdd}

* CONVERTING
* The loop is opened between sense and in. A 100 Mohm path across the
* feedback capacitor and a source for the electrode's 50 nA give the
* integrator an operating point. The path adds a pole near 160 Hz, far below
* the crossover.
ibiasc vdda ibc 1u
xconv vdda 0 ref sensec inc outc 0 ibc integrator_core
vloopc sensec inc dc 0 ac 1
iloopc 0 inc dc 0 ac 0
cdlc inc midc 500p
rctc inc midc 20meg
rsc midc ce 5k
ccompc outc 0 50f
rdcc outc inc 100meg
idcc 0 inc dc {1/20.005meg}

* RESET
ibiasr vdda ibr 1u
xreset vdda 0 ref senser inr outr high ibr integrator_core
vloopr senser inr dc 0 ac 1
iloopr 0 inr dc 0 ac 0
cdlr inr midr 500p
rctr inr midr 20meg
rsr midr ce 5k
ccompr outr 0 50f

* RESET WITH 1 KOHM SOLUTION RESISTANCE
ibiasl vdda ibl 1u
xlow vdda 0 ref sensel inl outl high ibl integrator_core
vloopl sensel inl dc 0 ac 1
iloopl 0 inl dc 0 ac 0
cdll inl midl 500p
rctl inl midl 20meg
rsl midl ce 1k
ccompl outl 0 50f

* WHOLE CELL
vddaf vddaf 0 {vdd}
ibiasf vdda ibf 1u
vrstf rstf 0 pulse({vdd} 0 10u 5n 5n 1 2)
xfull vddaf 0 ref inf outf rstf ibf integrator
cdlf inf midf 500p
rctf inf midf 20meg
rsf midf ce 5k
ccompf outf 0 50f
ishift 0 inf dc 0

.control
* VOLTAGE AND CURRENT INJECTION
* Tian's loop gain is (Tv*Ti-1)/(Tv+Ti+2), with Tv the voltage return ratio
* and Ti the ratio in which the injected current splits.
ac dec 40 1 100meg
let vxc = v(inc)
let vyc = v(sensec)
let vxr = v(inr)
let vyr = v(senser)
let vxl = v(inl)
let vyl = v(sensel)
alter vloopc acmag=0
alter vloopr acmag=0
alter vloopl acmag=0
alter iloopc acmag=1
alter iloopr acmag=1
alter iloopl acmag=1
ac dec 40 1 100meg

* CONVERTING LOOP
let tvc = -ac1.vxc/ac1.vyc
let ic2 = -i(vloopc)
let tic = (1-ic2)/ic2
let tc = (tvc*tic-1)/(tvc+tic+2)
let magc = abs(tc)
let phasec = 180/pi*cph(tc)
meas ac fcc when magc=1 fall=1
meas ac phc find phasec at=fcc
let pmc = 180+phc
let ugc = fcc/1000
echo "phase_margin_deg = $&pmc"
echo "unity_gain_khz = $&ugc"

* RESET LOOP
let tvr = -ac1.vxr/ac1.vyr
let ir2 = -i(vloopr)
let tir = (1-ir2)/ir2
let tr = (tvr*tir-1)/(tvr+tir+2)
let magr = abs(tr)
let phaser = 180/pi*cph(tr)
meas ac fcr when magr=1 fall=1
meas ac phr find phaser at=fcr
let pmr = 180+phr
let ugr = fcr/1000
echo "phase_margin_deg = $&pmr"
echo "unity_gain_khz = $&ugr"

* RESET LOOP WITH 1 KOHM
let tvl = -ac1.vxl/ac1.vyl
let il2 = -i(vloopl)
let til = (1-il2)/il2
let tl = (tvl*til-1)/(tvl+til+2)
let magl = abs(tl)
let phasel = 180/pi*cph(tl)
meas ac fcl when magl=1 fall=1
meas ac phl find phasel at=fcl
let pml = 180+phl
let ugl = fcl/1000
echo "reset_low_rs_pm_deg = $&pml"
echo "reset_low_rs_unity_khz = $&ugl"

* RESET SHIFT AT 600 NA
dc ishift -600n 600n 1200n
let shift = 1000*(v(inf)-v(ref))
let shiftpos = shift[1]
let shiftneg = shift[0]
echo "we_shift_mv = $&shiftpos"
echo "we_shift_mv = $&shiftneg"

* SUPPLY CURRENT WHILE CONVERTING
tran 20n 30u
meas tran isupply avg i(vddaf) from=20u to=30u
let supply = -1e6*isupply
echo "supply_ua = $&supply"
.endc
.end
