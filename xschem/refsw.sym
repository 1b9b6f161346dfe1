v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -250 120 -250 {}
L 4 -120 250 120 250 {}
L 4 -120 -250 -120 250 {}
L 4 120 -250 120 250 {}
B 5 -142.5 -232.5 -137.5 -227.5 {name=T1 dir=inout}
B 5 -142.5 -212.5 -137.5 -207.5 {name=T3 dir=inout}
B 5 -142.5 -192.5 -137.5 -187.5 {name=T5 dir=inout}
B 5 -142.5 -172.5 -137.5 -167.5 {name=T7 dir=inout}
B 5 -142.5 -152.5 -137.5 -147.5 {name=T9 dir=inout}
B 5 -142.5 -132.5 -137.5 -127.5 {name=T11 dir=inout}
B 5 -142.5 -112.5 -137.5 -107.5 {name=T13 dir=inout}
B 5 -142.5 -92.5 -137.5 -87.5 {name=T15 dir=inout}
B 5 -142.5 -72.5 -137.5 -67.5 {name=T17 dir=inout}
B 5 -142.5 -52.5 -137.5 -47.5 {name=T19 dir=inout}
B 5 -142.5 -32.5 -137.5 -27.5 {name=T21 dir=inout}
B 5 -142.5 -12.5 -137.5 -7.5 {name=T23 dir=inout}
B 5 -142.5 7.5 -137.5 12.5 {name=T25 dir=inout}
B 5 -142.5 27.5 -137.5 32.5 {name=T27 dir=inout}
B 5 -142.5 47.5 -137.5 52.5 {name=T29 dir=inout}
B 5 -142.5 67.5 -137.5 72.5 {name=T31 dir=inout}
B 5 -142.5 87.5 -137.5 92.5 {name=T33 dir=inout}
B 5 -142.5 107.5 -137.5 112.5 {name=T35 dir=inout}
B 5 137.5 -232.5 142.5 -227.5 {name=P1 dir=in}
B 5 137.5 -212.5 142.5 -207.5 {name=P2 dir=in}
B 5 137.5 -192.5 142.5 -187.5 {name=P3 dir=in}
B 5 137.5 -172.5 142.5 -167.5 {name=P4 dir=in}
B 5 137.5 -152.5 142.5 -147.5 {name=P5 dir=in}
B 5 137.5 -132.5 142.5 -127.5 {name=P6 dir=in}
B 5 137.5 -112.5 142.5 -107.5 {name=P7 dir=in}
B 5 137.5 -92.5 142.5 -87.5 {name=N1 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=N2 dir=in}
B 5 137.5 -52.5 142.5 -47.5 {name=N3 dir=in}
B 5 137.5 -32.5 142.5 -27.5 {name=N4 dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=N5 dir=in}
B 5 137.5 7.5 142.5 12.5 {name=N6 dir=in}
B 5 137.5 27.5 142.5 32.5 {name=N7 dir=in}
B 5 137.5 47.5 142.5 52.5 {name=CS0P dir=inout}
B 5 137.5 67.5 142.5 72.5 {name=CS0N dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=CS1P dir=inout}
B 5 137.5 107.5 142.5 112.5 {name=CS1N dir=inout}
B 5 137.5 127.5 142.5 132.5 {name=CS2P dir=inout}
B 5 137.5 147.5 142.5 152.5 {name=CS2N dir=inout}
B 5 137.5 167.5 142.5 172.5 {name=CS3P dir=inout}
B 5 137.5 187.5 142.5 192.5 {name=CS3N dir=inout}
B 5 137.5 207.5 142.5 212.5 {name=VDD dir=inout}
B 5 137.5 227.5 142.5 232.5 {name=VSS dir=inout}
L 7 -140 -230 -120 -230 {}
T {T1} -115 -236 0 0 0.2 0.2 {}
L 7 -140 -210 -120 -210 {}
T {T3} -115 -216 0 0 0.2 0.2 {}
L 7 -140 -190 -120 -190 {}
T {T5} -115 -196 0 0 0.2 0.2 {}
L 7 -140 -170 -120 -170 {}
T {T7} -115 -176 0 0 0.2 0.2 {}
L 7 -140 -150 -120 -150 {}
T {T9} -115 -156 0 0 0.2 0.2 {}
L 7 -140 -130 -120 -130 {}
T {T11} -115 -136 0 0 0.2 0.2 {}
L 7 -140 -110 -120 -110 {}
T {T13} -115 -116 0 0 0.2 0.2 {}
L 7 -140 -90 -120 -90 {}
T {T15} -115 -96 0 0 0.2 0.2 {}
L 7 -140 -70 -120 -70 {}
T {T17} -115 -76 0 0 0.2 0.2 {}
L 7 -140 -50 -120 -50 {}
T {T19} -115 -56 0 0 0.2 0.2 {}
L 7 -140 -30 -120 -30 {}
T {T21} -115 -36 0 0 0.2 0.2 {}
L 7 -140 -10 -120 -10 {}
T {T23} -115 -16 0 0 0.2 0.2 {}
L 7 -140 10 -120 10 {}
T {T25} -115 4 0 0 0.2 0.2 {}
L 7 -140 30 -120 30 {}
T {T27} -115 24 0 0 0.2 0.2 {}
L 7 -140 50 -120 50 {}
T {T29} -115 44 0 0 0.2 0.2 {}
L 7 -140 70 -120 70 {}
T {T31} -115 64 0 0 0.2 0.2 {}
L 7 -140 90 -120 90 {}
T {T33} -115 84 0 0 0.2 0.2 {}
L 7 -140 110 -120 110 {}
T {T35} -115 104 0 0 0.2 0.2 {}
L 7 120 -230 140 -230 {}
T {P1} 115 -236 0 1 0.2 0.2 {}
L 7 120 -210 140 -210 {}
T {P2} 115 -216 0 1 0.2 0.2 {}
L 7 120 -190 140 -190 {}
T {P3} 115 -196 0 1 0.2 0.2 {}
L 7 120 -170 140 -170 {}
T {P4} 115 -176 0 1 0.2 0.2 {}
L 7 120 -150 140 -150 {}
T {P5} 115 -156 0 1 0.2 0.2 {}
L 7 120 -130 140 -130 {}
T {P6} 115 -136 0 1 0.2 0.2 {}
L 7 120 -110 140 -110 {}
T {P7} 115 -116 0 1 0.2 0.2 {}
L 7 120 -90 140 -90 {}
T {N1} 115 -96 0 1 0.2 0.2 {}
L 7 120 -70 140 -70 {}
T {N2} 115 -76 0 1 0.2 0.2 {}
L 7 120 -50 140 -50 {}
T {N3} 115 -56 0 1 0.2 0.2 {}
L 7 120 -30 140 -30 {}
T {N4} 115 -36 0 1 0.2 0.2 {}
L 7 120 -10 140 -10 {}
T {N5} 115 -16 0 1 0.2 0.2 {}
L 7 120 10 140 10 {}
T {N6} 115 4 0 1 0.2 0.2 {}
L 7 120 30 140 30 {}
T {N7} 115 24 0 1 0.2 0.2 {}
L 7 120 50 140 50 {}
T {CS0P} 115 44 0 1 0.2 0.2 {}
L 7 120 70 140 70 {}
T {CS0N} 115 64 0 1 0.2 0.2 {}
L 7 120 90 140 90 {}
T {CS1P} 115 84 0 1 0.2 0.2 {}
L 7 120 110 140 110 {}
T {CS1N} 115 104 0 1 0.2 0.2 {}
L 7 120 130 140 130 {}
T {CS2P} 115 124 0 1 0.2 0.2 {}
L 7 120 150 140 150 {}
T {CS2N} 115 144 0 1 0.2 0.2 {}
L 7 120 170 140 170 {}
T {CS3P} 115 164 0 1 0.2 0.2 {}
L 7 120 190 140 190 {}
T {CS3N} 115 184 0 1 0.2 0.2 {}
L 7 120 210 140 210 {}
T {VDD} 115 204 0 1 0.2 0.2 {}
L 7 120 230 140 230 {}
T {VSS} 115 224 0 1 0.2 0.2 {}
T {@symname} -120 -280 0 0 0.3 0.3 {}
T {@name} -120 260 0 0 0.2 0.2 {}
