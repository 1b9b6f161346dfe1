URBIS input and reference gates, on-resistance over the bottom-plate range
.option num_threads=1

* supply and coarse outputs
vdd vdd 0 {vdd}
vp vp 0 {vdd}
vn vn 0 0
vcmh vcmh 0 {0.68*vdd}

* reference gate of level 3 (tap 9 into amplifier 3, window P1 and N3)
xref t1 t3 t5 t7 tap t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 t33 t35
+ vp vn vn vn vn vn vn vn vn vp vn vn vn vn
+ cs0p cs0n cs1p cs1n cs2p cs2n csref cs3n vdd 0 refsw
vtap tap 0 0.4
vref csref tap 10m
rt1 t1 0 1meg
rt3 t3 0 1meg
rt5 t5 0 1meg
rt7 t7 0 1meg
rt11 t11 0 1meg
rt13 t13 0 1meg
rt15 t15 0 1meg
rt17 t17 0 1meg
rt19 t19 0 1meg
rt21 t21 0 1meg
rt23 t23 0 1meg
rt25 t25 0 1meg
rt27 t27 0 1meg
rt29 t29 0 1meg
rt31 t31 0 1meg
rt33 t33 0 1meg
rt35 t35 0 1meg

* amplifier input gate, PH1 asserted
xamp tap tapn csamp csn outp outn vcmh 0 0 0 vp 0 vdd 0 resamp
vamp csamp tap 10m
vtapn tapn 0 0.4
rcsn csn 0 1meg

* coarse input gate (PH1) and tap gate (PH2); the bottom plates are driven from outside
xcin tap tapn tapc tapn vcmh vp 0 0 0 pin nin tin vdd 0 coarse_cmp
vcin xcin.bp tap 10m
vtapc tapc 0 0.4
xctap tapn tapn tap tapn vcmh 0 0 vp 0 pta nta tta vdd 0 coarse_cmp
vctap xctap.bp tap 10m

.control
set num_threads=1
dc vtap 0.13 0.67 0.01
let ron_ref = 10m/abs(i(vref))
let ron_amp = 10m/abs(i(vamp))
let ron_cin = 10m/abs(i(vcin))
let ron_ctap = 10m/abs(i(vctap))
meas dc ron_ref_ohm max ron_ref
meas dc ron_amp_in_ohm max ron_amp
meas dc ron_coarse_in_ohm max ron_cin
meas dc ron_coarse_tap_ohm max ron_ctap
let ron_max_ohm = 0
foreach gate ron_ref ron_amp ron_cin ron_ctap
  let peak = vecmax($gate)
  if peak gt ron_max_ohm
    let ron_max_ohm = peak
  end
end
if ron_max_ohm > 0
  print ron_max_ohm
else
  echo "sw_gates: no on-resistance measured"
  quit 1
end
.endc
.end
