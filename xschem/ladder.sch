v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference string: 36 equal res_high_po segments, REFB at the bottom} -400 -1250 0 0 0.4 0.4 {}
T {W=5.73 L=0.68 gives 111 Ohm (4.0 kOhm, 78 uW across 0.56 V);} 200 -1200 0 0 0.3 0.3 {}
T {the widest body keeps mismatch and the head share low;} 200 -1170 0 0 0.3 0.3 {}
T {mid-tap Thevenin stays near 1 kOhm at res high} 200 -1140 0 0 0.3 0.3 {}
C {iopin.sym} -400 -1100 0 1 {name=p1 lab=REFT}
C {iopin.sym} -400 -1060 0 1 {name=p2 lab=REFB}
C {iopin.sym} -400 -1020 0 1 {name=p3 lab=VSS}
C {iopin.sym} -400 -960 0 1 {name=p4 lab=T1}
C {iopin.sym} -400 -920 0 1 {name=p5 lab=T2}
C {iopin.sym} -400 -880 0 1 {name=p6 lab=T3}
C {iopin.sym} -400 -840 0 1 {name=p7 lab=T4}
C {iopin.sym} -400 -800 0 1 {name=p8 lab=T5}
C {iopin.sym} -400 -760 0 1 {name=p9 lab=T6}
C {iopin.sym} -400 -720 0 1 {name=p10 lab=T7}
C {iopin.sym} -400 -680 0 1 {name=p11 lab=T8}
C {iopin.sym} -400 -640 0 1 {name=p12 lab=T9}
C {iopin.sym} -400 -600 0 1 {name=p13 lab=T10}
C {iopin.sym} -400 -560 0 1 {name=p14 lab=T11}
C {iopin.sym} -400 -520 0 1 {name=p15 lab=T12}
C {iopin.sym} -400 -480 0 1 {name=p16 lab=T13}
C {iopin.sym} -400 -440 0 1 {name=p17 lab=T14}
C {iopin.sym} -400 -400 0 1 {name=p18 lab=T15}
C {iopin.sym} -400 -360 0 1 {name=p19 lab=T16}
C {iopin.sym} -400 -320 0 1 {name=p20 lab=T17}
C {iopin.sym} -400 -280 0 1 {name=p21 lab=T18}
C {iopin.sym} -400 -240 0 1 {name=p22 lab=T19}
C {iopin.sym} -400 -200 0 1 {name=p23 lab=T20}
C {iopin.sym} -400 -160 0 1 {name=p24 lab=T21}
C {iopin.sym} -400 -120 0 1 {name=p25 lab=T22}
C {iopin.sym} -400 -80 0 1 {name=p26 lab=T23}
C {iopin.sym} -400 -40 0 1 {name=p27 lab=T24}
C {iopin.sym} -400 0 0 1 {name=p28 lab=T25}
C {iopin.sym} -400 40 0 1 {name=p29 lab=T26}
C {iopin.sym} -400 80 0 1 {name=p30 lab=T27}
C {iopin.sym} -400 120 0 1 {name=p31 lab=T28}
C {iopin.sym} -400 160 0 1 {name=p32 lab=T29}
C {iopin.sym} -400 200 0 1 {name=p33 lab=T30}
C {iopin.sym} -400 240 0 1 {name=p34 lab=T31}
C {iopin.sym} -400 280 0 1 {name=p35 lab=T32}
C {iopin.sym} -400 320 0 1 {name=p36 lab=T33}
C {iopin.sym} -400 360 0 1 {name=p37 lab=T34}
C {iopin.sym} -400 400 0 1 {name=p38 lab=T35}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 30 0 1 {name=lb0 lab=REFB}
C {lab_pin.sym} 0 -30 0 0 {name=lt0 lab=T1}
C {lab_pin.sym} -20 0 0 0 {name=lw0 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -80 0 0 {name=R2 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -50 0 1 {name=lb1 lab=T1}
C {lab_pin.sym} 0 -110 0 0 {name=lt1 lab=T2}
C {lab_pin.sym} -20 -80 0 0 {name=lw1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -160 0 0 {name=R3 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=lb2 lab=T2}
C {lab_pin.sym} 0 -190 0 0 {name=lt2 lab=T3}
C {lab_pin.sym} -20 -160 0 0 {name=lw2 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -240 0 0 {name=R4 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -210 0 1 {name=lb3 lab=T3}
C {lab_pin.sym} 0 -270 0 0 {name=lt3 lab=T4}
C {lab_pin.sym} -20 -240 0 0 {name=lw3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -320 0 0 {name=R5 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -290 0 1 {name=lb4 lab=T4}
C {lab_pin.sym} 0 -350 0 0 {name=lt4 lab=T5}
C {lab_pin.sym} -20 -320 0 0 {name=lw4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R6 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -370 0 1 {name=lb5 lab=T5}
C {lab_pin.sym} 0 -430 0 0 {name=lt5 lab=T6}
C {lab_pin.sym} -20 -400 0 0 {name=lw5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -480 0 0 {name=R7 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -450 0 1 {name=lb6 lab=T6}
C {lab_pin.sym} 0 -510 0 0 {name=lt6 lab=T7}
C {lab_pin.sym} -20 -480 0 0 {name=lw6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -560 0 0 {name=R8 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=lb7 lab=T7}
C {lab_pin.sym} 0 -590 0 0 {name=lt7 lab=T8}
C {lab_pin.sym} -20 -560 0 0 {name=lw7 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -640 0 0 {name=R9 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -610 0 1 {name=lb8 lab=T8}
C {lab_pin.sym} 0 -670 0 0 {name=lt8 lab=T9}
C {lab_pin.sym} -20 -640 0 0 {name=lw8 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -720 0 0 {name=R10 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -690 0 1 {name=lb9 lab=T9}
C {lab_pin.sym} 0 -750 0 0 {name=lt9 lab=T10}
C {lab_pin.sym} -20 -720 0 0 {name=lw9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -800 0 0 {name=R11 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -770 0 1 {name=lb10 lab=T10}
C {lab_pin.sym} 0 -830 0 0 {name=lt10 lab=T11}
C {lab_pin.sym} -20 -800 0 0 {name=lw10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -880 0 0 {name=R12 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -850 0 1 {name=lb11 lab=T11}
C {lab_pin.sym} 0 -910 0 0 {name=lt11 lab=T12}
C {lab_pin.sym} -20 -880 0 0 {name=lw11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -960 0 0 {name=R13 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -930 0 1 {name=lb12 lab=T12}
C {lab_pin.sym} 0 -990 0 0 {name=lt12 lab=T13}
C {lab_pin.sym} -20 -960 0 0 {name=lw12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1040 0 0 {name=R14 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1010 0 1 {name=lb13 lab=T13}
C {lab_pin.sym} 0 -1070 0 0 {name=lt13 lab=T14}
C {lab_pin.sym} -20 -1040 0 0 {name=lw13 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1120 0 0 {name=R15 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1090 0 1 {name=lb14 lab=T14}
C {lab_pin.sym} 0 -1150 0 0 {name=lt14 lab=T15}
C {lab_pin.sym} -20 -1120 0 0 {name=lw14 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1200 0 0 {name=R16 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1170 0 1 {name=lb15 lab=T15}
C {lab_pin.sym} 0 -1230 0 0 {name=lt15 lab=T16}
C {lab_pin.sym} -20 -1200 0 0 {name=lw15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1280 0 0 {name=R17 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1250 0 1 {name=lb16 lab=T16}
C {lab_pin.sym} 0 -1310 0 0 {name=lt16 lab=T17}
C {lab_pin.sym} -20 -1280 0 0 {name=lw16 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1360 0 0 {name=R18 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1330 0 1 {name=lb17 lab=T17}
C {lab_pin.sym} 0 -1390 0 0 {name=lt17 lab=T18}
C {lab_pin.sym} -20 -1360 0 0 {name=lw17 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1440 0 0 {name=R19 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1410 0 1 {name=lb18 lab=T18}
C {lab_pin.sym} 0 -1470 0 0 {name=lt18 lab=T19}
C {lab_pin.sym} -20 -1440 0 0 {name=lw18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1520 0 0 {name=R20 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1490 0 1 {name=lb19 lab=T19}
C {lab_pin.sym} 0 -1550 0 0 {name=lt19 lab=T20}
C {lab_pin.sym} -20 -1520 0 0 {name=lw19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1600 0 0 {name=R21 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1570 0 1 {name=lb20 lab=T20}
C {lab_pin.sym} 0 -1630 0 0 {name=lt20 lab=T21}
C {lab_pin.sym} -20 -1600 0 0 {name=lw20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1680 0 0 {name=R22 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1650 0 1 {name=lb21 lab=T21}
C {lab_pin.sym} 0 -1710 0 0 {name=lt21 lab=T22}
C {lab_pin.sym} -20 -1680 0 0 {name=lw21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1760 0 0 {name=R23 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1730 0 1 {name=lb22 lab=T22}
C {lab_pin.sym} 0 -1790 0 0 {name=lt22 lab=T23}
C {lab_pin.sym} -20 -1760 0 0 {name=lw22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1840 0 0 {name=R24 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1810 0 1 {name=lb23 lab=T23}
C {lab_pin.sym} 0 -1870 0 0 {name=lt23 lab=T24}
C {lab_pin.sym} -20 -1840 0 0 {name=lw23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -1920 0 0 {name=R25 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1890 0 1 {name=lb24 lab=T24}
C {lab_pin.sym} 0 -1950 0 0 {name=lt24 lab=T25}
C {lab_pin.sym} -20 -1920 0 0 {name=lw24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2000 0 0 {name=R26 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1970 0 1 {name=lb25 lab=T25}
C {lab_pin.sym} 0 -2030 0 0 {name=lt25 lab=T26}
C {lab_pin.sym} -20 -2000 0 0 {name=lw25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2080 0 0 {name=R27 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2050 0 1 {name=lb26 lab=T26}
C {lab_pin.sym} 0 -2110 0 0 {name=lt26 lab=T27}
C {lab_pin.sym} -20 -2080 0 0 {name=lw26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2160 0 0 {name=R28 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2130 0 1 {name=lb27 lab=T27}
C {lab_pin.sym} 0 -2190 0 0 {name=lt27 lab=T28}
C {lab_pin.sym} -20 -2160 0 0 {name=lw27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2240 0 0 {name=R29 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2210 0 1 {name=lb28 lab=T28}
C {lab_pin.sym} 0 -2270 0 0 {name=lt28 lab=T29}
C {lab_pin.sym} -20 -2240 0 0 {name=lw28 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2320 0 0 {name=R30 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2290 0 1 {name=lb29 lab=T29}
C {lab_pin.sym} 0 -2350 0 0 {name=lt29 lab=T30}
C {lab_pin.sym} -20 -2320 0 0 {name=lw29 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2400 0 0 {name=R31 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2370 0 1 {name=lb30 lab=T30}
C {lab_pin.sym} 0 -2430 0 0 {name=lt30 lab=T31}
C {lab_pin.sym} -20 -2400 0 0 {name=lw30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2480 0 0 {name=R32 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2450 0 1 {name=lb31 lab=T31}
C {lab_pin.sym} 0 -2510 0 0 {name=lt31 lab=T32}
C {lab_pin.sym} -20 -2480 0 0 {name=lw31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2560 0 0 {name=R33 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2530 0 1 {name=lb32 lab=T32}
C {lab_pin.sym} 0 -2590 0 0 {name=lt32 lab=T33}
C {lab_pin.sym} -20 -2560 0 0 {name=lw32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2640 0 0 {name=R34 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2610 0 1 {name=lb33 lab=T33}
C {lab_pin.sym} 0 -2670 0 0 {name=lt33 lab=T34}
C {lab_pin.sym} -20 -2640 0 0 {name=lw33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2720 0 0 {name=R35 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2690 0 1 {name=lb34 lab=T34}
C {lab_pin.sym} 0 -2750 0 0 {name=lt34 lab=T35}
C {lab_pin.sym} -20 -2720 0 0 {name=lw34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2800 0 0 {name=R36 W=5.73 L=0.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -2770 0 1 {name=lb35 lab=T35}
C {lab_pin.sym} 0 -2830 0 0 {name=lt35 lab=REFT}
C {lab_pin.sym} -20 -2800 0 0 {name=lw35 lab=VSS}
