v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200
T {@symname} -40 205 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
L 7 -120 10 -80 10 {}
T {VINP} -75 4 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=VINP dir=in}
L 7 -120 30 -80 30 {}
T {VINN} -75 24 0 0 0.2 0.2 {}
B 5 -122.5 27.5 -117.5 32.5 {name=VINN dir=in}
L 7 -120 50 -80 50 {}
T {TAPP} -75 44 0 0 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=TAPP dir=in}
L 7 -120 70 -80 70 {}
T {TAPN} -75 64 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TAPN dir=in}
L 7 -120 90 -80 90 {}
T {VCMH} -75 84 0 0 0.2 0.2 {}
B 5 -122.5 87.5 -117.5 92.5 {name=VCMH dir=in}
L 7 -120 110 -80 110 {}
T {PH1} -75 104 0 0 0.2 0.2 {}
B 5 -122.5 107.5 -117.5 112.5 {name=PH1 dir=in}
L 7 -120 130 -80 130 {}
T {PH1E} -75 124 0 0 0.2 0.2 {}
B 5 -122.5 127.5 -117.5 132.5 {name=PH1E dir=in}
L 7 -120 150 -80 150 {}
T {PH2} -75 144 0 0 0.2 0.2 {}
B 5 -122.5 147.5 -117.5 152.5 {name=PH2 dir=in}
L 7 -120 170 -80 170 {}
T {STC} -75 164 0 0 0.2 0.2 {}
B 5 -122.5 167.5 -117.5 172.5 {name=STC dir=in}
L 7 80 10 120 10 {}
T {P} 75 4 0 1 0.2 0.2 {}
B 5 117.5 7.5 122.5 12.5 {name=P dir=out}
L 7 80 30 120 30 {}
T {N} 75 24 0 1 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=N dir=out}
L 7 80 50 120 50 {}
T {T} 75 44 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=T dir=out}
L 7 0 -40 0 -20 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
L 7 0 200 0 240 {}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
