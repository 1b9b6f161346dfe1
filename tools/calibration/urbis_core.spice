* URBIS converter core

.subckt urbis_core VINP VINN REFT REFB IBIAS CK1 CK2
+ T1 T2 T3 T4 T5 T6 T7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ ENCCLK VDD VSS

* clock phases
xclk CK1 CK2 PH1 PH1E PH2 STC STF ENCCLK VDD VSS clkgen
cwph1 PH1 VSS 100f
cwph1e PH1E VSS 100f
cwph2 PH2 VSS 100f
cwstc STC VSS 100f
cwstf STF VSS 100f
cwencclk ENCCLK VSS 100f

* bias and top-plate common mode
xbias IBIAS VBN VBC VBP VCMH VDD VSS bias

* reference string
xlad REFT REFB TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 VSS ladder
cwtap1 TAP1 VSS 20f
cwtap2 TAP2 VSS 20f
cwtap3 TAP3 VSS 20f
cwtap4 TAP4 VSS 20f
cwtap5 TAP5 VSS 20f
cwtap6 TAP6 VSS 20f
cwtap7 TAP7 VSS 20f
cwtap8 TAP8 VSS 20f
cwtap9 TAP9 VSS 20f
cwtap10 TAP10 VSS 20f
cwtap11 TAP11 VSS 20f
cwtap12 TAP12 VSS 20f
cwtap13 TAP13 VSS 20f
cwtap14 TAP14 VSS 20f
cwtap15 TAP15 VSS 20f
cwtap16 TAP16 VSS 20f
cwtap17 TAP17 VSS 20f
cwtap18 TAP18 VSS 20f
cwtap19 TAP19 VSS 20f
cwtap20 TAP20 VSS 20f
cwtap21 TAP21 VSS 20f
cwtap22 TAP22 VSS 20f
cwtap23 TAP23 VSS 20f
cwtap24 TAP24 VSS 20f
cwtap25 TAP25 VSS 20f
cwtap26 TAP26 VSS 20f
cwtap27 TAP27 VSS 20f
cwtap28 TAP28 VSS 20f
cwtap29 TAP29 VSS 20f
cwtap30 TAP30 VSS 20f
cwtap31 TAP31 VSS 20f
cwtap32 TAP32 VSS 20f
cwtap33 TAP33 VSS 20f
cwtap34 TAP34 VSS 20f
cwtap35 TAP35 VSS 20f

* coarse flash on the even taps
xcc1 VINP VINN TAP6 TAP30 VCMH PH1 PH1E PH2 STC P1 N1 T1 VDD VSS coarse_cmp
xcc2 VINP VINN TAP10 TAP26 VCMH PH1 PH1E PH2 STC P2 N2 T2 VDD VSS coarse_cmp
xcc3 VINP VINN TAP14 TAP22 VCMH PH1 PH1E PH2 STC P3 N3 T3 VDD VSS coarse_cmp
xcc4 VINP VINN TAP18 TAP18 VCMH PH1 PH1E PH2 STC P4 N4 T4 VDD VSS coarse_cmp
xcc5 VINP VINN TAP22 TAP14 VCMH PH1 PH1E PH2 STC P5 N5 T5 VDD VSS coarse_cmp
xcc6 VINP VINN TAP26 TAP10 VCMH PH1 PH1E PH2 STC P6 N6 T6 VDD VSS coarse_cmp
xcc7 VINP VINN TAP30 TAP6 VCMH PH1 PH1E PH2 STC P7 N7 T7 VDD VSS coarse_cmp

* leap-frog reference gates on the odd taps
xref TAP1 TAP3 TAP5 TAP7 TAP9 TAP11 TAP13 TAP15 TAP17 TAP19 TAP21 TAP23 TAP25 TAP27 TAP29 TAP31 TAP33 TAP35
+ P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7
+ CS0P CS0N CS1P CS1N CS2P CS2N CS3P CS3N VDD VSS refsw

* residue amplifiers
xamp0 VINP VINN CS0P CS0N R0P R0N VCMH VBN VBC VBP PH1 PH1E VDD VSS resamp
xamp1 VINP VINN CS1P CS1N R1P R1N VCMH VBN VBC VBP PH1 PH1E VDD VSS resamp
xamp2 VINP VINN CS2P CS2N R2P R2N VCMH VBN VBC VBP PH1 PH1E VDD VSS resamp
xamp3 VINP VINN CS3P CS3N R3P R3N VCMH VBN VBC VBP PH1 PH1E VDD VSS resamp
cwr0p R0P VSS 50f
cwr0n R0N VSS 50f
cwr1p R1P VSS 50f
cwr1n R1N VSS 50f
cwr2p R2P VSS 50f
cwr2n R2N VSS 50f
cwr3p R3P VSS 50f
cwr3n R3N VSS 50f

* circular fine quantizer: position 4k+j takes 4-j units of residue k and j units of residue k+1
xfc0 R0P R0P R0P R0P R0N R0N R0N R0N VCMH PH1 PH1E STF Q0 QB0 VDD VSS fine_cmp
xfc1 R0P R0P R0P R1P R0N R0N R0N R1N VCMH PH1 PH1E STF Q1 QB1 VDD VSS fine_cmp
xfc2 R0P R0P R1P R1P R0N R0N R1N R1N VCMH PH1 PH1E STF Q2 QB2 VDD VSS fine_cmp
xfc3 R0P R1P R1P R1P R0N R1N R1N R1N VCMH PH1 PH1E STF Q3 QB3 VDD VSS fine_cmp
xfc4 R1P R1P R1P R1P R1N R1N R1N R1N VCMH PH1 PH1E STF Q4 QB4 VDD VSS fine_cmp
xfc5 R1P R1P R1P R2P R1N R1N R1N R2N VCMH PH1 PH1E STF Q5 QB5 VDD VSS fine_cmp
xfc6 R1P R1P R2P R2P R1N R1N R2N R2N VCMH PH1 PH1E STF Q6 QB6 VDD VSS fine_cmp
xfc7 R1P R2P R2P R2P R1N R2N R2N R2N VCMH PH1 PH1E STF Q7 QB7 VDD VSS fine_cmp
xfc8 R2P R2P R2P R2P R2N R2N R2N R2N VCMH PH1 PH1E STF Q8 QB8 VDD VSS fine_cmp
xfc9 R2P R2P R2P R3P R2N R2N R2N R3N VCMH PH1 PH1E STF Q9 QB9 VDD VSS fine_cmp
xfc10 R2P R2P R3P R3P R2N R2N R3N R3N VCMH PH1 PH1E STF Q10 QB10 VDD VSS fine_cmp
xfc11 R2P R3P R3P R3P R2N R3N R3N R3N VCMH PH1 PH1E STF Q11 QB11 VDD VSS fine_cmp
xfc12 R3P R3P R3P R3P R3N R3N R3N R3N VCMH PH1 PH1E STF Q12 QB12 VDD VSS fine_cmp
xfc13 R3P R3P R3P R0P R3N R3N R3N R0N VCMH PH1 PH1E STF Q13 QB13 VDD VSS fine_cmp
xfc14 R3P R3P R0P R0P R3N R3N R0N R0N VCMH PH1 PH1E STF Q14 QB14 VDD VSS fine_cmp
xfc15 R3P R0P R0P R0P R3N R0N R0N R0N VCMH PH1 PH1E STF Q15 QB15 VDD VSS fine_cmp

.ends urbis_core
