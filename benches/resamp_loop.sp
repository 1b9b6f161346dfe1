Residue amplifier loop margins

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
vrst rsts 0 dc {vdd}
rrst rsts rstb 50
vgate gates 0 dc {vdd}
rgate gates gate 50

* shared input and references
vin ins 0 dc 0.4
vrefp refps 0 dc 0.415625
vrefn refns 0 dc 0.384375
rrefp refps refp 10
rrefn refns refn 10

* Four amplifiers are driven alike, so the networks between them carry no current.
.subckt stage refp refn ins gate outp outn vcmh vbn vbc vbp ph1 ph1e vdd vss
rinp ins inp 50
rinn ins inn 50
xrthp refp tapp vss sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
xrthn refn tapn vss sky130_fd_pr__res_high_po w=1.41 l=2.5 mult=1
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

* DM injection at the gates, CM injection at CTRL
idm xamp.xn xamp.xp dc 0 ac 0
icm vss xamp.ctrl dc 0 ac 0

* AC shorts for the dead loop, on the input-pair drains or on the outputs
rdp xamp.dp dps 1e15
cdp dps vss 1
rdn xamp.dn dns 1e15
cdn dns vss 1
rop outp ops 1e15
cop ops vss 1
ron outn ons 1e15
con ons vss 1
.ends stage

x0 refp refn ins gate r0p r0n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x1 refp refn ins gate r1p r1n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x2 refp refn ins gate r2p r2n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
x3 refp refn ins gate r3p r3n vcmh vbn vbc vbp ph1 ph1e vdd 0 stage
xload r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd 0 residue_load

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = $&vs

* Loop gain by Blackman's formula at the injection node: T = Z(dead)/Z(closed) - 1.
* The dead loop shorts the controlled source's output (input-pair drains for DM, the
* outputs for CM) and leaves every capacitance at the injection node in place.
foreach phase 0 1
  if $phase = 0
    alter vph1 dc = 0
    alter vph1e dc = 0
    alter vrst dc = $vsup
    alter vgate dc = $vsup
    set tag = ""
  else
    alter vph1 dc = $vsup
    alter vph1e dc = $vsup
    alter vrst dc = 0
    alter vgate dc = 0
    set tag = "_autozero"
  end

  foreach mode 0 1
    if $mode = 0
      set kind = "diff"
      foreach k 0 1 2 3
        alter @i.x{$k}.idm[acmag] = 1
        alter @i.x{$k}.icm[acmag] = 0
      end
    else
      set kind = "cm"
      foreach k 0 1 2 3
        alter @i.x{$k}.idm[acmag] = 0
        alter @i.x{$k}.icm[acmag] = 1
      end
    end

    * run the closed loop
    foreach k 0 1 2 3
      alter @r.x{$k}.rdp[resistance] = 1e15
      alter @r.x{$k}.rdn[resistance] = 1e15
      alter @r.x{$k}.rop[resistance] = 1e15
      alter @r.x{$k}.ron[resistance] = 1e15
    end
    ac dec 40 100k 20g
    if $mode = 0
      let zclosed = v(x0.xamp.xp) - v(x0.xamp.xn)
    else
      let zclosed = v(x0.xamp.ctrl)
    end
    set closedplot = $curplot

    * short the controlled source's output and rerun
    foreach k 0 1 2 3
      if $mode = 0
        alter @r.x{$k}.rdp[resistance] = 1e-3
        alter @r.x{$k}.rdn[resistance] = 1e-3
      else
        alter @r.x{$k}.rop[resistance] = 1e-3
        alter @r.x{$k}.ron[resistance] = 1e-3
      end
    end
    ac dec 40 100k 20g
    if $mode = 0
      let zdead = v(x0.xamp.xp) - v(x0.xamp.xn)
    else
      let zdead = v(x0.xamp.ctrl)
    end
    let loopgain = zdead / {$closedplot}.zclosed - 1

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

    if found = 1
      let turns = floor(tph[0] / 360 + 0.5)
      let pm = 180 + phc - 360 * turns
      let fcm = real(fc) / 1e6
      echo "{$kind} loop{$tag} crosses over at $&fcm MHz"
      echo "pm_{$kind}{$tag}_deg = $&pm"
    else
      echo "{$kind} loop{$tag} has no crossover"
    end
  end
end
quit 0
.endc
.end
