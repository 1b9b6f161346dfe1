Residue amplifier residual offset after auto-zero

.option num_threads=1
.include benches/resamp_load_plates.inc

* supply and bias current
vdd vdd 0 {vdd}
ib 0 ibias dc 20u
rib ibias 0 1meg
xbias ibias vbn vbc vbp vcmh vdd 0 bias

* Two periods through 50 Ohm with 100 ps edges, starting in auto-zero. The second
* period is judged, so the first amplify phase has set the CMFB refresh capacitors.
vph1 ph1s 0 pwl(0 {vdd} 24.95n {vdd} 25.05n 0 50.95n 0 51.05n {vdd} 74.95n {vdd} 75.05n 0)
rph1 ph1s ph1 50
cph1 ph1 0 100f
vph1e ph1es 0 pwl(0 {vdd} 24.65n {vdd} 24.75n 0 50.95n 0 51.05n {vdd} 74.65n {vdd} 74.75n 0)
rph1e ph1es ph1e 50
cph1e ph1e 0 100f
vrst rsts 0 pwl(0 0 24.65n 0 24.75n {vdd} 50.95n {vdd} 51.05n 0 74.65n 0 74.75n {vdd})
rrst rsts rstb 50
* The inverter closes the reference gate while WIN is low, in each amplify phase.
vwin wins 0 pwl(0 {vdd} 27.95n {vdd} 28.05n 0 47.95n 0 48.05n {vdd} 77.95n {vdd} 78.05n 0)
rwin wins win 50

* input and reference at the same level, so the ideal residue is zero
vin ins 0 dc 0.4
rinp ins inp 50
rinn ins inn 50
vref refs 0 dc 0.4
rref refs ref 10
xrthp ref tapp 0 sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xrthn ref tapn 0 sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xgp tapp gate csp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xgn tapn gate csn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xdn gate win 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
xdp gate win vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* amplifier under test into the comparator top plates, neighbours holding at VCMH
xdut inp inn csp csn outp outn vcmh vbn vbc vbp ph1 ph1e vdd 0 resamp
cwp outp 0 50f
cwn outn 0 50f
ehold hold 0 vcmh 0 1
xload outp outn hold hold hold hold hold hold rstb vcmh vdd 0 residue_plates

* Set CTRL in the operating point only, because the CMFB node has no DC path. The 1e12 s
* filter holds the servo's current constant through the two periods.
ecm cmerr 0 value={(v(outp)+v(outn))/2-v(vcmh)}
rcm cmerr cmhold 1e12
ccm cmhold 0 1
gcm 0 xdut.ctrl cmhold 0 1e-6

.control
set num_threads=1
save outp outn vcmh
tran 0.1n 98n

* The comparators take each residue's change since their top plates were released.
let vdiff = v(outp) - v(outn)
meas tran released find vdiff at=74.75n
meas tran amplified find vdiff at=98n
meas tran cm_end find v(outp) at=98n
meas tran cmn_end find v(outn) at=98n
meas tran vcmh_end find v(vcmh) at=98n
let cm_error_mv = 1000 * ((cm_end + cmn_end) / 2 - vcmh_end)
echo "cm_error_mv = $&cm_error_mv"

* refer the change to the converter input through the gain of 4
let offset_mv = 1000 * (amplified - released) / 4
echo "offset_mv = $&offset_mv"
quit 0
.endc
.end
