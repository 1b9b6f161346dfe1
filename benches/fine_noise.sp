URBIS fine comparator noise at the strobe
.option num_threads=1
* VCMH follows the bias block, 13/19 of the supply
.param vcmh={13/19*vdd}

* supply and top-plate common mode
vdd vdd 0 {vdd}
vcm vcmh 0 {vcmh}

* residues at VCMH, the AC input between the sides
van an 0 dc {vcmh}
vap ap an dc 0 ac 1

* The plates are held by their reset switches, because a released plate has no DC
* level. The strobe sits part way up, so the input pair and latch act as a preamplifier;
* the run steps it and the model takes the level of highest gain.
.param strobe=0.5
vph1 ph1 0 {vdd}
vph1e ph1e 0 {vdd}
vstf stf 0 {strobe*vdd}

* comparator with its encoder load
xdut ap ap ap ap an an an an vcmh ph1 ph1e stf q qb vdd 0 fine_cmp
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
foreach strobe 0.40 0.45 0.50 0.55 0.60
  alterparam strobe = $strobe
  reset
  noise v(xdut.dp, xdut.dn) vap dec 20 1e5 1e11
  setplot previous
  let density = inoise_spectrum
  let gain = onoise_spectrum / inoise_spectrum
  wrdata fine_noise_$strobe density gain
end
quit 0
.endc
.end
