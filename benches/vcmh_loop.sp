VCMH buffer loop margin

.option num_threads=1
.include benches/resamp_load.inc

* supply and bias current
vdd vdd 0 {vdd}
ib 0 ibias dc 20u
rib ibias 0 1meg
xbias ibias vbn vbc vbp vcmh vdd 0 bias

* Clocks are held at the levels of one phase through 50 Ohm, amplify first.
vph1 ph1s 0 dc 0
rph1 ph1s ph1 50
vph1e ph1es 0 dc 0
rph1e ph1es ph1e 50
vph2 ph2s 0 dc {vdd}
rph2 ph2s ph2 50
vstc stcs 0 dc 0
rstc stcs stc 50
vrst rsts 0 dc {vdd}
rrst rsts rstb 50
vgate gates 0 dc {vdd}
rgate gates gate 50

* input at mid-scale and references through 10 Ohm
vinp inps 0 dc 0.4
vinn inns 0 dc 0.4
rinp inps inp 50
rinn inns inn 50
vreft refts 0 dc 0.68
vrefb refbs 0 dc 0.12
rreft refts reft 10
rrefb refbs refb 10
xlad reft refb tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 0 ladder

* residue amplifier with its reference gate
.subckt stage inp inn tapp tapn gate outp outn vcmh vbn vbc vbp ph1 ph1e vdd vss
xgp tapp gate csp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xgn tapn gate csn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1
xamp inp inn csp csn outp outn vcmh vbn vbc vbp ph1 ph1e vdd vss resamp

* Set CTRL in the operating point only. The 1e12 s filter keeps the servo out of the AC.
ecm cmerr vss value={(v(outp)+v(outn))/2-v(vcmh)}
rcm cmerr cmhold 1e12
ccm cmhold vss 1
gcm vss xamp.ctrl cmhold vss 1e-6

* Hold each gate at its own output in the operating point, as auto-zero leaves it.
edp azerrp vss outp xamp.xp 1
rdpz azerrp azholdp 1e12
cdpz azholdp vss 1
gdp vss xamp.xp azholdp vss 1e-6
edn azerrn vss outn xamp.xn 1
rdnz azerrn azholdn 1e12
cdnz azholdn vss 1
gdn vss xamp.xn azholdn vss 1e-6
.ends stage

* four amplifiers on the levels of coarse code 4
x0 inp inn tap19 tap17 gate r0p r0n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x1 inp inn tap23 tap13 gate r1p r1n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x2 inp inn tap27 tap9 gate r2p r2n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x3 inp inn tap15 tap21 gate r3p r3n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
cwr0p r0p 0 50f
cwr0n r0n 0 50f
cwr1p r1p 0 50f
cwr1n r1n 0 50f
cwr2p r2p 0 50f
cwr2n r2n 0 50f
cwr3p r3p 0 50f
cwr3n r3n 0 50f

* sixteen fine comparators
xload r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd 0 residue_load

* seven coarse comparators
xcc1 inp inn tap6 tap30 vcmh ph1 ph1e ph2 stc p1 n1 t1 vdd 0 coarse_cmp
xcc2 inp inn tap10 tap26 vcmh ph1 ph1e ph2 stc p2 n2 t2 vdd 0 coarse_cmp
xcc3 inp inn tap14 tap22 vcmh ph1 ph1e ph2 stc p3 n3 t3 vdd 0 coarse_cmp
xcc4 inp inn tap18 tap18 vcmh ph1 ph1e ph2 stc p4 n4 t4 vdd 0 coarse_cmp
xcc5 inp inn tap22 tap14 vcmh ph1 ph1e ph2 stc p5 n5 t5 vdd 0 coarse_cmp
xcc6 inp inn tap26 tap10 vcmh ph1 ph1e ph2 stc p6 n6 t6 vdd 0 coarse_cmp
xcc7 inp inn tap30 tap6 vcmh ph1 ph1e ph2 stc p7 n7 t7 vdd 0 coarse_cmp

* The buffer's feedback is inside the bias cell, so the loop is not opened. A follower
* has H = VCMH/VCMR = T/(1+T), so the loop gain is taken as T = H/(1-H) from a current
* injected at the reference input, which leaves the operating point alone.
iinj 0 xbias.vcmr dc 0 ac 1u

.control
set num_threads=1

* results, kept in the constant plot
let pmmin = 1000
let fcmin = 1e12
let runs = 0

op
let vs = v(vdd)
set vsup = $&vs

foreach phase 0 1
  if $phase = 0
    alter vph1 dc = 0
    alter vph1e dc = 0
    alter vph2 dc = $vsup
    alter vrst dc = $vsup
    alter vgate dc = $vsup
    set tag = "amplify"
  else
    alter vph1 dc = $vsup
    alter vph1e dc = $vsup
    alter vph2 dc = 0
    alter vrst dc = 0
    alter vgate dc = 0
    set tag = "autozero"
  end

  * run the closed loop
  ac dec 40 1k 10g
  let h = v(vcmh) / v(xbias.vcmr)
  let loopgain = h / (1 - h)

  * find the first fall of |T| through one
  let tmag = mag(loopgain)
  let tph = 180 / pi * cph(loopgain)
  let npts = length(tmag)
  let i = 0
  let found = 0
  while i < npts - 1
    if tmag[i] >= 1 and tmag[i + 1] < 1
      let frac = (0 - db(tmag[i])) / (db(tmag[i + 1]) - db(tmag[i]))
      let phc = tph[i] + frac * (tph[i + 1] - tph[i])
      let fc = frequency[i] * (frequency[i + 1] / frequency[i]) ^ frac
      let found = 1
      break
    end
    let i = i + 1
  end
  if found = 0
    echo "vcmh_loop: the $tag loop has no crossover"
    quit 1
  end

  * keep the worse phase
  let turns = floor(tph[0] / 360 + 0.5)
  let pm = 180 + phc - 360 * turns
  let fcm = real(fc) / 1e6
  let dcgain = db(tmag[0])
  echo "vcmh_loop: $tag phase, loop gain $&dcgain dB at 1 kHz, crossover $&fcm MHz, margin $&pm deg"
  if pm < const.pmmin
    let const.pmmin = pm
    let const.fcmin = fcm
  end
  let const.runs = const.runs + 1
end

setplot const
if runs < 2
  echo "vcmh_loop: a phase was not measured"
  quit 1
end
echo "pm_deg = $&pmmin"
echo "ugf_mhz = $&fcmin"
quit 0
.endc
.end
