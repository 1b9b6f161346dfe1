v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {URBIS fine comparator} -400 -120 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=A0P}
C {ipin.sym} -400 40 0 0 {name=p2 lab=A1P}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A2P}
C {ipin.sym} -400 120 0 0 {name=p4 lab=A3P}
C {ipin.sym} -400 160 0 0 {name=p5 lab=A0N}
C {ipin.sym} -400 200 0 0 {name=p6 lab=A1N}
C {ipin.sym} -400 240 0 0 {name=p7 lab=A2N}
C {ipin.sym} -400 280 0 0 {name=p8 lab=A3N}
C {ipin.sym} -400 320 0 0 {name=p9 lab=VCMH}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PH1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PH1E}
C {ipin.sym} -400 440 0 0 {name=p12 lab=STF}
C {opin.sym} -400 480 0 0 {name=p13 lab=Q}
C {opin.sym} -400 520 0 0 {name=p14 lab=QB}
C {iopin.sym} -400 560 0 0 {name=p15 lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l_C1_c0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 1 {name=l_C1_c1 sig_type=std_logic lab=A0P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 400 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -30 0 1 {name=l_C2_c0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 360 30 0 1 {name=l_C2_c1 sig_type=std_logic lab=A1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 760 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=l_C3_c0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 720 30 0 1 {name=l_C3_c1 sig_type=std_logic lab=A2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 1120 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -30 0 1 {name=l_C4_c0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1080 30 0 1 {name=l_C4_c1 sig_type=std_logic lab=A3P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 1480 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -30 0 1 {name=l_C5_c0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1440 30 0 1 {name=l_C5_c1 sig_type=std_logic lab=A0N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l_C6_c0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1800 30 0 1 {name=l_C6_c1 sig_type=std_logic lab=A1N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C7 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 40 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 210 0 1 {name=l_C7_c0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 270 0 1 {name=l_C7_c1 sig_type=std_logic lab=A2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {one 53 fF unit of the interpolation weight; the large unit passes more of the signal to the gate} 400 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 210 0 1 {name=l_C8_c0 sig_type=std_logic lab=TN}
C {lab_pin.sym} 360 270 0 1 {name=l_C8_c1 sig_type=std_logic lab=A3N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 240 0 0 {name=M20 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt PMOS settles the plate to VCMH in 23 ns at ss_cold (about 5 kOhm)} 760 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 270 0 0 {name=l_M20_D sig_type=std_logic lab=TP}
C {lab_pin.sym} 700 240 0 1 {name=l_M20_G sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 740 210 0 0 {name=l_M20_S sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 740 240 0 1 {name=l_M20_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 240 0 0 {name=M21 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt PMOS settles the plate to VCMH in 23 ns at ss_cold (about 5 kOhm)} 1120 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 270 0 0 {name=l_M21_D sig_type=std_logic lab=TN}
C {lab_pin.sym} 1060 240 0 1 {name=l_M21_G sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1100 210 0 0 {name=l_M21_S sig_type=std_logic lab=VCMH}
C {lab_pin.sym} 1100 240 0 1 {name=l_M21_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 240 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local complement of PH1E} 1480 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 270 0 0 {name=l_M22_D sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1420 240 0 1 {name=l_M22_G sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1460 210 0 0 {name=l_M22_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 240 0 1 {name=l_M22_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local complement of PH1E} 1840 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 210 0 0 {name=l_M23_D sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 1780 240 0 1 {name=l_M23_G sig_type=std_logic lab=PH1E}
C {lab_pin.sym} 1820 270 0 0 {name=l_M23_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 240 0 1 {name=l_M23_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=M50 W=12 L=0.7 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pair, so the plates see no channel charge switched at the strobe; its 8.4 um2 sets the offset, where 12/0.5 matched worse and 16/0.5 kicked harder} 2200 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -30 0 0 {name=l_M50_D sig_type=std_logic lab=AP}
C {lab_pin.sym} 2140 0 0 1 {name=l_M50_G sig_type=std_logic lab=TP}
C {lab_pin.sym} 2180 30 0 0 {name=l_M50_S sig_type=std_logic lab=PT}
C {lab_pin.sym} 2180 0 0 1 {name=l_M50_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2520 0 0 0 {name=M51 W=12 L=0.7 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {static pair, so the plates see no channel charge switched at the strobe; its 8.4 um2 sets the offset, where 12/0.5 matched worse and 16/0.5 kicked harder} 2560 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2540 -30 0 0 {name=l_M51_D sig_type=std_logic lab=AN}
C {lab_pin.sym} 2500 0 0 1 {name=l_M51_G sig_type=std_logic lab=TN}
C {lab_pin.sym} 2540 30 0 0 {name=l_M51_S sig_type=std_logic lab=PT}
C {lab_pin.sym} 2540 0 0 1 {name=l_M51_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2880 0 0 0 {name=R1 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
T {about 21 kOhm for a gain of 2.6 to 4.3; the outputs sit 0.13 to 0.23 V below VDD, which keeps the latch pair's overdrive low} 2920 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2880 -30 0 1 {name=l_R1_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 30 0 1 {name=l_R1_M sig_type=std_logic lab=AP}
C {lab_pin.sym} 2860 0 0 1 {name=l_R1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3240 0 0 0 {name=R2 W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
T {about 21 kOhm for a gain of 2.6 to 4.3; the outputs sit 0.13 to 0.23 V below VDD, which keeps the latch pair's overdrive low} 3280 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 -30 0 1 {name=l_R2_P sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 30 0 1 {name=l_R2_M sig_type=std_logic lab=AN}
C {lab_pin.sym} 3220 0 0 1 {name=l_R2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R3 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
T {same resistor as the loads, so the output common mode follows the tail across corners; 11 to 24 uA} 3640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 -30 0 1 {name=l_R3_P sig_type=std_logic lab=PT}
C {lab_pin.sym} 3600 30 0 1 {name=l_R3_M sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 0 0 1 {name=l_R3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 240 0 0 {name=CL1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {holds AP and AN through the latch pair's turn-on, which pulled them down by up to 0.7 V without it and kicked the plates through M50 and M51; time constant at most 3.1 ns} 2200 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2160 210 0 1 {name=l_CL1_c0 sig_type=std_logic lab=AP}
C {lab_pin.sym} 2160 270 0 1 {name=l_CL1_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 240 0 0 {name=CL2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {holds AP and AN through the latch pair's turn-on, which pulled them down by up to 0.7 V without it and kicked the plates through M50 and M51; time constant at most 3.1 ns} 2560 280 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 210 0 1 {name=l_CL2_c0 sig_type=std_logic lab=AN}
C {lab_pin.sym} 2520 270 0 1 {name=l_CL2_c1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=M0 W=7 L=0.8 nf=1 mult=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long tail limits the pair overdrive at ff_cold, where the preamplifier outputs sit at 1.78 V; wide enough to decide 0.1 LSB before PH1 at every corner} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 450 0 0 {name=l_M0_D sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 480 0 1 {name=l_M0_G sig_type=std_logic lab=STF}
C {lab_pin.sym} 20 510 0 0 {name=l_M0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l_M0_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 480 0 0 {name=M1 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um2: its offset is divided by the preamplifier gain, and a narrow pair draws less gate charge from AP and AN at the strobe} 400 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 450 0 0 {name=l_M1_D sig_type=std_logic lab=DP}
C {lab_pin.sym} 340 480 0 1 {name=l_M1_G sig_type=std_logic lab=AN}
C {lab_pin.sym} 380 510 0 0 {name=l_M1_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 480 0 1 {name=l_M1_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 480 0 0 {name=M2 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um2: its offset is divided by the preamplifier gain, and a narrow pair draws less gate charge from AP and AN at the strobe} 760 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 450 0 0 {name=l_M2_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 700 480 0 1 {name=l_M2_G sig_type=std_logic lab=AP}
C {lab_pin.sym} 740 510 0 0 {name=l_M2_S sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 740 480 0 1 {name=l_M2_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1080 480 0 0 {name=M3 W=4.2 L=0.35 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.06905 nrs=0.06905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.5 um2 each: their mismatch is divided by the integration gain, and a short channel regenerates fast} 1120 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 450 0 0 {name=l_M3_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 1060 480 0 1 {name=l_M3_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1100 510 0 0 {name=l_M3_S sig_type=std_logic lab=DP}
C {lab_pin.sym} 1100 480 0 1 {name=l_M3_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 480 0 0 {name=M4 W=4.2 L=0.35 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0.06905 nrs=0.06905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.5 um2 each: their mismatch is divided by the integration gain, and a short channel regenerates fast} 1480 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 450 0 0 {name=l_M4_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 1420 480 0 1 {name=l_M4_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1460 510 0 0 {name=l_M4_S sig_type=std_logic lab=DN}
C {lab_pin.sym} 1460 480 0 1 {name=l_M4_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS mismatch barely reaches the input, so short; narrow to keep XP and XN light} 1840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 510 0 0 {name=l_M5_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 1780 480 0 1 {name=l_M5_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 1820 450 0 0 {name=l_M5_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 480 0 1 {name=l_M5_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {PMOS mismatch barely reaches the input, so short; narrow to keep XP and XN light} 40 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 750 0 0 {name=l_M6_D sig_type=std_logic lab=XN}
C {lab_pin.sym} -20 720 0 1 {name=l_M6_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 690 0 0 {name=l_M6_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 720 0 1 {name=l_M6_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 720 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the 25 ns reset} 400 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 750 0 0 {name=l_M7_D sig_type=std_logic lab=XP}
C {lab_pin.sym} 340 720 0 1 {name=l_M7_G sig_type=std_logic lab=STF}
C {lab_pin.sym} 380 690 0 0 {name=l_M7_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 720 0 1 {name=l_M7_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the 25 ns reset} 760 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 750 0 0 {name=l_M8_D sig_type=std_logic lab=XN}
C {lab_pin.sym} 700 720 0 1 {name=l_M8_G sig_type=std_logic lab=STF}
C {lab_pin.sym} 740 690 0 0 {name=l_M8_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 720 0 1 {name=l_M8_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the 25 ns reset} 1120 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 750 0 0 {name=l_M9_D sig_type=std_logic lab=DP}
C {lab_pin.sym} 1060 720 0 1 {name=l_M9_G sig_type=std_logic lab=STF}
C {lab_pin.sym} 1100 690 0 0 {name=l_M9_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 720 0 1 {name=l_M9_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 720 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge within the 25 ns reset} 1480 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 750 0 0 {name=l_M10_D sig_type=std_logic lab=DN}
C {lab_pin.sym} 1420 720 0 1 {name=l_M10_G sig_type=std_logic lab=STF}
C {lab_pin.sym} 1460 690 0 0 {name=l_M10_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 720 0 1 {name=l_M10_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=M30 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low switching point, so the common-mode dip of XP and XN never sets both latch inputs; wide for a fast edge into the latch} 1840 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 750 0 0 {name=l_M30_D sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 720 0 1 {name=l_M30_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 1820 690 0 0 {name=l_M30_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 720 0 1 {name=l_M30_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M31 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low switching point, so the common-mode dip of XP and XN never sets both latch inputs; wide for a fast edge into the latch} 40 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 930 0 0 {name=l_M31_D sig_type=std_logic lab=S}
C {lab_pin.sym} -20 960 0 1 {name=l_M31_G sig_type=std_logic lab=XP}
C {lab_pin.sym} 20 990 0 0 {name=l_M31_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l_M31_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 960 0 0 {name=M32 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {low switching point, so the common-mode dip of XP and XN never sets both latch inputs; wide for a fast edge into the latch} 400 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 990 0 0 {name=l_M32_D sig_type=std_logic lab=R}
C {lab_pin.sym} 340 960 0 1 {name=l_M32_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 380 930 0 0 {name=l_M32_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 960 0 1 {name=l_M32_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=M33 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low switching point, so the common-mode dip of XP and XN never sets both latch inputs; wide for a fast edge into the latch} 760 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 930 0 0 {name=l_M33_D sig_type=std_logic lab=R}
C {lab_pin.sym} 700 960 0 1 {name=l_M33_G sig_type=std_logic lab=XN}
C {lab_pin.sym} 740 990 0 0 {name=l_M33_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 960 0 1 {name=l_M33_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1080 960 0 0 {name=M40 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 1120 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 990 0 0 {name=l_M40_D sig_type=std_logic lab=MQ}
C {lab_pin.sym} 1060 960 0 1 {name=l_M40_G sig_type=std_logic lab=R}
C {lab_pin.sym} 1100 930 0 0 {name=l_M40_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 960 0 1 {name=l_M40_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1440 960 0 0 {name=M41 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 1480 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 990 0 0 {name=l_M41_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 960 0 1 {name=l_M41_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 1460 930 0 0 {name=l_M41_S sig_type=std_logic lab=MQ}
C {lab_pin.sym} 1460 960 0 1 {name=l_M41_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M42 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 1840 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 930 0 0 {name=l_M42_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1780 960 0 1 {name=l_M42_G sig_type=std_logic lab=R}
C {lab_pin.sym} 1820 990 0 0 {name=l_M42_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 960 0 1 {name=l_M42_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M43 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l_M43_D sig_type=std_logic lab=Q}
C {lab_pin.sym} -20 1200 0 1 {name=l_M43_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 20 1230 0 0 {name=l_M43_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l_M43_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1200 0 0 {name=M44 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 400 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1230 0 0 {name=l_M44_D sig_type=std_logic lab=MQB}
C {lab_pin.sym} 340 1200 0 1 {name=l_M44_G sig_type=std_logic lab=S}
C {lab_pin.sym} 380 1170 0 0 {name=l_M44_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1200 0 1 {name=l_M44_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=M45 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 760 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1230 0 0 {name=l_M45_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 700 1200 0 1 {name=l_M45_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 740 1170 0 0 {name=l_M45_S sig_type=std_logic lab=MQB}
C {lab_pin.sym} 740 1200 0 1 {name=l_M45_B sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=M46 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 1120 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1170 0 0 {name=l_M46_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1200 0 1 {name=l_M46_G sig_type=std_logic lab=S}
C {lab_pin.sym} 1100 1230 0 0 {name=l_M46_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1200 0 1 {name=l_M46_B sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=M47 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SR latch, holds Q and QB through the reset phase; wide so Q follows the decision quickly} 1480 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1170 0 0 {name=l_M47_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 1420 1200 0 1 {name=l_M47_G sig_type=std_logic lab=Q}
C {lab_pin.sym} 1460 1230 0 0 {name=l_M47_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1200 0 1 {name=l_M47_B sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1200 0 0 {name=Cw_TP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 1 {name=l_Cw_TP_p sig_type=std_logic lab=TP}
C {lab_pin.sym} 1800 1230 0 1 {name=l_Cw_TP_m sig_type=std_logic lab=VSS}
C {capa.sym} 0 1440 0 0 {name=Cw_TN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1410 0 1 {name=l_Cw_TN_p sig_type=std_logic lab=TN}
C {lab_pin.sym} 0 1470 0 1 {name=l_Cw_TN_m sig_type=std_logic lab=VSS}
C {capa.sym} 360 1440 0 0 {name=Cw_PH1EB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1410 0 1 {name=l_Cw_PH1EB_p sig_type=std_logic lab=PH1EB}
C {lab_pin.sym} 360 1470 0 1 {name=l_Cw_PH1EB_m sig_type=std_logic lab=VSS}
C {capa.sym} 720 1440 0 0 {name=Cw_TAIL m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1410 0 1 {name=l_Cw_TAIL_p sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 720 1470 0 1 {name=l_Cw_TAIL_m sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1440 0 0 {name=Cw_DP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1410 0 1 {name=l_Cw_DP_p sig_type=std_logic lab=DP}
C {lab_pin.sym} 1080 1470 0 1 {name=l_Cw_DP_m sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1440 0 0 {name=Cw_DN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1410 0 1 {name=l_Cw_DN_p sig_type=std_logic lab=DN}
C {lab_pin.sym} 1440 1470 0 1 {name=l_Cw_DN_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1440 0 0 {name=Cw_XP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1410 0 1 {name=l_Cw_XP_p sig_type=std_logic lab=XP}
C {lab_pin.sym} 1800 1470 0 1 {name=l_Cw_XP_m sig_type=std_logic lab=VSS}
C {capa.sym} 0 1680 0 0 {name=Cw_XN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1650 0 1 {name=l_Cw_XN_p sig_type=std_logic lab=XN}
C {lab_pin.sym} 0 1710 0 1 {name=l_Cw_XN_m sig_type=std_logic lab=VSS}
C {capa.sym} 360 1680 0 0 {name=Cw_S m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1650 0 1 {name=l_Cw_S_p sig_type=std_logic lab=S}
C {lab_pin.sym} 360 1710 0 1 {name=l_Cw_S_m sig_type=std_logic lab=VSS}
C {capa.sym} 720 1680 0 0 {name=Cw_R m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1650 0 1 {name=l_Cw_R_p sig_type=std_logic lab=R}
C {lab_pin.sym} 720 1710 0 1 {name=l_Cw_R_m sig_type=std_logic lab=VSS}
C {capa.sym} 1080 1680 0 0 {name=Cw_MQ m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1650 0 1 {name=l_Cw_MQ_p sig_type=std_logic lab=MQ}
C {lab_pin.sym} 1080 1710 0 1 {name=l_Cw_MQ_m sig_type=std_logic lab=VSS}
C {capa.sym} 1440 1680 0 0 {name=Cw_MQB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1650 0 1 {name=l_Cw_MQB_p sig_type=std_logic lab=MQB}
C {lab_pin.sym} 1440 1710 0 1 {name=l_Cw_MQB_m sig_type=std_logic lab=VSS}
C {capa.sym} 1800 1680 0 0 {name=Cw_AP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1650 0 1 {name=l_Cw_AP_p sig_type=std_logic lab=AP}
C {lab_pin.sym} 1800 1710 0 1 {name=l_Cw_AP_m sig_type=std_logic lab=VSS}
C {capa.sym} 0 1920 0 0 {name=Cw_AN m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1890 0 1 {name=l_Cw_AN_p sig_type=std_logic lab=AN}
C {lab_pin.sym} 0 1950 0 1 {name=l_Cw_AN_m sig_type=std_logic lab=VSS}
C {capa.sym} 360 1920 0 0 {name=Cw_PT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1890 0 1 {name=l_Cw_PT_p sig_type=std_logic lab=PT}
C {lab_pin.sym} 360 1950 0 1 {name=l_Cw_PT_m sig_type=std_logic lab=VSS}
T {The preamplifier runs continuously, so its pair draws no channel charge from the top plates at the strobe.
With the StrongARM pair on the plates, that charge followed each comparator's own input and reached the
shared residue lines through the 53 fF units, which moved a transition by about 0.25 LSB between coarse counts.} 0 2400 0 0 0.3 0.3 {}
T {PH1 has no load inside this cell. It stays a port so that the core wires every fine comparator alike.} 0 2160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 480 0 0 {name=CK1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {kick cancel: AN to DN, against the gate-drain charge of M1 in regeneration} 4040 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 4000 450 0 0 {name=l_CK1_T sig_type=std_logic lab=AN}
C {lab_pin.sym} 4000 510 0 0 {name=l_CK1_B sig_type=std_logic lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 480 0 0 {name=CK2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {kick cancel: AP to DP, against the gate-drain charge of M2 in regeneration} 4440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 4400 450 0 0 {name=l_CK2_T sig_type=std_logic lab=AP}
C {lab_pin.sym} 4400 510 0 0 {name=l_CK2_B sig_type=std_logic lab=DP}
T {The cross caps cancel most of the differential charge that the latch pair draws from AP and AN
as DP and DN split. Without them the offset at tt rose by 11% and the kick on the plates by a
third. Units of 1.2 and 2.5 um kicked the plates more at some corners.} 4000 300 0 0 0.2 0.2 {}
