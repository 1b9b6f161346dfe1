v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 125 0 0 0.3 0.3 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=CK1 dir=in}
L 7 -120 -100 -100 -100 {}
T {CK1} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=CK2 dir=in}
L 7 -120 -60 -100 -60 {}
T {CK2} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=PH1 dir=out}
L 7 100 -100 120 -100 {}
T {PH1} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -72.5 122.5 -67.5 {name=PH1E dir=out}
L 7 100 -70 120 -70 {}
T {PH1E} 95 -76 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=PH2 dir=out}
L 7 100 -40 120 -40 {}
T {PH2} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -12.5 122.5 -7.5 {name=STC dir=out}
L 7 100 -10 120 -10 {}
T {STC} 95 -16 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=STF dir=out}
L 7 100 20 120 20 {}
T {STF} 95 14 0 1 0.2 0.2 {}
B 5 117.5 47.5 122.5 52.5 {name=ENCCLK dir=out}
L 7 100 50 120 50 {}
T {ENCCLK} 95 44 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VDD dir=inout}
L 7 -120 -20 -100 -20 {}
T {VDD} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
