v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=inout}
L 4 -120 0 -100 0 {}
T {IBIAS} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBN dir=inout}
L 4 100 0 120 0 {}
T {VBN} 95 -6 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 17.5 122.5 22.5 {name=VBC dir=inout}
L 4 100 20 120 20 {}
T {VBC} 95 14 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 37.5 122.5 42.5 {name=VBP dir=inout}
L 4 100 40 120 40 {}
T {VBP} 95 34 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 57.5 122.5 62.5 {name=VCMH dir=inout}
L 4 100 60 120 60 {}
T {VCMH} 95 54 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
L 4 100 80 120 80 {}
T {VDD} 95 74 0 0 0.15 0.15 {hcenter=false}
B 5 117.5 97.5 122.5 102.5 {name=VSS dir=inout}
L 4 100 100 120 100 {}
T {VSS} 95 94 0 0 0.15 0.15 {hcenter=false}
