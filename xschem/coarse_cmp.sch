v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {URBIS coarse comparator} -400 -120 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TAPP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TAPN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCMH}
C {ipin.sym} -400 200 0 0 {name=p6 lab=PH1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PH1E}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PH2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=STC}
C {opin.sym} -400 360 0 0 {name=p10 lab=P}
C {opin.sym} -400 400 0 0 {name=p11 lab=N}
C {opin.sym} -400 440 0 0 {name=p12 lab=T}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
T {about 120 fF, the gate sees the same share as in the fine network} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
T {about 120 fF, the gate sees the same share as in the fine network} 400 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -30 0 1 {name=l_C2_c0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 360 30 0 1 {name=l_C2_c1 sig_type=std_logic lab=BN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M14 W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, at most 410 Ohm over 0.13 to 0.67 V at ss_cold and ss_hot} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 0 {name=l_M14_D sig_type=std_logic lab=BP}
C {lab_pin.sym} 700 0 0 1 {name=l_M14_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 740 30 0 0 {name=l_M14_S sig_type=std_logic lab=VINP}
C {lab_pin.sym} 740 0 0 1 {name=l_M14_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=M15 W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, at most 410 Ohm over 0.13 to 0.67 V at ss_cold and ss_hot} 1120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -30 0 0 {name=l_M15_D sig_type=std_logic lab=BN}
C {lab_pin.sym} 1060 0 0 1 {name=l_M15_G sig_type=std_logic lab=PH1}
C {lab_pin.sym} 1100 30 0 0 {name=l_M15_S sig_type=std_logic lab=VINN}
C {lab_pin.sym} 1100 0 0 1 {name=l_M15_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=M16 W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, at most 410 Ohm over 0.13 to 0.67 V at ss_cold and ss_hot} 1480 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l_M16_D sig_type=std_logic lab=BP}
C {lab_pin.sym} 1420 0 0 1 {name=l_M16_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1460 30 0 0 {name=l_M16_S sig_type=std_logic lab=TAPP}
C {lab_pin.sym} 1460 0 0 1 {name=l_M16_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M17 W=9 L=0.15 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, at most 410 Ohm over 0.13 to 0.67 V at ss_cold and ss_hot} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l_M17_D sig_type=std_logic lab=BN}
C {lab_pin.sym} 1780 0 0 1 {name=l_M17_G sig_type=std_logic lab=PH2}
C {lab_pin.sym} 1820 30 0 0 {name=l_M17_S sig_type=std_logic lab=TAPN}
C {lab_pin.sym} 1820 0 0 1 {name=l_M17_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 240 0 0 {name=M20 W=5 L=0.35 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt PMOS, W=5 so the plate lags a moving input about as much as the residue amplifiers do, from ss_cold to ss_hot} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l_M20_D sig_type=std_logic lab=TP}
C {lab_pin.sym} -20 240 0 1 {name=l_M20_G sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 20 210 0 0 {name=l_M20_S sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 20 240 0 1 {name=l_M20_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 240 0 0 {name=M21 W=5 L=0.35 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt PMOS, W=5 so the plate lags a moving input about as much as the residue amplifiers do, from ss_cold to ss_hot} 400 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 270 0 0 {name=l_M21_D sig_type=std_logic lab=TN}
C {lab_pin.sym} 340 240 0 1 {name=l_M21_G sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 380 210 0 0 {name=l_M21_S sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 380 240 0 1 {name=l_M21_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 240 0 0 {name=M22 W=2.1 L=0.15 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local complement of PH1E, sized with the reset switches so they open before PH1 releases the bottom plates} 760 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 270 0 0 {name=l_M22_D sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 700 240 0 1 {name=l_M22_G sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 740 210 0 0 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 240 0 1 {name=l_M22_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 240 0 0 {name=M23 W=1.05 L=0.15 nf=1 mult=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 nrd=0.2762 nrs=0.2762 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local complement of PH1E} 1120 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 210 0 0 {name=l_M23_D sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1060 240 0 1 {name=l_M23_G sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1100 270 0 0 {name=l_M23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 240 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 240 0 0 {name=M50 W=16 L=0.35 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pair, 16/0.35 for gain at about 40 uA a side, and no channel charge switched onto the top plates} 1480 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 210 0 0 {name=l_M50_D sig_type=std_logic lab=AP}
C {lab_pin.sym} 1420 240 0 1 {name=l_M50_G sig_type=std_logic lab=TP}
C {lab_pin.sym} 1460 270 0 0 {name=l_M50_S sig_type=std_logic lab=PT}
C {lab_pin.sym} 1460 240 0 1 {name=l_M50_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=M51 W=16 L=0.35 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pair, 16/0.35 for gain at about 40 uA a side, and no channel charge switched onto the top plates} 1840 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 210 0 0 {name=l_M51_D sig_type=std_logic lab=AN}
C {lab_pin.sym} 1780 240 0 1 {name=l_M51_G sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 270 0 0 {name=l_M51_S sig_type=std_logic lab=PT}
C {lab_pin.sym} 1820 240 0 1 {name=l_M51_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R1 W=1.4 L=20.1 model=res_high_po spiceprefix=X mult=1}
T {about 6 kOhm and wide for matching; sets the output pole near 1.1 GHz at ss_hot, so the tap kick settles before STC} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 450 0 1 {name=l_R1_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 510 0 1 {name=l_R1_M sig_type=std_logic lab=AP}
C {lab_pin.sym} -20 480 0 1 {name=l_R1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=R2 W=1.4 L=20.1 model=res_high_po spiceprefix=X mult=1}
T {about 6 kOhm and wide for matching; sets the output pole near 1.1 GHz at ss_hot, so the tap kick settles before STC} 400 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 450 0 1 {name=l_R2_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 510 0 1 {name=l_R2_M sig_type=std_logic lab=AN}
C {lab_pin.sym} 340 480 0 1 {name=l_R2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=R3 W=1.4 L=17.6 model=res_high_po spiceprefix=X mult=1}
T {same resistor as the loads, so the drop holds at every corner; about 75 uA} 760 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 450 0 1 {name=l_R3_P sig_type=std_logic lab=PT}
C {lab_pin.sym} 720 510 0 1 {name=l_R3_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 480 0 1 {name=l_R3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 480 0 0 {name=M0 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch tail, sized for a decision within 1 ns at ss_hot} 1120 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 450 0 0 {name=l_M0_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1060 480 0 1 {name=l_M0_G sig_type=std_logic lab=STC}
C {lab_pin.sym} 1100 510 0 0 {name=l_M0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 480 0 1 {name=l_M0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=M1 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch input, its offset divided by the preamplifier gain of about 3} 1480 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 450 0 0 {name=l_M1_D sig_type=std_logic lab=DP}
C {lab_pin.sym} 1420 480 0 1 {name=l_M1_G sig_type=std_logic lab=AN}
C {lab_pin.sym} 1460 510 0 0 {name=l_M1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 480 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M2 W=8 L=0.3 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch input, its offset divided by the preamplifier gain of about 3} 1840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 450 0 0 {name=l_M2_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 1780 480 0 1 {name=l_M2_G sig_type=std_logic lab=AP}
C {lab_pin.sym} 1820 510 0 0 {name=l_M2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1820 480 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch NMOS, 2 um2 for matching} 40 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 0 {name=l_M3_D sig_type=std_logic lab=XP}
C {lab_pin.sym} -20 720 0 1 {name=l_M3_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 20 750 0 0 {name=l_M3_S sig_type=std_logic lab=DP}
C {lab_pin.sym} 20 720 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch NMOS, 2 um2 for matching} 400 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 690 0 0 {name=l_M4_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 340 720 0 1 {name=l_M4_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 380 750 0 0 {name=l_M4_S sig_type=std_logic lab=DN}
C {lab_pin.sym} 380 720 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch PMOS, short for regeneration speed} 760 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 750 0 0 {name=l_M5_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 700 720 0 1 {name=l_M5_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 690 0 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l_M5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch PMOS, short for regeneration speed} 1120 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 750 0 0 {name=l_M6_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 1060 720 0 1 {name=l_M6_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1100 690 0 0 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 720 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the reset} 1480 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 750 0 0 {name=l_M7_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 1420 720 0 1 {name=l_M7_G sig_type=std_logic lab=STC}
C {lab_pin.sym} 1460 690 0 0 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 720 0 1 {name=l_M7_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the reset} 1840 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 750 0 0 {name=l_M8_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 1780 720 0 1 {name=l_M8_G sig_type=std_logic lab=STC}
C {lab_pin.sym} 1820 690 0 0 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 720 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the reset} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 990 0 0 {name=l_M9_D sig_type=std_logic lab=DP}
C {lab_pin.sym} -20 960 0 1 {name=l_M9_G sig_type=std_logic lab=STC}
C {lab_pin.sym} 20 930 0 0 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 960 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the reset} 400 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 990 0 0 {name=l_M10_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 340 960 0 1 {name=l_M10_G sig_type=std_logic lab=STC}
C {lab_pin.sym} 380 930 0 0 {name=l_M10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 960 0 1 {name=l_M10_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 960 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF of window logic in about 100 ps} 760 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 990 0 0 {name=l_M30_D sig_type=std_logic lab=P}
C {lab_pin.sym} 700 960 0 1 {name=l_M30_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 930 0 0 {name=l_M30_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 960 0 1 {name=l_M30_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 960 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF of window logic in about 100 ps} 1120 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 930 0 0 {name=l_M31_D sig_type=std_logic lab=P}
C {lab_pin.sym} 1060 960 0 1 {name=l_M31_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 990 0 0 {name=l_M31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 960 0 1 {name=l_M31_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 15 fF of window logic in about 100 ps} 1480 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 990 0 0 {name=l_M32_D sig_type=std_logic lab=N}
C {lab_pin.sym} 1420 960 0 1 {name=l_M32_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1460 930 0 0 {name=l_M32_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 960 0 1 {name=l_M32_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives 15 fF of window logic in about 100 ps} 1840 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l_M33_D sig_type=std_logic lab=N}
C {lab_pin.sym} 1780 960 0 1 {name=l_M33_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1820 990 0 0 {name=l_M33_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l_M33_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l_M40_D sig_type=std_logic lab=MT}
C {lab_pin.sym} -20 1200 0 1 {name=l_M40_G sig_type=std_logic lab=N}
C {lab_pin.sym} 20 1170 0 0 {name=l_M40_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l_M40_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M41 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 400 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1230 0 0 {name=l_M41_D sig_type=std_logic lab=T}
C {lab_pin.sym} 340 1200 0 1 {name=l_M41_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 380 1170 0 0 {name=l_M41_S sig_type=std_logic lab=MT}
C {lab_pin.sym} 380 1200 0 1 {name=l_M41_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1200 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 760 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1170 0 0 {name=l_M42_D sig_type=std_logic lab=T}
C {lab_pin.sym} 700 1200 0 1 {name=l_M42_G sig_type=std_logic lab=N}
C {lab_pin.sym} 740 1230 0 0 {name=l_M42_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l_M42_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 1120 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1170 0 0 {name=l_M43_D sig_type=std_logic lab=T}
C {lab_pin.sym} 1060 1200 0 1 {name=l_M43_G sig_type=std_logic lab=TB}
C {lab_pin.sym} 1100 1230 0 0 {name=l_M43_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l_M43_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1200 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 1480 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1230 0 0 {name=l_M44_D sig_type=std_logic lab=MTB}
C {lab_pin.sym} 1420 1200 0 1 {name=l_M44_G sig_type=std_logic lab=P}
C {lab_pin.sym} 1460 1170 0 0 {name=l_M44_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 1200 0 1 {name=l_M44_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M45 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 1840 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1230 0 0 {name=l_M45_D sig_type=std_logic lab=TB}
C {lab_pin.sym} 1780 1200 0 1 {name=l_M45_G sig_type=std_logic lab=T}
C {lab_pin.sym} 1820 1170 0 0 {name=l_M45_S sig_type=std_logic lab=MTB}
C {lab_pin.sym} 1820 1200 0 1 {name=l_M45_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M46 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 40 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1410 0 0 {name=l_M46_D sig_type=std_logic lab=TB}
C {lab_pin.sym} -20 1440 0 1 {name=l_M46_G sig_type=std_logic lab=P}
C {lab_pin.sym} 20 1470 0 0 {name=l_M46_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l_M46_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1440 0 0 {name=M47 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds T through the reset phase} 400 1480 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1410 0 0 {name=l_M47_D sig_type=std_logic lab=TB}
C {lab_pin.sym} 340 1440 0 1 {name=l_M47_G sig_type=std_logic lab=T}
C {lab_pin.sym} 380 1470 0 0 {name=l_M47_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1440 0 1 {name=l_M47_B sig_type=std_logic lab=VSS}
C {capa.sym} 720 1440 0 0 {name=Cw_BP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1410 0 1 {name=l_Cw_BP_p sig_type=std_logic lab=BP}
C {lab_pin.sym} 720 1470 0 1 {name=l_Cw_BP_m sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1440 0 0 {name=Cw_BN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1410 0 1 {name=l_Cw_BN_p sig_type=std_logic lab=BN}
C {lab_pin.sym} 1080 1470 0 1 {name=l_Cw_BN_m sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1440 0 0 {name=Cw_TP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1410 0 1 {name=l_Cw_TP_p sig_type=std_logic lab=TP}
C {lab_pin.sym} 1440 1470 0 1 {name=l_Cw_TP_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1440 0 0 {name=Cw_TN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1410 0 1 {name=l_Cw_TN_p sig_type=std_logic lab=TN}
C {lab_pin.sym} 1800 1470 0 1 {name=l_Cw_TN_m sig_type=std_logic lab=VSS}
C {capa.sym} 0 1680 0 0 {name=Cw_PH1EB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1650 0 1 {name=l_Cw_PH1EB_p sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 0 1710 0 1 {name=l_Cw_PH1EB_m sig_type=std_logic lab=VSS}
C {capa.sym} 360 1680 0 0 {name=Cw_AP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1650 0 1 {name=l_Cw_AP_p sig_type=std_logic lab=AP}
C {lab_pin.sym} 360 1710 0 1 {name=l_Cw_AP_m sig_type=std_logic lab=VSS}
C {capa.sym} 720 1680 0 0 {name=Cw_AN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1650 0 1 {name=l_Cw_AN_p sig_type=std_logic lab=AN}
C {lab_pin.sym} 720 1710 0 1 {name=l_Cw_AN_m sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1680 0 0 {name=Cw_PT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1650 0 1 {name=l_Cw_PT_p sig_type=std_logic lab=PT}
C {lab_pin.sym} 1080 1710 0 1 {name=l_Cw_PT_m sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1680 0 0 {name=Cw_TAIL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1650 0 1 {name=l_Cw_TAIL_p sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1440 1710 0 1 {name=l_Cw_TAIL_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1680 0 0 {name=Cw_DP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1650 0 1 {name=l_Cw_DP_p sig_type=std_logic lab=DP}
C {lab_pin.sym} 1800 1710 0 1 {name=l_Cw_DP_m sig_type=std_logic lab=VSS}
C {capa.sym} 0 1920 0 0 {name=Cw_DN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1890 0 1 {name=l_Cw_DN_p sig_type=std_logic lab=DN}
C {lab_pin.sym} 0 1950 0 1 {name=l_Cw_DN_m sig_type=std_logic lab=VSS}
C {capa.sym} 360 1920 0 0 {name=Cw_XP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1890 0 1 {name=l_Cw_XP_p sig_type=std_logic lab=XP}
C {lab_pin.sym} 360 1950 0 1 {name=l_Cw_XP_m sig_type=std_logic lab=VSS}
C {capa.sym} 720 1920 0 0 {name=Cw_XN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1890 0 1 {name=l_Cw_XN_p sig_type=std_logic lab=XN}
C {lab_pin.sym} 720 1950 0 1 {name=l_Cw_XN_m sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1920 0 0 {name=Cw_TB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1890 0 1 {name=l_Cw_TB_p sig_type=std_logic lab=TB}
C {lab_pin.sym} 1080 1950 0 1 {name=l_Cw_TB_m sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1920 0 0 {name=Cw_MT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1890 0 1 {name=l_Cw_MT_p sig_type=std_logic lab=MT}
C {lab_pin.sym} 1440 1950 0 1 {name=l_Cw_MT_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1920 0 0 {name=Cw_MTB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1890 0 1 {name=l_Cw_MTB_p sig_type=std_logic lab=MTB}
C {lab_pin.sym} 1800 1950 0 1 {name=l_Cw_MTB_m sig_type=std_logic lab=VSS}
T {The preamplifier runs continuously. Switched by PH2, its channel charge reached the taps too close to the strobe.} 0 2640 0 0 0.3 0.3 {}
