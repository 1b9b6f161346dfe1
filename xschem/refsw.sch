v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference gates: window n closes the gates of levels 2n-1 and 2n} -600 -1150 0 0 0.4 0.4 {}
T {P(-1), P(0), N(8) and N(9) are tied high, so every window is one NAND2 and one inverter with equal delay} -600 -1110 0 0 0.3 0.3 {}
T {Every window and every gate is sized as the ones annotated in window 0} -600 -1050 0 0 0.3 0.3 {}
T {Level m takes tap 2m+3 on the P side and tap 33-2m on the N side, into amplifier m mod 4} -600 -1080 0 0 0.3 0.3 {}
C {iopin.sym} -900 -1000 0 1 {name=p1 lab=T1}
C {iopin.sym} -900 -970 0 1 {name=p2 lab=T3}
C {iopin.sym} -900 -940 0 1 {name=p3 lab=T5}
C {iopin.sym} -900 -910 0 1 {name=p4 lab=T7}
C {iopin.sym} -900 -880 0 1 {name=p5 lab=T9}
C {iopin.sym} -900 -850 0 1 {name=p6 lab=T11}
C {iopin.sym} -900 -820 0 1 {name=p7 lab=T13}
C {iopin.sym} -900 -790 0 1 {name=p8 lab=T15}
C {iopin.sym} -900 -760 0 1 {name=p9 lab=T17}
C {iopin.sym} -900 -730 0 1 {name=p10 lab=T19}
C {iopin.sym} -900 -700 0 1 {name=p11 lab=T21}
C {iopin.sym} -900 -670 0 1 {name=p12 lab=T23}
C {iopin.sym} -900 -640 0 1 {name=p13 lab=T25}
C {iopin.sym} -900 -610 0 1 {name=p14 lab=T27}
C {iopin.sym} -900 -580 0 1 {name=p15 lab=T29}
C {iopin.sym} -900 -550 0 1 {name=p16 lab=T31}
C {iopin.sym} -900 -520 0 1 {name=p17 lab=T33}
C {iopin.sym} -900 -490 0 1 {name=p18 lab=T35}
C {ipin.sym} -900 -460 0 1 {name=p19 lab=P1}
C {ipin.sym} -900 -430 0 1 {name=p20 lab=P2}
C {ipin.sym} -900 -400 0 1 {name=p21 lab=P3}
C {ipin.sym} -900 -370 0 1 {name=p22 lab=P4}
C {ipin.sym} -900 -340 0 1 {name=p23 lab=P5}
C {ipin.sym} -900 -310 0 1 {name=p24 lab=P6}
C {ipin.sym} -900 -280 0 1 {name=p25 lab=P7}
C {ipin.sym} -900 -250 0 1 {name=p26 lab=N1}
C {ipin.sym} -900 -220 0 1 {name=p27 lab=N2}
C {ipin.sym} -900 -190 0 1 {name=p28 lab=N3}
C {ipin.sym} -900 -160 0 1 {name=p29 lab=N4}
C {ipin.sym} -900 -130 0 1 {name=p30 lab=N5}
C {ipin.sym} -900 -100 0 1 {name=p31 lab=N6}
C {ipin.sym} -900 -70 0 1 {name=p32 lab=N7}
C {iopin.sym} -900 -40 0 1 {name=p33 lab=CS0P}
C {iopin.sym} -900 -10 0 1 {name=p34 lab=CS0N}
C {iopin.sym} -900 20 0 1 {name=p35 lab=CS1P}
C {iopin.sym} -900 50 0 1 {name=p36 lab=CS1N}
C {iopin.sym} -900 80 0 1 {name=p37 lab=CS2P}
C {iopin.sym} -900 110 0 1 {name=p38 lab=CS2N}
C {iopin.sym} -900 140 0 1 {name=p39 lab=CS3P}
C {iopin.sym} -900 170 0 1 {name=p40 lab=CS3N}
C {iopin.sym} -900 200 0 1 {name=p41 lab=VDD}
C {iopin.sym} -900 230 0 1 {name=p42 lab=VSS}
T {window 0: VDD and N1} -100 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPA0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -870 0 0 {name=lMPA0_0 lab=WB0}
C {lab_pin.sym} -20 -900 0 0 {name=lMPA0_1 lab=VDD}
C {lab_pin.sym} 20 -930 0 0 {name=lMPA0_2 lab=VDD}
C {lab_pin.sym} 20 -900 0 0 {name=lMPA0_3 lab=VDD}
T {minimum NAND2; only the inverter drives} 60 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -900 0 0 {name=MPB0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -870 0 0 {name=lMPB0_0 lab=WB0}
C {lab_pin.sym} 100 -900 0 0 {name=lMPB0_1 lab=N1}
C {lab_pin.sym} 140 -930 0 0 {name=lMPB0_2 lab=VDD}
C {lab_pin.sym} 140 -900 0 0 {name=lMPB0_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNA0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -830 0 0 {name=lMNA0_0 lab=WB0}
C {lab_pin.sym} -20 -800 0 0 {name=lMNA0_1 lab=VDD}
C {lab_pin.sym} 20 -770 0 0 {name=lMNA0_2 lab=WM0}
C {lab_pin.sym} 20 -800 0 0 {name=lMNA0_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -720 0 0 {name=MNB0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -750 0 0 {name=lMNB0_0 lab=WM0}
C {lab_pin.sym} -20 -720 0 0 {name=lMNB0_1 lab=N1}
C {lab_pin.sym} 20 -690 0 0 {name=lMNB0_2 lab=VSS}
C {lab_pin.sym} 20 -720 0 0 {name=lMNB0_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=MPI0 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -870 0 0 {name=lMPI0_0 lab=W0}
C {lab_pin.sym} 280 -900 0 0 {name=lMPI0_1 lab=WB0}
C {lab_pin.sym} 320 -930 0 0 {name=lMPI0_2 lab=VDD}
C {lab_pin.sym} 320 -900 0 0 {name=lMPI0_3 lab=VDD}
T {drives four 10 um gates (about 80 fF) in under 0.2 ns} 360 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=MNI0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=lMNI0_0 lab=W0}
C {lab_pin.sym} 280 -800 0 0 {name=lMNI0_1 lab=WB0}
C {lab_pin.sym} 320 -770 0 0 {name=lMNI0_2 lab=VSS}
C {lab_pin.sym} 320 -800 0 0 {name=lMNI0_3 lab=VSS}
C {capa.sym} 240 -840 0 0 {name=CWB0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -870 0 0 {name=lCWB0_0 lab=WB0}
C {lab_pin.sym} 240 -810 0 0 {name=lCWB0_1 lab=VSS}
C {capa.sym} 240 -740 0 0 {name=CWM0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -770 0 0 {name=lCWM0_0 lab=WM0}
C {lab_pin.sym} 240 -710 0 0 {name=lCWM0_1 lab=VSS}
C {capa.sym} 460 -840 0 0 {name=CWW0 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 -870 0 0 {name=lCWW0_0 lab=W0}
C {lab_pin.sym} 460 -810 0 0 {name=lCWW0_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -860 0 0 {name=MST1P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -890 0 0 {name=lMST1P_0 lab=CS3P}
C {lab_pin.sym} 630 -860 0 0 {name=lMST1P_1 lab=W0}
C {lab_pin.sym} 670 -830 0 0 {name=lMST1P_2 lab=T1}
C {lab_pin.sym} 670 -860 0 0 {name=lMST1P_3 lab=VSS}
T {lvt for overdrive at the 0.67 V top of the range; W=10 keeps it under 500 Ohm at ss_cold; drain on the amplifier side} 710 -870 0 0 0.2 0.2 {}
T {level -1} 630 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 -860 0 0 {name=MST35N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -890 0 0 {name=lMST35N_0 lab=CS3N}
C {lab_pin.sym} 810 -860 0 0 {name=lMST35N_1 lab=W0}
C {lab_pin.sym} 850 -830 0 0 {name=lMST35N_2 lab=T35}
C {lab_pin.sym} 850 -860 0 0 {name=lMST35N_3 lab=VSS}
T {level -1} 810 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 -860 0 0 {name=MST3P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -890 0 0 {name=lMST3P_0 lab=CS0P}
C {lab_pin.sym} 990 -860 0 0 {name=lMST3P_1 lab=W0}
C {lab_pin.sym} 1030 -830 0 0 {name=lMST3P_2 lab=T3}
C {lab_pin.sym} 1030 -860 0 0 {name=lMST3P_3 lab=VSS}
T {level 0} 990 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 -860 0 0 {name=MST33N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 -890 0 0 {name=lMST33N_0 lab=CS0N}
C {lab_pin.sym} 1170 -860 0 0 {name=lMST33N_1 lab=W0}
C {lab_pin.sym} 1210 -830 0 0 {name=lMST33N_2 lab=T33}
C {lab_pin.sym} 1210 -860 0 0 {name=lMST33N_3 lab=VSS}
T {level 0} 1170 -920 0 0 0.2 0.2 {}
T {window 1: VDD and N2} -100 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=MPA1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -610 0 0 {name=lMPA1_0 lab=WB1}
C {lab_pin.sym} -20 -640 0 0 {name=lMPA1_1 lab=VDD}
C {lab_pin.sym} 20 -670 0 0 {name=lMPA1_2 lab=VDD}
C {lab_pin.sym} 20 -640 0 0 {name=lMPA1_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -640 0 0 {name=MPB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -610 0 0 {name=lMPB1_0 lab=WB1}
C {lab_pin.sym} 100 -640 0 0 {name=lMPB1_1 lab=N2}
C {lab_pin.sym} 140 -670 0 0 {name=lMPB1_2 lab=VDD}
C {lab_pin.sym} 140 -640 0 0 {name=lMPB1_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=MNA1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=lMNA1_0 lab=WB1}
C {lab_pin.sym} -20 -540 0 0 {name=lMNA1_1 lab=VDD}
C {lab_pin.sym} 20 -510 0 0 {name=lMNA1_2 lab=WM1}
C {lab_pin.sym} 20 -540 0 0 {name=lMNA1_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -460 0 0 {name=MNB1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 0 {name=lMNB1_0 lab=WM1}
C {lab_pin.sym} -20 -460 0 0 {name=lMNB1_1 lab=N2}
C {lab_pin.sym} 20 -430 0 0 {name=lMNB1_2 lab=VSS}
C {lab_pin.sym} 20 -460 0 0 {name=lMNB1_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=MPI1 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -610 0 0 {name=lMPI1_0 lab=W1}
C {lab_pin.sym} 280 -640 0 0 {name=lMPI1_1 lab=WB1}
C {lab_pin.sym} 320 -670 0 0 {name=lMPI1_2 lab=VDD}
C {lab_pin.sym} 320 -640 0 0 {name=lMPI1_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=MNI1 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -570 0 0 {name=lMNI1_0 lab=W1}
C {lab_pin.sym} 280 -540 0 0 {name=lMNI1_1 lab=WB1}
C {lab_pin.sym} 320 -510 0 0 {name=lMNI1_2 lab=VSS}
C {lab_pin.sym} 320 -540 0 0 {name=lMNI1_3 lab=VSS}
C {capa.sym} 240 -580 0 0 {name=CWB1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -610 0 0 {name=lCWB1_0 lab=WB1}
C {lab_pin.sym} 240 -550 0 0 {name=lCWB1_1 lab=VSS}
C {capa.sym} 240 -480 0 0 {name=CWM1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -510 0 0 {name=lCWM1_0 lab=WM1}
C {lab_pin.sym} 240 -450 0 0 {name=lCWM1_1 lab=VSS}
C {capa.sym} 460 -580 0 0 {name=CWW1 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 -610 0 0 {name=lCWW1_0 lab=W1}
C {lab_pin.sym} 460 -550 0 0 {name=lCWW1_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -600 0 0 {name=MST5P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -630 0 0 {name=lMST5P_0 lab=CS1P}
C {lab_pin.sym} 630 -600 0 0 {name=lMST5P_1 lab=W1}
C {lab_pin.sym} 670 -570 0 0 {name=lMST5P_2 lab=T5}
C {lab_pin.sym} 670 -600 0 0 {name=lMST5P_3 lab=VSS}
T {level 1} 630 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 -600 0 0 {name=MST31N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -630 0 0 {name=lMST31N_0 lab=CS1N}
C {lab_pin.sym} 810 -600 0 0 {name=lMST31N_1 lab=W1}
C {lab_pin.sym} 850 -570 0 0 {name=lMST31N_2 lab=T31}
C {lab_pin.sym} 850 -600 0 0 {name=lMST31N_3 lab=VSS}
T {level 1} 810 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 -600 0 0 {name=MST7P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -630 0 0 {name=lMST7P_0 lab=CS2P}
C {lab_pin.sym} 990 -600 0 0 {name=lMST7P_1 lab=W1}
C {lab_pin.sym} 1030 -570 0 0 {name=lMST7P_2 lab=T7}
C {lab_pin.sym} 1030 -600 0 0 {name=lMST7P_3 lab=VSS}
T {level 2} 990 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 -600 0 0 {name=MST29N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 -630 0 0 {name=lMST29N_0 lab=CS2N}
C {lab_pin.sym} 1170 -600 0 0 {name=lMST29N_1 lab=W1}
C {lab_pin.sym} 1210 -570 0 0 {name=lMST29N_2 lab=T29}
C {lab_pin.sym} 1210 -600 0 0 {name=lMST29N_3 lab=VSS}
T {level 2} 1170 -660 0 0 0.2 0.2 {}
T {window 2: P1 and N3} -100 -460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MPA2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 0 {name=lMPA2_0 lab=WB2}
C {lab_pin.sym} -20 -380 0 0 {name=lMPA2_1 lab=P1}
C {lab_pin.sym} 20 -410 0 0 {name=lMPA2_2 lab=VDD}
C {lab_pin.sym} 20 -380 0 0 {name=lMPA2_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -380 0 0 {name=MPB2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -350 0 0 {name=lMPB2_0 lab=WB2}
C {lab_pin.sym} 100 -380 0 0 {name=lMPB2_1 lab=N3}
C {lab_pin.sym} 140 -410 0 0 {name=lMPB2_2 lab=VDD}
C {lab_pin.sym} 140 -380 0 0 {name=lMPB2_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNA2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 0 {name=lMNA2_0 lab=WB2}
C {lab_pin.sym} -20 -280 0 0 {name=lMNA2_1 lab=P1}
C {lab_pin.sym} 20 -250 0 0 {name=lMNA2_2 lab=WM2}
C {lab_pin.sym} 20 -280 0 0 {name=lMNA2_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNB2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=lMNB2_0 lab=WM2}
C {lab_pin.sym} -20 -200 0 0 {name=lMNB2_1 lab=N3}
C {lab_pin.sym} 20 -170 0 0 {name=lMNB2_2 lab=VSS}
C {lab_pin.sym} 20 -200 0 0 {name=lMNB2_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 0 {name=MPI2 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 0 {name=lMPI2_0 lab=W2}
C {lab_pin.sym} 280 -380 0 0 {name=lMPI2_1 lab=WB2}
C {lab_pin.sym} 320 -410 0 0 {name=lMPI2_2 lab=VDD}
C {lab_pin.sym} 320 -380 0 0 {name=lMPI2_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -280 0 0 {name=MNI2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -310 0 0 {name=lMNI2_0 lab=W2}
C {lab_pin.sym} 280 -280 0 0 {name=lMNI2_1 lab=WB2}
C {lab_pin.sym} 320 -250 0 0 {name=lMNI2_2 lab=VSS}
C {lab_pin.sym} 320 -280 0 0 {name=lMNI2_3 lab=VSS}
C {capa.sym} 240 -320 0 0 {name=CWB2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -350 0 0 {name=lCWB2_0 lab=WB2}
C {lab_pin.sym} 240 -290 0 0 {name=lCWB2_1 lab=VSS}
C {capa.sym} 240 -220 0 0 {name=CWM2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -250 0 0 {name=lCWM2_0 lab=WM2}
C {lab_pin.sym} 240 -190 0 0 {name=lCWM2_1 lab=VSS}
C {capa.sym} 460 -320 0 0 {name=CWW2 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 -350 0 0 {name=lCWW2_0 lab=W2}
C {lab_pin.sym} 460 -290 0 0 {name=lCWW2_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -340 0 0 {name=MST9P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -370 0 0 {name=lMST9P_0 lab=CS3P}
C {lab_pin.sym} 630 -340 0 0 {name=lMST9P_1 lab=W2}
C {lab_pin.sym} 670 -310 0 0 {name=lMST9P_2 lab=T9}
C {lab_pin.sym} 670 -340 0 0 {name=lMST9P_3 lab=VSS}
T {level 3} 630 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 -340 0 0 {name=MST27N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -370 0 0 {name=lMST27N_0 lab=CS3N}
C {lab_pin.sym} 810 -340 0 0 {name=lMST27N_1 lab=W2}
C {lab_pin.sym} 850 -310 0 0 {name=lMST27N_2 lab=T27}
C {lab_pin.sym} 850 -340 0 0 {name=lMST27N_3 lab=VSS}
T {level 3} 810 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 -340 0 0 {name=MST11P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -370 0 0 {name=lMST11P_0 lab=CS0P}
C {lab_pin.sym} 990 -340 0 0 {name=lMST11P_1 lab=W2}
C {lab_pin.sym} 1030 -310 0 0 {name=lMST11P_2 lab=T11}
C {lab_pin.sym} 1030 -340 0 0 {name=lMST11P_3 lab=VSS}
T {level 4} 990 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 -340 0 0 {name=MST25N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 -370 0 0 {name=lMST25N_0 lab=CS0N}
C {lab_pin.sym} 1170 -340 0 0 {name=lMST25N_1 lab=W2}
C {lab_pin.sym} 1210 -310 0 0 {name=lMST25N_2 lab=T25}
C {lab_pin.sym} 1210 -340 0 0 {name=lMST25N_3 lab=VSS}
T {level 4} 1170 -400 0 0 0.2 0.2 {}
T {window 3: P2 and N4} -100 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MPA3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=lMPA3_0 lab=WB3}
C {lab_pin.sym} -20 -120 0 0 {name=lMPA3_1 lab=P2}
C {lab_pin.sym} 20 -150 0 0 {name=lMPA3_2 lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=lMPA3_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 -120 0 0 {name=MPB3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -90 0 0 {name=lMPB3_0 lab=WB3}
C {lab_pin.sym} 100 -120 0 0 {name=lMPB3_1 lab=N4}
C {lab_pin.sym} 140 -150 0 0 {name=lMPB3_2 lab=VDD}
C {lab_pin.sym} 140 -120 0 0 {name=lMPB3_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=MNA3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 0 {name=lMNA3_0 lab=WB3}
C {lab_pin.sym} -20 -20 0 0 {name=lMNA3_1 lab=P2}
C {lab_pin.sym} 20 10 0 0 {name=lMNA3_2 lab=WM3}
C {lab_pin.sym} 20 -20 0 0 {name=lMNA3_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNB3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=lMNB3_0 lab=WM3}
C {lab_pin.sym} -20 60 0 0 {name=lMNB3_1 lab=N4}
C {lab_pin.sym} 20 90 0 0 {name=lMNB3_2 lab=VSS}
C {lab_pin.sym} 20 60 0 0 {name=lMNB3_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=MPI3 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=lMPI3_0 lab=W3}
C {lab_pin.sym} 280 -120 0 0 {name=lMPI3_1 lab=WB3}
C {lab_pin.sym} 320 -150 0 0 {name=lMPI3_2 lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=lMPI3_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=MNI3 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 0 {name=lMNI3_0 lab=W3}
C {lab_pin.sym} 280 -20 0 0 {name=lMNI3_1 lab=WB3}
C {lab_pin.sym} 320 10 0 0 {name=lMNI3_2 lab=VSS}
C {lab_pin.sym} 320 -20 0 0 {name=lMNI3_3 lab=VSS}
C {capa.sym} 240 -60 0 0 {name=CWB3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 -90 0 0 {name=lCWB3_0 lab=WB3}
C {lab_pin.sym} 240 -30 0 0 {name=lCWB3_1 lab=VSS}
C {capa.sym} 240 40 0 0 {name=CWM3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 10 0 0 {name=lCWM3_0 lab=WM3}
C {lab_pin.sym} 240 70 0 0 {name=lCWM3_1 lab=VSS}
C {capa.sym} 460 -60 0 0 {name=CWW3 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 -90 0 0 {name=lCWW3_0 lab=W3}
C {lab_pin.sym} 460 -30 0 0 {name=lCWW3_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -80 0 0 {name=MST13P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -110 0 0 {name=lMST13P_0 lab=CS1P}
C {lab_pin.sym} 630 -80 0 0 {name=lMST13P_1 lab=W3}
C {lab_pin.sym} 670 -50 0 0 {name=lMST13P_2 lab=T13}
C {lab_pin.sym} 670 -80 0 0 {name=lMST13P_3 lab=VSS}
T {level 5} 630 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 -80 0 0 {name=MST23N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 -110 0 0 {name=lMST23N_0 lab=CS1N}
C {lab_pin.sym} 810 -80 0 0 {name=lMST23N_1 lab=W3}
C {lab_pin.sym} 850 -50 0 0 {name=lMST23N_2 lab=T23}
C {lab_pin.sym} 850 -80 0 0 {name=lMST23N_3 lab=VSS}
T {level 5} 810 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 -80 0 0 {name=MST15P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 -110 0 0 {name=lMST15P_0 lab=CS2P}
C {lab_pin.sym} 990 -80 0 0 {name=lMST15P_1 lab=W3}
C {lab_pin.sym} 1030 -50 0 0 {name=lMST15P_2 lab=T15}
C {lab_pin.sym} 1030 -80 0 0 {name=lMST15P_3 lab=VSS}
T {level 6} 990 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 -80 0 0 {name=MST21N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 -110 0 0 {name=lMST21N_0 lab=CS2N}
C {lab_pin.sym} 1170 -80 0 0 {name=lMST21N_1 lab=W3}
C {lab_pin.sym} 1210 -50 0 0 {name=lMST21N_2 lab=T21}
C {lab_pin.sym} 1210 -80 0 0 {name=lMST21N_3 lab=VSS}
T {level 6} 1170 -140 0 0 0.2 0.2 {}
T {window 4: P3 and N5} -100 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 0 0 {name=MPA4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=lMPA4_0 lab=WB4}
C {lab_pin.sym} -20 140 0 0 {name=lMPA4_1 lab=P3}
C {lab_pin.sym} 20 110 0 0 {name=lMPA4_2 lab=VDD}
C {lab_pin.sym} 20 140 0 0 {name=lMPA4_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 140 0 0 {name=MPB4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=lMPB4_0 lab=WB4}
C {lab_pin.sym} 100 140 0 0 {name=lMPB4_1 lab=N5}
C {lab_pin.sym} 140 110 0 0 {name=lMPB4_2 lab=VDD}
C {lab_pin.sym} 140 140 0 0 {name=lMPB4_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNA4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=lMNA4_0 lab=WB4}
C {lab_pin.sym} -20 240 0 0 {name=lMNA4_1 lab=P3}
C {lab_pin.sym} 20 270 0 0 {name=lMNA4_2 lab=WM4}
C {lab_pin.sym} 20 240 0 0 {name=lMNA4_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNB4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=lMNB4_0 lab=WM4}
C {lab_pin.sym} -20 320 0 0 {name=lMNB4_1 lab=N5}
C {lab_pin.sym} 20 350 0 0 {name=lMNB4_2 lab=VSS}
C {lab_pin.sym} 20 320 0 0 {name=lMNB4_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MPI4 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=lMPI4_0 lab=W4}
C {lab_pin.sym} 280 140 0 0 {name=lMPI4_1 lab=WB4}
C {lab_pin.sym} 320 110 0 0 {name=lMPI4_2 lab=VDD}
C {lab_pin.sym} 320 140 0 0 {name=lMPI4_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=MNI4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=lMNI4_0 lab=W4}
C {lab_pin.sym} 280 240 0 0 {name=lMNI4_1 lab=WB4}
C {lab_pin.sym} 320 270 0 0 {name=lMNI4_2 lab=VSS}
C {lab_pin.sym} 320 240 0 0 {name=lMNI4_3 lab=VSS}
C {capa.sym} 240 200 0 0 {name=CWB4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 170 0 0 {name=lCWB4_0 lab=WB4}
C {lab_pin.sym} 240 230 0 0 {name=lCWB4_1 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CWM4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 270 0 0 {name=lCWM4_0 lab=WM4}
C {lab_pin.sym} 240 330 0 0 {name=lCWM4_1 lab=VSS}
C {capa.sym} 460 200 0 0 {name=CWW4 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 170 0 0 {name=lCWW4_0 lab=W4}
C {lab_pin.sym} 460 230 0 0 {name=lCWW4_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 180 0 0 {name=MST17P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 150 0 0 {name=lMST17P_0 lab=CS3P}
C {lab_pin.sym} 630 180 0 0 {name=lMST17P_1 lab=W4}
C {lab_pin.sym} 670 210 0 0 {name=lMST17P_2 lab=T17}
C {lab_pin.sym} 670 180 0 0 {name=lMST17P_3 lab=VSS}
T {level 7} 630 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 180 0 0 {name=MST19N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 150 0 0 {name=lMST19N_0 lab=CS3N}
C {lab_pin.sym} 810 180 0 0 {name=lMST19N_1 lab=W4}
C {lab_pin.sym} 850 210 0 0 {name=lMST19N_2 lab=T19}
C {lab_pin.sym} 850 180 0 0 {name=lMST19N_3 lab=VSS}
T {level 7} 810 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 180 0 0 {name=MST19P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 150 0 0 {name=lMST19P_0 lab=CS0P}
C {lab_pin.sym} 990 180 0 0 {name=lMST19P_1 lab=W4}
C {lab_pin.sym} 1030 210 0 0 {name=lMST19P_2 lab=T19}
C {lab_pin.sym} 1030 180 0 0 {name=lMST19P_3 lab=VSS}
T {level 8} 990 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 180 0 0 {name=MST17N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 150 0 0 {name=lMST17N_0 lab=CS0N}
C {lab_pin.sym} 1170 180 0 0 {name=lMST17N_1 lab=W4}
C {lab_pin.sym} 1210 210 0 0 {name=lMST17N_2 lab=T17}
C {lab_pin.sym} 1210 180 0 0 {name=lMST17N_3 lab=VSS}
T {level 8} 1170 120 0 0 0.2 0.2 {}
T {window 5: P4 and N6} -100 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=lMPA5_0 lab=WB5}
C {lab_pin.sym} -20 400 0 0 {name=lMPA5_1 lab=P4}
C {lab_pin.sym} 20 370 0 0 {name=lMPA5_2 lab=VDD}
C {lab_pin.sym} 20 400 0 0 {name=lMPA5_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 400 0 0 {name=MPB5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 430 0 0 {name=lMPB5_0 lab=WB5}
C {lab_pin.sym} 100 400 0 0 {name=lMPB5_1 lab=N6}
C {lab_pin.sym} 140 370 0 0 {name=lMPB5_2 lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=lMPB5_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNA5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=lMNA5_0 lab=WB5}
C {lab_pin.sym} -20 500 0 0 {name=lMNA5_1 lab=P4}
C {lab_pin.sym} 20 530 0 0 {name=lMNA5_2 lab=WM5}
C {lab_pin.sym} 20 500 0 0 {name=lMNA5_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 580 0 0 {name=MNB5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=lMNB5_0 lab=WM5}
C {lab_pin.sym} -20 580 0 0 {name=lMNB5_1 lab=N6}
C {lab_pin.sym} 20 610 0 0 {name=lMNB5_2 lab=VSS}
C {lab_pin.sym} 20 580 0 0 {name=lMNB5_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPI5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 0 {name=lMPI5_0 lab=W5}
C {lab_pin.sym} 280 400 0 0 {name=lMPI5_1 lab=WB5}
C {lab_pin.sym} 320 370 0 0 {name=lMPI5_2 lab=VDD}
C {lab_pin.sym} 320 400 0 0 {name=lMPI5_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNI5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=lMNI5_0 lab=W5}
C {lab_pin.sym} 280 500 0 0 {name=lMNI5_1 lab=WB5}
C {lab_pin.sym} 320 530 0 0 {name=lMNI5_2 lab=VSS}
C {lab_pin.sym} 320 500 0 0 {name=lMNI5_3 lab=VSS}
C {capa.sym} 240 460 0 0 {name=CWB5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 430 0 0 {name=lCWB5_0 lab=WB5}
C {lab_pin.sym} 240 490 0 0 {name=lCWB5_1 lab=VSS}
C {capa.sym} 240 560 0 0 {name=CWM5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 530 0 0 {name=lCWM5_0 lab=WM5}
C {lab_pin.sym} 240 590 0 0 {name=lCWM5_1 lab=VSS}
C {capa.sym} 460 460 0 0 {name=CWW5 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 430 0 0 {name=lCWW5_0 lab=W5}
C {lab_pin.sym} 460 490 0 0 {name=lCWW5_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 440 0 0 {name=MST21P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 410 0 0 {name=lMST21P_0 lab=CS1P}
C {lab_pin.sym} 630 440 0 0 {name=lMST21P_1 lab=W5}
C {lab_pin.sym} 670 470 0 0 {name=lMST21P_2 lab=T21}
C {lab_pin.sym} 670 440 0 0 {name=lMST21P_3 lab=VSS}
T {level 9} 630 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 440 0 0 {name=MST15N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 410 0 0 {name=lMST15N_0 lab=CS1N}
C {lab_pin.sym} 810 440 0 0 {name=lMST15N_1 lab=W5}
C {lab_pin.sym} 850 470 0 0 {name=lMST15N_2 lab=T15}
C {lab_pin.sym} 850 440 0 0 {name=lMST15N_3 lab=VSS}
T {level 9} 810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 440 0 0 {name=MST23P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 410 0 0 {name=lMST23P_0 lab=CS2P}
C {lab_pin.sym} 990 440 0 0 {name=lMST23P_1 lab=W5}
C {lab_pin.sym} 1030 470 0 0 {name=lMST23P_2 lab=T23}
C {lab_pin.sym} 1030 440 0 0 {name=lMST23P_3 lab=VSS}
T {level 10} 990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 440 0 0 {name=MST13N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 410 0 0 {name=lMST13N_0 lab=CS2N}
C {lab_pin.sym} 1170 440 0 0 {name=lMST13N_1 lab=W5}
C {lab_pin.sym} 1210 470 0 0 {name=lMST13N_2 lab=T13}
C {lab_pin.sym} 1210 440 0 0 {name=lMST13N_3 lab=VSS}
T {level 10} 1170 380 0 0 0.2 0.2 {}
T {window 6: P5 and N7} -100 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPA6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=lMPA6_0 lab=WB6}
C {lab_pin.sym} -20 660 0 0 {name=lMPA6_1 lab=P5}
C {lab_pin.sym} 20 630 0 0 {name=lMPA6_2 lab=VDD}
C {lab_pin.sym} 20 660 0 0 {name=lMPA6_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 660 0 0 {name=MPB6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 690 0 0 {name=lMPB6_0 lab=WB6}
C {lab_pin.sym} 100 660 0 0 {name=lMPB6_1 lab=N7}
C {lab_pin.sym} 140 630 0 0 {name=lMPB6_2 lab=VDD}
C {lab_pin.sym} 140 660 0 0 {name=lMPB6_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=MNA6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=lMNA6_0 lab=WB6}
C {lab_pin.sym} -20 760 0 0 {name=lMNA6_1 lab=P5}
C {lab_pin.sym} 20 790 0 0 {name=lMNA6_2 lab=WM6}
C {lab_pin.sym} 20 760 0 0 {name=lMNA6_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=MNB6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=lMNB6_0 lab=WM6}
C {lab_pin.sym} -20 840 0 0 {name=lMNB6_1 lab=N7}
C {lab_pin.sym} 20 870 0 0 {name=lMNB6_2 lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=lMNB6_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MPI6 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=lMPI6_0 lab=W6}
C {lab_pin.sym} 280 660 0 0 {name=lMPI6_1 lab=WB6}
C {lab_pin.sym} 320 630 0 0 {name=lMPI6_2 lab=VDD}
C {lab_pin.sym} 320 660 0 0 {name=lMPI6_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 760 0 0 {name=MNI6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=lMNI6_0 lab=W6}
C {lab_pin.sym} 280 760 0 0 {name=lMNI6_1 lab=WB6}
C {lab_pin.sym} 320 790 0 0 {name=lMNI6_2 lab=VSS}
C {lab_pin.sym} 320 760 0 0 {name=lMNI6_3 lab=VSS}
C {capa.sym} 240 720 0 0 {name=CWB6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 690 0 0 {name=lCWB6_0 lab=WB6}
C {lab_pin.sym} 240 750 0 0 {name=lCWB6_1 lab=VSS}
C {capa.sym} 240 820 0 0 {name=CWM6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 790 0 0 {name=lCWM6_0 lab=WM6}
C {lab_pin.sym} 240 850 0 0 {name=lCWM6_1 lab=VSS}
C {capa.sym} 460 720 0 0 {name=CWW6 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 690 0 0 {name=lCWW6_0 lab=W6}
C {lab_pin.sym} 460 750 0 0 {name=lCWW6_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 700 0 0 {name=MST25P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 670 0 0 {name=lMST25P_0 lab=CS3P}
C {lab_pin.sym} 630 700 0 0 {name=lMST25P_1 lab=W6}
C {lab_pin.sym} 670 730 0 0 {name=lMST25P_2 lab=T25}
C {lab_pin.sym} 670 700 0 0 {name=lMST25P_3 lab=VSS}
T {level 11} 630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 700 0 0 {name=MST11N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 670 0 0 {name=lMST11N_0 lab=CS3N}
C {lab_pin.sym} 810 700 0 0 {name=lMST11N_1 lab=W6}
C {lab_pin.sym} 850 730 0 0 {name=lMST11N_2 lab=T11}
C {lab_pin.sym} 850 700 0 0 {name=lMST11N_3 lab=VSS}
T {level 11} 810 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 700 0 0 {name=MST27P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 670 0 0 {name=lMST27P_0 lab=CS0P}
C {lab_pin.sym} 990 700 0 0 {name=lMST27P_1 lab=W6}
C {lab_pin.sym} 1030 730 0 0 {name=lMST27P_2 lab=T27}
C {lab_pin.sym} 1030 700 0 0 {name=lMST27P_3 lab=VSS}
T {level 12} 990 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 700 0 0 {name=MST9N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 670 0 0 {name=lMST9N_0 lab=CS0N}
C {lab_pin.sym} 1170 700 0 0 {name=lMST9N_1 lab=W6}
C {lab_pin.sym} 1210 730 0 0 {name=lMST9N_2 lab=T9}
C {lab_pin.sym} 1210 700 0 0 {name=lMST9N_3 lab=VSS}
T {level 12} 1170 640 0 0 0.2 0.2 {}
T {window 7: P6 and VDD} -100 840 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=MPA7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 950 0 0 {name=lMPA7_0 lab=WB7}
C {lab_pin.sym} -20 920 0 0 {name=lMPA7_1 lab=P6}
C {lab_pin.sym} 20 890 0 0 {name=lMPA7_2 lab=VDD}
C {lab_pin.sym} 20 920 0 0 {name=lMPA7_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 920 0 0 {name=MPB7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 950 0 0 {name=lMPB7_0 lab=WB7}
C {lab_pin.sym} 100 920 0 0 {name=lMPB7_1 lab=VDD}
C {lab_pin.sym} 140 890 0 0 {name=lMPB7_2 lab=VDD}
C {lab_pin.sym} 140 920 0 0 {name=lMPB7_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=MNA7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=lMNA7_0 lab=WB7}
C {lab_pin.sym} -20 1020 0 0 {name=lMNA7_1 lab=P6}
C {lab_pin.sym} 20 1050 0 0 {name=lMNA7_2 lab=WM7}
C {lab_pin.sym} 20 1020 0 0 {name=lMNA7_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNB7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=lMNB7_0 lab=WM7}
C {lab_pin.sym} -20 1100 0 0 {name=lMNB7_1 lab=VDD}
C {lab_pin.sym} 20 1130 0 0 {name=lMNB7_2 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=lMNB7_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 920 0 0 {name=MPI7 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 950 0 0 {name=lMPI7_0 lab=W7}
C {lab_pin.sym} 280 920 0 0 {name=lMPI7_1 lab=WB7}
C {lab_pin.sym} 320 890 0 0 {name=lMPI7_2 lab=VDD}
C {lab_pin.sym} 320 920 0 0 {name=lMPI7_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1020 0 0 {name=MNI7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=lMNI7_0 lab=W7}
C {lab_pin.sym} 280 1020 0 0 {name=lMNI7_1 lab=WB7}
C {lab_pin.sym} 320 1050 0 0 {name=lMNI7_2 lab=VSS}
C {lab_pin.sym} 320 1020 0 0 {name=lMNI7_3 lab=VSS}
C {capa.sym} 240 980 0 0 {name=CWB7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 950 0 0 {name=lCWB7_0 lab=WB7}
C {lab_pin.sym} 240 1010 0 0 {name=lCWB7_1 lab=VSS}
C {capa.sym} 240 1080 0 0 {name=CWM7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1050 0 0 {name=lCWM7_0 lab=WM7}
C {lab_pin.sym} 240 1110 0 0 {name=lCWM7_1 lab=VSS}
C {capa.sym} 460 980 0 0 {name=CWW7 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 950 0 0 {name=lCWW7_0 lab=W7}
C {lab_pin.sym} 460 1010 0 0 {name=lCWW7_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 960 0 0 {name=MST29P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 930 0 0 {name=lMST29P_0 lab=CS1P}
C {lab_pin.sym} 630 960 0 0 {name=lMST29P_1 lab=W7}
C {lab_pin.sym} 670 990 0 0 {name=lMST29P_2 lab=T29}
C {lab_pin.sym} 670 960 0 0 {name=lMST29P_3 lab=VSS}
T {level 13} 630 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 960 0 0 {name=MST7N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 930 0 0 {name=lMST7N_0 lab=CS1N}
C {lab_pin.sym} 810 960 0 0 {name=lMST7N_1 lab=W7}
C {lab_pin.sym} 850 990 0 0 {name=lMST7N_2 lab=T7}
C {lab_pin.sym} 850 960 0 0 {name=lMST7N_3 lab=VSS}
T {level 13} 810 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 960 0 0 {name=MST31P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 930 0 0 {name=lMST31P_0 lab=CS2P}
C {lab_pin.sym} 990 960 0 0 {name=lMST31P_1 lab=W7}
C {lab_pin.sym} 1030 990 0 0 {name=lMST31P_2 lab=T31}
C {lab_pin.sym} 1030 960 0 0 {name=lMST31P_3 lab=VSS}
T {level 14} 990 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 960 0 0 {name=MST5N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 930 0 0 {name=lMST5N_0 lab=CS2N}
C {lab_pin.sym} 1170 960 0 0 {name=lMST5N_1 lab=W7}
C {lab_pin.sym} 1210 990 0 0 {name=lMST5N_2 lab=T5}
C {lab_pin.sym} 1210 960 0 0 {name=lMST5N_3 lab=VSS}
T {level 14} 1170 900 0 0 0.2 0.2 {}
T {window 8: P7 and VDD} -100 1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MPA8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1210 0 0 {name=lMPA8_0 lab=WB8}
C {lab_pin.sym} -20 1180 0 0 {name=lMPA8_1 lab=P7}
C {lab_pin.sym} 20 1150 0 0 {name=lMPA8_2 lab=VDD}
C {lab_pin.sym} 20 1180 0 0 {name=lMPA8_3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 120 1180 0 0 {name=MPB8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1210 0 0 {name=lMPB8_0 lab=WB8}
C {lab_pin.sym} 100 1180 0 0 {name=lMPB8_1 lab=VDD}
C {lab_pin.sym} 140 1150 0 0 {name=lMPB8_2 lab=VDD}
C {lab_pin.sym} 140 1180 0 0 {name=lMPB8_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNA8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=lMNA8_0 lab=WB8}
C {lab_pin.sym} -20 1280 0 0 {name=lMNA8_1 lab=P7}
C {lab_pin.sym} 20 1310 0 0 {name=lMNA8_2 lab=WM8}
C {lab_pin.sym} 20 1280 0 0 {name=lMNA8_3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1360 0 0 {name=MNB8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=lMNB8_0 lab=WM8}
C {lab_pin.sym} -20 1360 0 0 {name=lMNB8_1 lab=VDD}
C {lab_pin.sym} 20 1390 0 0 {name=lMNB8_2 lab=VSS}
C {lab_pin.sym} 20 1360 0 0 {name=lMNB8_3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1180 0 0 {name=MPI8 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1210 0 0 {name=lMPI8_0 lab=W8}
C {lab_pin.sym} 280 1180 0 0 {name=lMPI8_1 lab=WB8}
C {lab_pin.sym} 320 1150 0 0 {name=lMPI8_2 lab=VDD}
C {lab_pin.sym} 320 1180 0 0 {name=lMPI8_3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 1280 0 0 {name=MNI8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1250 0 0 {name=lMNI8_0 lab=W8}
C {lab_pin.sym} 280 1280 0 0 {name=lMNI8_1 lab=WB8}
C {lab_pin.sym} 320 1310 0 0 {name=lMNI8_2 lab=VSS}
C {lab_pin.sym} 320 1280 0 0 {name=lMNI8_3 lab=VSS}
C {capa.sym} 240 1240 0 0 {name=CWB8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1210 0 0 {name=lCWB8_0 lab=WB8}
C {lab_pin.sym} 240 1270 0 0 {name=lCWB8_1 lab=VSS}
C {capa.sym} 240 1340 0 0 {name=CWM8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 240 1310 0 0 {name=lCWM8_0 lab=WM8}
C {lab_pin.sym} 240 1370 0 0 {name=lCWM8_1 lab=VSS}
C {capa.sym} 460 1240 0 0 {name=CWW8 m=1 value=2f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 460 1210 0 0 {name=lCWW8_0 lab=W8}
C {lab_pin.sym} 460 1270 0 0 {name=lCWW8_1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 1220 0 0 {name=MST33P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 1190 0 0 {name=lMST33P_0 lab=CS3P}
C {lab_pin.sym} 630 1220 0 0 {name=lMST33P_1 lab=W8}
C {lab_pin.sym} 670 1250 0 0 {name=lMST33P_2 lab=T33}
C {lab_pin.sym} 670 1220 0 0 {name=lMST33P_3 lab=VSS}
T {level 15} 630 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 830 1220 0 0 {name=MST3N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 850 1190 0 0 {name=lMST3N_0 lab=CS3N}
C {lab_pin.sym} 810 1220 0 0 {name=lMST3N_1 lab=W8}
C {lab_pin.sym} 850 1250 0 0 {name=lMST3N_2 lab=T3}
C {lab_pin.sym} 850 1220 0 0 {name=lMST3N_3 lab=VSS}
T {level 15} 810 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1010 1220 0 0 {name=MST35P W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1030 1190 0 0 {name=lMST35P_0 lab=CS0P}
C {lab_pin.sym} 990 1220 0 0 {name=lMST35P_1 lab=W8}
C {lab_pin.sym} 1030 1250 0 0 {name=lMST35P_2 lab=T35}
C {lab_pin.sym} 1030 1220 0 0 {name=lMST35P_3 lab=VSS}
T {level 16} 990 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 1220 0 0 {name=MST1N W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1210 1190 0 0 {name=lMST1N_0 lab=CS0N}
C {lab_pin.sym} 1170 1220 0 0 {name=lMST1N_1 lab=W8}
C {lab_pin.sym} 1210 1250 0 0 {name=lMST1N_2 lab=T1}
C {lab_pin.sym} 1210 1220 0 0 {name=lMST1N_3 lab=VSS}
T {level 16} 1170 1160 0 0 0.2 0.2 {}
