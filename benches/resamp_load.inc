* Fine comparator networks seen by the four residue amplifiers

* The sixteen real fine comparators, wired as in the core: comparator 4k+j takes 4-j
* units from residue k and j units from residue k+1 (mod 4). Their top plates reset to
* VCMH while RSTB is low and float otherwise; the strobe is held in reset, as it is
* while the residues settle.
.subckt residue_load r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd vss

* reset phase from RSTB
xinvn ph1e rstb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xinvp ph1e rstb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* comparators
xfc0 r0p r0p r0p r0p r0n r0n r0n r0n vcmh vss ph1e vss q0 qb0 vdd vss fine_cmp
cq0 q0 vss 5f
cqb0 qb0 vss 5f
xfc1 r0p r0p r0p r1p r0n r0n r0n r1n vcmh vss ph1e vss q1 qb1 vdd vss fine_cmp
cq1 q1 vss 5f
cqb1 qb1 vss 5f
xfc2 r0p r0p r1p r1p r0n r0n r1n r1n vcmh vss ph1e vss q2 qb2 vdd vss fine_cmp
cq2 q2 vss 5f
cqb2 qb2 vss 5f
xfc3 r0p r1p r1p r1p r0n r1n r1n r1n vcmh vss ph1e vss q3 qb3 vdd vss fine_cmp
cq3 q3 vss 5f
cqb3 qb3 vss 5f
xfc4 r1p r1p r1p r1p r1n r1n r1n r1n vcmh vss ph1e vss q4 qb4 vdd vss fine_cmp
cq4 q4 vss 5f
cqb4 qb4 vss 5f
xfc5 r1p r1p r1p r2p r1n r1n r1n r2n vcmh vss ph1e vss q5 qb5 vdd vss fine_cmp
cq5 q5 vss 5f
cqb5 qb5 vss 5f
xfc6 r1p r1p r2p r2p r1n r1n r2n r2n vcmh vss ph1e vss q6 qb6 vdd vss fine_cmp
cq6 q6 vss 5f
cqb6 qb6 vss 5f
xfc7 r1p r2p r2p r2p r1n r2n r2n r2n vcmh vss ph1e vss q7 qb7 vdd vss fine_cmp
cq7 q7 vss 5f
cqb7 qb7 vss 5f
xfc8 r2p r2p r2p r2p r2n r2n r2n r2n vcmh vss ph1e vss q8 qb8 vdd vss fine_cmp
cq8 q8 vss 5f
cqb8 qb8 vss 5f
xfc9 r2p r2p r2p r3p r2n r2n r2n r3n vcmh vss ph1e vss q9 qb9 vdd vss fine_cmp
cq9 q9 vss 5f
cqb9 qb9 vss 5f
xfc10 r2p r2p r3p r3p r2n r2n r3n r3n vcmh vss ph1e vss q10 qb10 vdd vss fine_cmp
cq10 q10 vss 5f
cqb10 qb10 vss 5f
xfc11 r2p r3p r3p r3p r2n r3n r3n r3n vcmh vss ph1e vss q11 qb11 vdd vss fine_cmp
cq11 q11 vss 5f
cqb11 qb11 vss 5f
xfc12 r3p r3p r3p r3p r3n r3n r3n r3n vcmh vss ph1e vss q12 qb12 vdd vss fine_cmp
cq12 q12 vss 5f
cqb12 qb12 vss 5f
xfc13 r3p r3p r3p r0p r3n r3n r3n r0n vcmh vss ph1e vss q13 qb13 vdd vss fine_cmp
cq13 q13 vss 5f
cqb13 qb13 vss 5f
xfc14 r3p r3p r0p r0p r3n r3n r0n r0n vcmh vss ph1e vss q14 qb14 vdd vss fine_cmp
cq14 q14 vss 5f
cqb14 qb14 vss 5f
xfc15 r3p r0p r0p r0p r3n r0n r0n r0n vcmh vss ph1e vss q15 qb15 vdd vss fine_cmp
cq15 q15 vss 5f
cqb15 qb15 vss 5f
.ends residue_load
