v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VINP}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VINN}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=CSP}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=CSN}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=VCMH}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=VBN}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=VBC}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=PH1}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=PH1E}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSP W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l15 lab=VINP}
C {lab_pin.sym} 20 30 0 0 {name=l16 lab=CSP}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=PH1}
C {lab_pin.sym} 20 0 0 0 {name=l18 lab=VSS}
T {input switch, under 500 Ohm from 0.13 to 0.67 V at ss} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSN W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=VINN}
C {lab_pin.sym} 220 30 0 0 {name=l20 lab=CSN}
C {lab_pin.sym} 180 0 0 0 {name=l21 lab=PH1}
C {lab_pin.sym} 220 0 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CS1P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l23 lab=XP}
C {lab_pin.sym} 400 30 0 0 {name=l24 lab=CSP}
T {sampling unit, bottom plate on CSP} 420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CS1N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=XN}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=CSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CS2P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 520 30 0 0 {name=l28 lab=CSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 200 0 0 {name=CS2N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l29 lab=XN}
C {lab_pin.sym} 520 230 0 0 {name=l30 lab=CSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CS3P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l31 lab=XP}
C {lab_pin.sym} 640 30 0 0 {name=l32 lab=CSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=CS3N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 170 0 0 {name=l33 lab=XN}
C {lab_pin.sym} 640 230 0 0 {name=l34 lab=CSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=CS4P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 -30 0 0 {name=l35 lab=XP}
C {lab_pin.sym} 760 30 0 0 {name=l36 lab=CSP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 200 0 0 {name=CS4N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 760 170 0 0 {name=l37 lab=XN}
C {lab_pin.sym} 760 230 0 0 {name=l38 lab=CSN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CFP model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l39 lab=XP}
C {lab_pin.sym} 900 30 0 0 {name=l40 lab=OUTP}
T {feedback unit, gain of 4} 920 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CFN model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 900 230 0 0 {name=l42 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MAZP W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 270 0 0 {name=l44 lab=XP}
C {lab_pin.sym} -20 300 0 0 {name=l45 lab=PH1EB}
C {lab_pin.sym} 20 300 0 0 {name=l46 lab=VCMH}
T {auto-zero, standard Vt at L=0.15 for half the low-Vt threshold mismatch on a shorter channel; W=4 holds the summing node while the input tracks, and a wider switch lowers the settled common mode at ff_hot; n-well at VCMH, its source level, so no body effect: 4.6 instead of 10 kOhm at ss_cold keeps the auto-zero loop's margin} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MAZN W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l47 lab=OUTN}
C {lab_pin.sym} 220 270 0 0 {name=l48 lab=XN}
C {lab_pin.sym} 180 300 0 0 {name=l49 lab=PH1EB}
C {lab_pin.sym} 220 300 0 0 {name=l50 lab=VCMH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M1 W=32 L=0.3 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=DP}
C {lab_pin.sym} 20 630 0 0 {name=l52 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 20 600 0 0 {name=l54 lab=VSS}
T {input pair, W=32 L=0.3 gives about 1.7 mS at 94 uA, low-Vt for tail headroom at VCMH; the gm keeps the summing node still while the input tracks in auto-zero} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M2 W=32 L=0.3 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.009062 nrs=0.009062 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l55 lab=DN}
C {lab_pin.sym} 220 630 0 0 {name=l56 lab=TAIL}
C {lab_pin.sym} 180 600 0 0 {name=l57 lab=XN}
C {lab_pin.sym} 220 600 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M3 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l59 lab=OUTP}
C {lab_pin.sym} 20 480 0 0 {name=l60 lab=DP}
C {lab_pin.sym} -20 450 0 0 {name=l61 lab=VBC}
C {lab_pin.sym} 20 450 0 0 {name=l62 lab=VSS}
T {cascode, VBC sits 5/19 of VDD above VCMH so both pair and cascode stay saturated} 40 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=M4 W=10 L=0.15 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 220 480 0 0 {name=l64 lab=DN}
C {lab_pin.sym} 180 450 0 0 {name=l65 lab=VBC}
C {lab_pin.sym} 220 450 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M5 W=4 L=1 nf=1 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l67 lab=TAIL}
C {lab_pin.sym} 120 830 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 80 800 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 120 800 0 0 {name=l70 lab=VSS}
T {tail, ten units of the bias diode for 200 uA} 140 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=M8 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1180 0 0 {name=l79 lab=OUTP}
C {lab_pin.sym} 20 1120 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} -20 1150 0 0 {name=l81 lab=CTRL}
C {lab_pin.sym} 20 1150 0 0 {name=l82 lab=VDD}
T {whole load on CTRL, standard Vt: the replica mismatch reaches the CM one to one, at half the low-Vt sigma} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1150 0 0 {name=M9 W=40 L=1 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1180 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 220 1120 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 180 1150 0 0 {name=l85 lab=CTRL}
C {lab_pin.sym} 220 1150 0 0 {name=l86 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CC1P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l87 lab=CTRL}
C {lab_pin.sym} 400 630 0 0 {name=l88 lab=OUTP}
T {two CMFB sense units per side halve the CM step from switch charge} 420 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 600 0 0 {name=CC1N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l89 lab=CTRL}
C {lab_pin.sym} 520 630 0 0 {name=l90 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 500 0 0 {name=CC2P model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l91 lab=CTRL}
C {lab_pin.sym} 400 530 0 0 {name=l92 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 0 0 {name=CC2N model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l93 lab=CTRL}
C {lab_pin.sym} 520 530 0 0 {name=l94 lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CRP model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l95 lab=CRBP}
C {lab_pin.sym} 400 830 0 0 {name=l96 lab=CRTP}
T {four refresh units per side, so a fC of stray charge moves the CM by 8 mV} 420 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 800 0 0 {name=CRN model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l97 lab=CRBN}
C {lab_pin.sym} 520 830 0 0 {name=l98 lab=CRTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=MR1P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 480 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 720 420 0 0 {name=l100 lab=CRTP}
C {lab_pin.sym} 680 450 0 0 {name=l101 lab=PH1EB}
C {lab_pin.sym} 720 450 0 0 {name=l102 lab=VDD}
T {refresh across the sense units while PH1E is high, minimum width, low-Vt NMOS for CTRL down to 0.25 V at ss_cold} 740 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 450 0 0 {name=MR2P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 420 0 0 {name=l103 lab=CTRL}
C {lab_pin.sym} 870 480 0 0 {name=l104 lab=CRBP}
C {lab_pin.sym} 830 450 0 0 {name=l105 lab=PH1E}
C {lab_pin.sym} 870 450 0 0 {name=l106 lab=VSS}
T {PMOS half on CTRL is standard Vt at minimum size: a 0.35 um lvt device left its channel charge on CTRL every cycle and set the auto-zero common mode 12 mV high at ff_hot} 890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MR3P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 480 0 0 {name=l107 lab=CTRL}
C {lab_pin.sym} 1020 420 0 0 {name=l108 lab=CRBP}
C {lab_pin.sym} 980 450 0 0 {name=l109 lab=PH1EB}
C {lab_pin.sym} 1020 450 0 0 {name=l110 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 650 0 0 {name=MR4P W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 680 0 0 {name=l111 lab=VCMH}
C {lab_pin.sym} 720 620 0 0 {name=l112 lab=CRTP}
C {lab_pin.sym} 680 650 0 0 {name=l113 lab=PH1}
C {lab_pin.sym} 720 650 0 0 {name=l114 lab=VDD}
T {precharge to VCMH and VBP while PH1 is low, low-Vt NMOS and standard PMOS so one half conducts from 0.25 to 0.85 V} 740 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 650 0 0 {name=MR5P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 620 0 0 {name=l115 lab=VBP}
C {lab_pin.sym} 870 680 0 0 {name=l116 lab=CRBP}
C {lab_pin.sym} 830 650 0 0 {name=l117 lab=PH1B}
C {lab_pin.sym} 870 650 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MR6P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 680 0 0 {name=l119 lab=VBP}
C {lab_pin.sym} 1020 620 0 0 {name=l120 lab=CRBP}
C {lab_pin.sym} 980 650 0 0 {name=l121 lab=PH1}
C {lab_pin.sym} 1020 650 0 0 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 950 0 0 {name=MR1N W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 980 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 720 920 0 0 {name=l124 lab=CRTN}
C {lab_pin.sym} 680 950 0 0 {name=l125 lab=PH1EB}
C {lab_pin.sym} 720 950 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 950 0 0 {name=MR2N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 920 0 0 {name=l127 lab=CTRL}
C {lab_pin.sym} 870 980 0 0 {name=l128 lab=CRBN}
C {lab_pin.sym} 830 950 0 0 {name=l129 lab=PH1E}
C {lab_pin.sym} 870 950 0 0 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=MR3N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 980 0 0 {name=l131 lab=CTRL}
C {lab_pin.sym} 1020 920 0 0 {name=l132 lab=CRBN}
C {lab_pin.sym} 980 950 0 0 {name=l133 lab=PH1EB}
C {lab_pin.sym} 1020 950 0 0 {name=l134 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1150 0 0 {name=MR4N W=0.42 L=0.35 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1180 0 0 {name=l135 lab=VCMH}
C {lab_pin.sym} 720 1120 0 0 {name=l136 lab=CRTN}
C {lab_pin.sym} 680 1150 0 0 {name=l137 lab=PH1}
C {lab_pin.sym} 720 1150 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 1150 0 0 {name=MR5N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1120 0 0 {name=l139 lab=VBP}
C {lab_pin.sym} 870 1180 0 0 {name=l140 lab=CRBN}
C {lab_pin.sym} 830 1150 0 0 {name=l141 lab=PH1B}
C {lab_pin.sym} 870 1150 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1150 0 0 {name=MR6N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1180 0 0 {name=l143 lab=VBP}
C {lab_pin.sym} 1020 1120 0 0 {name=l144 lab=CRBN}
C {lab_pin.sym} 980 1150 0 0 {name=l145 lab=PH1}
C {lab_pin.sym} 1020 1150 0 0 {name=l146 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l147 lab=PH1B}
C {lab_pin.sym} 1220 30 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l149 lab=PH1}
C {lab_pin.sym} 1220 0 0 0 {name=l150 lab=VSS}
T {local inverters, light load} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MI2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -120 0 0 {name=l151 lab=PH1B}
C {lab_pin.sym} 1220 -180 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 1180 -150 0 0 {name=l153 lab=PH1}
C {lab_pin.sym} 1220 -150 0 0 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 0 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l155 lab=PH1EB}
C {lab_pin.sym} 1370 30 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1330 0 0 0 {name=l157 lab=PH1E}
C {lab_pin.sym} 1370 0 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -150 0 0 {name=MI4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -120 0 0 {name=l159 lab=PH1EB}
C {lab_pin.sym} 1370 -180 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 1330 -150 0 0 {name=l161 lab=PH1E}
C {lab_pin.sym} 1370 -150 0 0 {name=l162 lab=VDD}
C {capa.sym} 1600 600 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 1600 570 0 0 {name=l163 lab=XP}
C {lab_pin.sym} 1600 630 0 0 {name=l164 lab=VSS}
C {capa.sym} 1700 600 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1700 570 0 0 {name=l165 lab=XN}
C {lab_pin.sym} 1700 630 0 0 {name=l166 lab=VSS}
C {capa.sym} 1800 600 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1800 570 0 0 {name=l167 lab=DP}
C {lab_pin.sym} 1800 630 0 0 {name=l168 lab=VSS}
C {capa.sym} 1900 600 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1900 570 0 0 {name=l169 lab=DN}
C {lab_pin.sym} 1900 630 0 0 {name=l170 lab=VSS}
C {capa.sym} 2000 600 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 2000 570 0 0 {name=l171 lab=TAIL}
C {lab_pin.sym} 2000 630 0 0 {name=l172 lab=VSS}
C {capa.sym} 2100 600 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 2100 570 0 0 {name=l173 lab=CTRL}
C {lab_pin.sym} 2100 630 0 0 {name=l174 lab=VSS}
C {capa.sym} 2200 600 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 2200 570 0 0 {name=l175 lab=CRTP}
C {lab_pin.sym} 2200 630 0 0 {name=l176 lab=VSS}
C {capa.sym} 2300 600 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 2300 570 0 0 {name=l177 lab=CRBP}
C {lab_pin.sym} 2300 630 0 0 {name=l178 lab=VSS}
C {capa.sym} 2400 600 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 2400 570 0 0 {name=l179 lab=CRTN}
C {lab_pin.sym} 2400 630 0 0 {name=l180 lab=VSS}
C {capa.sym} 2500 600 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 2500 570 0 0 {name=l181 lab=CRBN}
C {lab_pin.sym} 2500 630 0 0 {name=l182 lab=VSS}
C {capa.sym} 2600 600 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 2600 570 0 0 {name=l183 lab=PH1B}
C {lab_pin.sym} 2600 630 0 0 {name=l184 lab=VSS}
C {capa.sym} 2700 600 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 2700 570 0 0 {name=l185 lab=PH1EB}
C {lab_pin.sym} 2700 630 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=CRP2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l900 lab=CRBP}
C {lab_pin.sym} 400 1030 0 0 {name=l901 lab=CRTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1100 0 0 {name=CRP3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l902 lab=CRBP}
C {lab_pin.sym} 400 1130 0 0 {name=l903 lab=CRTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CRP4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l904 lab=CRBP}
C {lab_pin.sym} 400 1230 0 0 {name=l905 lab=CRTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1000 0 0 {name=CRN2 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l906 lab=CRBN}
C {lab_pin.sym} 520 1030 0 0 {name=l907 lab=CRTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=CRN3 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l908 lab=CRBN}
C {lab_pin.sym} 520 1130 0 0 {name=l909 lab=CRTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CRN4 model=cap_mim_m3_1 W=3.7 L=3.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l910 lab=CRBN}
C {lab_pin.sym} 520 1230 0 0 {name=l911 lab=CRTN}
