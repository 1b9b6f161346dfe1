v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 260
T {@symname} -40 265 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
L 7 -120 10 -80 10 {}
T {A0P} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=A0P dir=in}
L 7 -120 30 -80 30 {}
T {A1P} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=A1P dir=in}
L 7 -120 50 -80 50 {}
T {A2P} -75 44 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=A2P dir=in}
L 7 -120 70 -80 70 {}
T {A3P} -75 64 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=A3P dir=in}
L 7 -120 90 -80 90 {}
T {A0N} -75 84 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=A0N dir=in}
L 7 -120 110 -80 110 {}
T {A1N} -75 104 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=A1N dir=in}
L 7 -120 130 -80 130 {}
T {A2N} -75 124 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=A2N dir=in}
L 7 -120 150 -80 150 {}
T {A3N} -75 144 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=A3N dir=in}
L 7 -120 170 -80 170 {}
T {VCMH} -75 164 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=VCMH dir=in}
L 7 -120 190 -80 190 {}
T {PH1} -75 184 0 0 0.2 0.2 {}
B 5 -122.5 187.5 -117.5 192.5 {name=PH1 dir=in}
L 7 -120 210 -80 210 {}
T {PH1E} -75 204 0 0 0.2 0.2 {}
B 5 -122.5 207.5 -117.5 212.5 {name=PH1E dir=in}
L 7 -120 230 -80 230 {}
T {STF} -75 224 0 0 0.2 0.2 {}
B 5 -122.5 227.5 -117.5 232.5 {name=STF dir=in}
L 7 80 10 120 10 {}
T {Q} 75 4 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=Q dir=out}
L 7 80 30 120 30 {}
T {QB} 75 24 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=QB dir=out}
L 7 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 260 0 300 {}
B 5 -2.5 297.5 2.5 302.5 {name=VSS dir=inout}
