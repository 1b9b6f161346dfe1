URBIS fine comparator, input-referred offset at the network input
.option num_threads=1
.param vin=0
* VCMH follows the bias block, 13/19 of the supply
.param vcmh={13/19*vdd}
.csparam vddc = {vdd}

* supply and top-plate common mode
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcmh}
rcm vcm_src vcmh 1k
xdecap vcmh 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* residue inputs, four of a side tied, through a residue amplifier's output resistance
vap ap_src 0 pwl(0 {vcmh} 25.7n {vcmh} 27.7n {vcmh+vin/2})
van an_src 0 pwl(0 {vcmh} 25.7n {vcmh} 27.7n {vcmh-vin/2})
rap ap_src ap 1k
ran an_src an 1k

* clocks through 50 Ohm, 100 ps edges
* PH1 and PH1E start high so that the operating point has the top plates at VCMH.
* STF rises at 0.2 ns, which leaves the latch holding a real decision when the plates are released.
vph1 ph1_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vph1e ph1e_src 0 pwl(0 {vdd} 24.7n {vdd} 24.8n 0 51n 0 51.1n {vdd})
vstf stf_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 25n {vdd} 25.1n 0 50n 0 50.1n {vdd})
rph1 ph1_src ph1 50
rph1e ph1e_src ph1e 50
rstf stf_src stf 50

* comparator with its encoder load
xdut ap ap ap ap an an an an vcmh ph1 ph1e stf q qb vdd 0 fine_cmp
cq q 0 5f
cqb qb 0 5f

.save v(q) v(qb)

.control
set num_threads=1

* search state and sentinels, kept in the constant plot
* Q and QB can settle a few uV below ground, so a sentinel counts only below -0.5 V.
let lo = -30m
let hi = 30m
let mid = 0
let step = 0
let qlo = -1
let qblo = -1
let qhi = -1
let qbhi = -1
let qmid = -1
let qbmid = -1

* Q is read at 74.5 ns, where the encoder samples it, 24.5 ns after the strobe.

* check that the range brackets the offset
echo "fine_offset: range ends"
alterparam vin = -30m
reset
tran 0.5n 74.5n
let qlo = -1
meas tran qlo find v(q) at=74.5n
let qblo = -1
meas tran qblo find v(qb) at=74.5n
alterparam vin = 30m
reset
tran 0.5n 74.5n
let qhi = -1
meas tran qhi find v(q) at=74.5n
let qbhi = -1
meas tran qbhi find v(qb) at=74.5n
if qlo < -0.5 or qblo < -0.5 or qhi < -0.5 or qbhi < -0.5
  echo "fine_offset: output not measured at the range ends"
  quit 1
end
if qlo > vddc/2 or qblo < vddc/2 or qhi < vddc/2 or qbhi > vddc/2
  echo "fine_offset: the search range does not bracket the offset"
  quit 1
end

* bisect the input, 60 mV in 8 steps to 0.23 mV
while step < 8
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 0.5n 74.5n
  let qmid = -1
  meas tran qmid find v(q) at=74.5n
  let qbmid = -1
  meas tran qbmid find v(qb) at=74.5n
  if qmid < -0.5 or qbmid < -0.5
    echo "fine_offset: output not measured during the search"
    quit 1
  end
  if abs(qmid - qbmid) < vddc/2
    echo "fine_offset: no decision during the search"
    quit 1
  end
  if qmid > qbmid
    let hi = mid
  else
    let lo = mid
  end
  echo "fine_offset: step $&step, input $&mid V, Q at $&qmid V"
  destroy all
  let step = step + 1
end

let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
