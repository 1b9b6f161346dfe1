* Fine comparator top plates seen by the four residue amplifiers, without the latches

* Sixteen comparators, each with a P and an N top plate of four units. Comparator
* 4k+j takes 4-j units from residue k and j units from residue k+1 (mod 4).
* The preamplifier gate shows a plate 19 fF in common mode and 57 fF to a differential
* signal at tt (52 to 62 fF over the corners), so each plate carries 19 fF to VSS and each
* pair of plates 19 fF between them. A plate is reset to VCMH through a low-Vt PMOS while
* RSTB is low.
.subckt residue_plates r0p r0n r1p r1n r2p r2n r3p r3n rstb vcmh vdd vss

* P top plates
xu0p0 tp0p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0p1 tp0p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0p2 tp0p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0p3 tp0p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp0p tp0p vss 19f
xs0p tp0p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu1p0 tp1p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1p1 tp1p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1p2 tp1p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1p3 tp1p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp1p tp1p vss 19f
xs1p tp1p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu2p0 tp2p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2p1 tp2p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2p2 tp2p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2p3 tp2p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp2p tp2p vss 19f
xs2p tp2p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu3p0 tp3p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3p1 tp3p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3p2 tp3p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3p3 tp3p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp3p tp3p vss 19f
xs3p tp3p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu4p0 tp4p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4p1 tp4p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4p2 tp4p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4p3 tp4p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp4p tp4p vss 19f
xs4p tp4p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu5p0 tp5p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5p1 tp5p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5p2 tp5p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5p3 tp5p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp5p tp5p vss 19f
xs5p tp5p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu6p0 tp6p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6p1 tp6p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6p2 tp6p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6p3 tp6p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp6p tp6p vss 19f
xs6p tp6p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu7p0 tp7p r1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7p1 tp7p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7p2 tp7p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7p3 tp7p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp7p tp7p vss 19f
xs7p tp7p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu8p0 tp8p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8p1 tp8p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8p2 tp8p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8p3 tp8p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp8p tp8p vss 19f
xs8p tp8p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu9p0 tp9p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9p1 tp9p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9p2 tp9p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9p3 tp9p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp9p tp9p vss 19f
xs9p tp9p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu10p0 tp10p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10p1 tp10p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10p2 tp10p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10p3 tp10p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp10p tp10p vss 19f
xs10p tp10p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu11p0 tp11p r2p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11p1 tp11p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11p2 tp11p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11p3 tp11p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp11p tp11p vss 19f
xs11p tp11p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu12p0 tp12p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12p1 tp12p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12p2 tp12p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12p3 tp12p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp12p tp12p vss 19f
xs12p tp12p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu13p0 tp13p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13p1 tp13p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13p2 tp13p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13p3 tp13p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp13p tp13p vss 19f
xs13p tp13p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu14p0 tp14p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14p1 tp14p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14p2 tp14p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14p3 tp14p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp14p tp14p vss 19f
xs14p tp14p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu15p0 tp15p r3p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15p1 tp15p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15p2 tp15p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15p3 tp15p r0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp15p tp15p vss 19f
xs15p tp15p rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* N top plates
xu0n0 tp0n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0n1 tp0n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0n2 tp0n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu0n3 tp0n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp0n tp0n vss 19f
cd0 tp0p tp0n 19f
xs0n tp0n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu1n0 tp1n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1n1 tp1n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1n2 tp1n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu1n3 tp1n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp1n tp1n vss 19f
cd1 tp1p tp1n 19f
xs1n tp1n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu2n0 tp2n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2n1 tp2n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2n2 tp2n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu2n3 tp2n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp2n tp2n vss 19f
cd2 tp2p tp2n 19f
xs2n tp2n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu3n0 tp3n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3n1 tp3n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3n2 tp3n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu3n3 tp3n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp3n tp3n vss 19f
cd3 tp3p tp3n 19f
xs3n tp3n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu4n0 tp4n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4n1 tp4n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4n2 tp4n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu4n3 tp4n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp4n tp4n vss 19f
cd4 tp4p tp4n 19f
xs4n tp4n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu5n0 tp5n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5n1 tp5n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5n2 tp5n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu5n3 tp5n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp5n tp5n vss 19f
cd5 tp5p tp5n 19f
xs5n tp5n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu6n0 tp6n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6n1 tp6n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6n2 tp6n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu6n3 tp6n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp6n tp6n vss 19f
cd6 tp6p tp6n 19f
xs6n tp6n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu7n0 tp7n r1n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7n1 tp7n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7n2 tp7n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu7n3 tp7n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp7n tp7n vss 19f
cd7 tp7p tp7n 19f
xs7n tp7n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu8n0 tp8n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8n1 tp8n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8n2 tp8n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu8n3 tp8n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp8n tp8n vss 19f
cd8 tp8p tp8n 19f
xs8n tp8n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu9n0 tp9n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9n1 tp9n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9n2 tp9n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu9n3 tp9n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp9n tp9n vss 19f
cd9 tp9p tp9n 19f
xs9n tp9n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu10n0 tp10n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10n1 tp10n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10n2 tp10n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu10n3 tp10n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp10n tp10n vss 19f
cd10 tp10p tp10n 19f
xs10n tp10n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu11n0 tp11n r2n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11n1 tp11n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11n2 tp11n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu11n3 tp11n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp11n tp11n vss 19f
cd11 tp11p tp11n 19f
xs11n tp11n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu12n0 tp12n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12n1 tp12n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12n2 tp12n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu12n3 tp12n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp12n tp12n vss 19f
cd12 tp12p tp12n 19f
xs12n tp12n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu13n0 tp13n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13n1 tp13n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13n2 tp13n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu13n3 tp13n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp13n tp13n vss 19f
cd13 tp13p tp13n 19f
xs13n tp13n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu14n0 tp14n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14n1 tp14n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14n2 tp14n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu14n3 tp14n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp14n tp14n vss 19f
cd14 tp14p tp14n 19f
xs14n tp14n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1
xu15n0 tp15n r3n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15n1 tp15n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15n2 tp15n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xu15n3 tp15n r0n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
cp15n tp15n vss 19f
cd15 tp15p tp15n 19f
xs15n tp15n rstb vcmh vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* residue wiring
cw0p r0p vss 50f
cw0n r0n vss 50f
cw1p r1p vss 50f
cw1n r1n vss 50f
cw2p r2p vss 50f
cw2n r2n vss 50f
cw3p r3p vss 50f
cw3n r3n vss 50f
.ends residue_plates
