v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 180 -100 180 -100 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 185 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VINP dir=inout}
L 4 -120 0 -100 0 {}
T {VINP} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VINN dir=inout}
L 4 -120 20 -100 20 {}
T {VINN} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=CSP dir=inout}
L 4 -120 40 -100 40 {}
T {CSP} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=CSN dir=inout}
L 4 -120 60 -100 60 {}
T {CSN} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=OUTP dir=inout}
L 4 -120 80 -100 80 {}
T {OUTP} -95 74 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=OUTN dir=inout}
L 4 -120 100 -100 100 {}
T {OUTN} -95 94 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VCMH dir=inout}
L 4 100 0 120 0 {}
T {VCMH} 95 -6 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 17.5 122.5 22.5 {name=VBN dir=inout}
L 4 100 20 120 20 {}
T {VBN} 95 14 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 37.5 122.5 42.5 {name=VBC dir=inout}
L 4 100 40 120 40 {}
T {VBC} 95 34 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 57.5 122.5 62.5 {name=VBP dir=inout}
L 4 100 60 120 60 {}
T {VBP} 95 54 0 0 0.15 0.15 {hcenter=false}
B 5 -122.5 117.5 -117.5 122.5 {name=PH1 dir=inout}
L 4 -120 120 -100 120 {}
T {PH1} -95 114 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=PH1E dir=inout}
L 4 -120 140 -100 140 {}
T {PH1E} -95 134 0 0 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 4 100 80 120 80 {}
T {VDD} 95 74 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 4 100 100 120 100 {}
T {VSS} 95 94 0 0 0.15 0.15 {hcenter=false}
