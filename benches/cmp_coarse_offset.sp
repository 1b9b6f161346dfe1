URBIS coarse comparator, input-referred offset
.option num_threads=1
.param vin=0
* VCMH follows the bias block, 13/19 of the supply
.param vcmh={13/19*vdd}
.param vcml=0.40
.csparam vddc = {vdd}

* supply and top-plate common mode
vdd vdd 0 {vdd}
vcm vcm_src 0 {vcmh}
rcm vcm_src vcmh 1k
xdecap vcmh 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* middle threshold, both sides on tap 18 through its ladder Thevenin resistance
vtap tap_src 0 {vcml}
rtap tap_src tap 1k
ctap tap 0 20f

* differential input through 50 Ohm
vinp inp_src 0 {vcml+vin/2}
vinn inn_src 0 {vcml-vin/2}
rinp inp_src inp 50
rinn inn_src inn 50

* clocks through 50 Ohm, 100 ps edges
* PH1 and PH1E start high so that the operating point has the top plates at VCMH.
vph1 ph1_src 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vph1e ph1e_src 0 pwl(0 {vdd} 24.7n {vdd} 24.8n 0)
vph2 ph2_src 0 pwl(0 0 25.7n 0 25.8n {vdd})
vstc stc_src 0 pwl(0 0 26.7n 0 26.8n {vdd})
rph1 ph1_src ph1 50
rph1e ph1e_src ph1e 50
rph2 ph2_src ph2 50
rstc stc_src stc 50

* comparator with its window and encoder loads
xdut inp inn tap tap vcmh ph1 ph1e ph2 stc p n t vdd 0 coarse_cmp
cp p 0 15f
cn n 0 15f
ct t 0 5f

.save v(p) v(n)

.control
set num_threads=1

* search state and sentinels, kept in the constant plot
let lo = -30m
let hi = 30m
let mid = 0
let step = 0
let plo = -1
let nlo = -1
let phi = -1
let nhi = -1
let pmid = -1
let nmid = -1

* P and N are read at 30 ns, 3.3 ns after the strobe.

* check that the range brackets the offset
echo "cmp_coarse_offset: range ends"
alterparam vin = -30m
reset
tran 0.1n 30n
meas tran plo find v(p) at=30n
meas tran nlo find v(n) at=30n
alterparam vin = 30m
reset
tran 0.1n 30n
meas tran phi find v(p) at=30n
meas tran nhi find v(n) at=30n
if plo < -0.5 or nlo < -0.5 or phi < -0.5 or nhi < -0.5
  echo "cmp_coarse_offset: output not measured at the range ends"
  quit 1
end
if plo > vddc/2 or nlo < vddc/2 or phi < vddc/2 or nhi > vddc/2
  echo "cmp_coarse_offset: the search range does not bracket the offset"
  quit 1
end

* bisect the input, 60 mV in 8 steps to 0.23 mV
while step < 8
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 0.1n 30n
  let pmid = -1
  let nmid = -1
  meas tran pmid find v(p) at=30n
  meas tran nmid find v(n) at=30n
  if pmid < -0.5 or nmid < -0.5
    echo "cmp_coarse_offset: output not measured during the search"
    quit 1
  end
  * Take an input that leaves the latch undecided as the threshold itself.
  if abs(pmid - nmid) < vddc/2
    echo "cmp_coarse_offset: undecided at input $&mid V, taken as the threshold"
    let lo = mid
    let hi = mid
  else
    if pmid > nmid
      let hi = mid
    else
      let lo = mid
    end
  end
  echo "cmp_coarse_offset: step $&step, input $&mid V, P at $&pmid V"
  destroy all
  let step = step + 1
end

let offset_mv = (lo + hi)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
