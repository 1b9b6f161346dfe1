Residue amplifier start-up from a supply ramp

.option num_threads=1
.include benches/resamp_load_plates.inc

* The supply ramps over 1 us and every capacitor starts discharged (uic).
vdd vdd 0 pwl 0 0 1u {vdd}
ib 0 ibias dc 20u
rib ibias 0 1meg
xbias ibias vbn vbc vbp vcmh vdd 0 bias

* 300 clock cycles from 1 us, through 50 Ohm with 100 ps edges
vph1 ph1s 0 pulse(0 {vdd} 1000.95n 0.1n 0.1n 23.9n 50n 300)
rph1 ph1s ph1 50
cph1 ph1 0 100f
vph1e ph1es 0 pulse(0 {vdd} 1000.95n 0.1n 0.1n 23.6n 50n 300)
rph1e ph1es ph1e 50
cph1e ph1e 0 100f
vrst rsts 0 pulse({vdd} 0 1000.95n 0.1n 0.1n 23.6n 50n 300)
rrst rsts rstb 50
vwin wins 0 pulse({vdd} 0 1027.95n 0.1n 0.1n 22.2n 50n 300)
rwin wins win 50

* input one segment above the reference, so every cycle amplifies a full step
vinp inps 0 dc 0.446875
vinn inns 0 dc 0.353125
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

* amplifier under test, neighbours holding at VCMH
xdut inp inn csp csn outp outn vcmh vbn vbc vbp ph1 ph1e vdd 0 resamp
ehold hold 0 vcmh 0 1
* The 150-cycle run loads the outputs with the comparator top plates alone, because the
* sixteen latches would make it several times longer; the loop and step benches use them.
xload outp outn hold hold hold hold hold hold rstb vcmh vdd 0 residue_plates

.control
set num_threads=1
save outp outn vcmh xdut.ctrl
tran 0.5n 8.5u uic
linearize outp outn vcmh xdut.ctrl

* check each cycle at 48 ns, where the fine comparators take the residue
let ncycles = 150
let step = 0.5e-9
let lastbad = -2
let k = 0
while k < ncycles
  let index = floor((1e-6 + k * 50e-9 + 48e-9) / step + 0.5)
  if index > length(time) - 1
    echo "error: run ended before cycle $&k"
    quit 1
  end
  let cmerror = abs((outp[index] + outn[index]) / 2 - vcmh[index])
  if cmerror > 0.01
    let lastbad = k
  end
  let k = k + 1
end
if lastbad < -1
  let lastbad = -1
end

let azindex = floor((1e-6 + (ncycles - 1) * 50e-9 + 24e-9) / step + 0.5)
let cm_autozero_mv = 1000 * ((outp[azindex] + outn[azindex]) / 2 - vcmh[azindex])
let cm_amplify_mv = 1000 * ((outp[index] + outn[index]) / 2 - vcmh[index])
echo "cm_autozero_mv = $&cm_autozero_mv"
echo "cm_amplify_mv = $&cm_amplify_mv"

let cm_settle_cycles = lastbad + 1
let cmfb_ctrl_v = xdut.ctrl[index]
let vcmh_v = vcmh[index]
let cm_final_mv = 1000 * cmerror
echo "final common-mode error $&cm_final_mv mV"
echo "cm_settle_cycles = $&cm_settle_cycles"
echo "cmfb_ctrl_v = $&cmfb_ctrl_v"
echo "vcmh_v = $&vcmh_v"
quit 0
.endc
.end
