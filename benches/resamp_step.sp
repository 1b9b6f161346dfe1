Residue amplifier full-segment step

.option num_threads=1
.include benches/resamp_load.inc

* supply and bias current
vdd vdd 0 {vdd}
ib 0 ibias dc 20u
rib ibias 0 1meg
xbias ibias vbn vbc vbp vcmh vdd 0 bias

* clocks through 50 Ohm with 100 ps edges
vph1 ph1s 0 pwl
+ 0n 0 0.95n 0 1.05n {vdd} 24.95n {vdd} 25.05n 0 50.95n 0
+ 51.05n {vdd} 74.95n {vdd} 75.05n 0 100.95n 0 101.05n {vdd} 124.95n {vdd}
+ 125.05n 0 150.95n 0 151.05n {vdd} 174.95n {vdd} 175.05n 0 200.95n 0
+ 201.05n {vdd} 224.95n {vdd} 225.05n 0 375.95n 0 376.05n {vdd} 399.95n {vdd}
+ 400.05n 0 425.95n 0 426.05n {vdd} 449.95n {vdd} 450.05n 0 475.95n 0
+ 476.05n {vdd} 499.95n {vdd} 500.05n 0 525.95n 0 526.05n {vdd} 549.95n {vdd}
+ 550.05n 0
rph1 ph1s ph1 50
cph1 ph1 0 100f
vph1e ph1es 0 pwl
+ 0n 0 0.95n 0 1.05n {vdd} 24.65n {vdd} 24.75n 0 50.95n 0
+ 51.05n {vdd} 74.65n {vdd} 74.75n 0 100.95n 0 101.05n {vdd} 124.65n {vdd}
+ 124.75n 0 150.95n 0 151.05n {vdd} 174.65n {vdd} 174.75n 0 200.95n 0
+ 201.05n {vdd} 224.65n {vdd} 224.75n 0 375.95n 0 376.05n {vdd} 399.65n {vdd}
+ 399.75n 0 425.95n 0 426.05n {vdd} 449.65n {vdd} 449.75n 0 475.95n 0
+ 476.05n {vdd} 499.65n {vdd} 499.75n 0 525.95n 0 526.05n {vdd} 549.65n {vdd}
+ 549.75n 0
rph1e ph1es ph1e 50
cph1e ph1e 0 100f
vrst rsts 0 pwl
+ 0n {vdd} 0.95n {vdd} 1.05n 0 24.65n 0 24.75n {vdd} 50.95n {vdd}
+ 51.05n 0 74.65n 0 74.75n {vdd} 100.95n {vdd} 101.05n 0 124.65n 0
+ 124.75n {vdd} 150.95n {vdd} 151.05n 0 174.65n 0 174.75n {vdd} 200.95n {vdd}
+ 201.05n 0 224.65n 0 224.75n {vdd} 375.95n {vdd} 376.05n 0 399.65n 0
+ 399.75n {vdd} 425.95n {vdd} 426.05n 0 449.65n 0 449.75n {vdd} 475.95n {vdd}
+ 476.05n 0 499.65n 0 499.75n {vdd} 525.95n {vdd} 526.05n 0 549.65n 0
+ 549.75n {vdd}
rrst rsts rstb 50
vwin wins 0 pwl
+ 0n 0 0.25n 0 0.35n {vdd} 27.95n {vdd} 28.05n 0 50.25n 0
+ 50.35n {vdd} 77.95n {vdd} 78.05n 0 100.25n 0 100.35n {vdd} 127.95n {vdd}
+ 128.05n 0 150.25n 0 150.35n {vdd} 177.95n {vdd} 178.05n 0 200.25n 0
+ 200.35n {vdd} 227.95n {vdd} 228.05n 0 375.25n 0 375.35n {vdd} 402.95n {vdd}
+ 403.05n 0 425.25n 0 425.35n {vdd} 452.95n {vdd} 453.05n 0 475.25n 0
+ 475.35n {vdd} 502.95n {vdd} 503.05n 0 525.25n 0 525.35n {vdd} 552.95n {vdd}
+ 553.05n 0 700.25n 0 700.35n {vdd}
rwin wins win 50

* input through 50 Ohm
vinp inps 0 pwl 0n 0.446875 375.45n 0.446875 375.55n 0.384375
vinn inns 0 pwl 0n 0.353125 375.45n 0.353125 375.55n 0.415625
rinp inps inp 50
rinn inns inn 50

* references through 10 Ohm, the ladder's Thevenin resistance and a reference gate
vrefp refps 0 dc 0.415625
vrefn refns 0 dc 0.384375
rrefp refps refp 10
rrefn refns refn 10
xrthp refp tapp 0 sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xrthn refn tapn 0 sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xgp tapp gate csp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xgn tapn gate csn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xdn gate win 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xdp gate win vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* amplifier under test
xdut inp inn csp csn outp outn vcmh vbn vbc vbp ph1 ph1e vdd 0 resamp

* Start the CMFB at its equilibrium. The servo sets CTRL in the operating point only,
* because its control is held by a 1e12 s filter during the transient.
ecm cmerr 0 value={(v(outp)+v(outn))/2-v(vcmh)}
rcm cmerr cmhold 1e12
ccm cmhold 0 1
gcm 0 xdut.ctrl cmhold 0 1e-6

* Neighbouring residues hold at VCMH, so the step sees the slow load.
ehold hold 0 vcmh 0 1
xload outp outn hold hold hold hold hold hold rstb vcmh vdd 0 residue_load

.control
set num_threads=1
save outp outn
tran 0.5n 700n
let vd = v(outp) - v(outn)

* keep the differential output for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata resamp_step.txt vd

* sample both steps, each with a long amplify phase for its final value
let pos0 = -9
let pos1 = -9
let posf = -9
let neg0 = -9
let neg1 = -9
let negf = -9
let posaz = -9
let pos40 = -9
let negaz = -9
let neg40 = -9
meas tran posaz find vd at=224.6n
meas tran pos0 find vd at=228n
meas tran pos40 find vd at=235.5n
meas tran pos1 find vd at=248n
meas tran posf find vd at=368n
meas tran negaz find vd at=549.6n
meas tran neg0 find vd at=553n
meas tran neg40 find vd at=560.5n
meas tran neg1 find vd at=573n
meas tran negf find vd at=693n
if ( pos0 < -1 or pos1 < -1 or posf < -1 or neg0 < -1 or neg1 < -1 or negf < -1 or posaz < -1 or pos40 < -1 or negaz < -1 or neg40 < -1 )
  echo "error: a sample is missing"
  quit 1
end

* reject a step far from four segments' worth of output
let rise = posf - pos0
let fall = neg0 - negf
echo "positive step $&rise V, negative step $&fall V"
if ( rise < 0.15 or rise > 0.35 or fall < 0.15 or fall > 0.35 )
  echo "error: step size out of range"
  quit 1
end

let settle_rise_pct = 100 * abs(pos1 - posf) / rise
let settle_fall_pct = 100 * abs(neg1 - negf) / fall
echo "settle_rise_pct = $&settle_rise_pct"
echo "settle_fall_pct = $&settle_fall_pct"

* The 40 MS/s window is 7.5 ns, a 12.5 ns half period less the coarse decision and margin.
let settle_40msps_rise_pct = 100 * abs(pos40 - posf) / rise
let settle_40msps_fall_pct = 100 * abs(neg40 - negf) / fall
echo "settle_40msps_rise_pct = $&settle_40msps_rise_pct"
echo "settle_40msps_fall_pct = $&settle_40msps_fall_pct"

* closed-loop gain from the auto-zero level, for a residue of 62.5 mV either way
let gain_rise = (posf - posaz) / 0.0625
let gain_fall = (negaz - negf) / 0.0625
echo "gain_rise = $&gain_rise"
echo "gain_fall = $&gain_fall"
quit 0
.endc
.end
