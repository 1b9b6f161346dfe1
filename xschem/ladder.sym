v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -360 100 -360 {}
L 4 -100 360 100 360 {}
L 4 -100 -360 -100 360 {}
L 4 100 -360 100 360 {}
B 5 -122.5 -342.5 -117.5 -337.5 {name=REFT dir=inout}
B 5 -122.5 -322.5 -117.5 -317.5 {name=REFB dir=inout}
B 5 117.5 -342.5 122.5 -337.5 {name=T1 dir=inout}
B 5 117.5 -322.5 122.5 -317.5 {name=T2 dir=inout}
B 5 117.5 -302.5 122.5 -297.5 {name=T3 dir=inout}
B 5 117.5 -282.5 122.5 -277.5 {name=T4 dir=inout}
B 5 117.5 -262.5 122.5 -257.5 {name=T5 dir=inout}
B 5 117.5 -242.5 122.5 -237.5 {name=T6 dir=inout}
B 5 117.5 -222.5 122.5 -217.5 {name=T7 dir=inout}
B 5 117.5 -202.5 122.5 -197.5 {name=T8 dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=T9 dir=inout}
B 5 117.5 -162.5 122.5 -157.5 {name=T10 dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=T11 dir=inout}
B 5 117.5 -122.5 122.5 -117.5 {name=T12 dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=T13 dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=T14 dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=T15 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=T16 dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=T17 dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=T18 dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=T19 dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=T20 dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=T21 dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=T22 dir=inout}
B 5 117.5 97.5 122.5 102.5 {name=T23 dir=inout}
B 5 117.5 117.5 122.5 122.5 {name=T24 dir=inout}
B 5 117.5 137.5 122.5 142.5 {name=T25 dir=inout}
B 5 117.5 157.5 122.5 162.5 {name=T26 dir=inout}
B 5 117.5 177.5 122.5 182.5 {name=T27 dir=inout}
B 5 117.5 197.5 122.5 202.5 {name=T28 dir=inout}
B 5 117.5 217.5 122.5 222.5 {name=T29 dir=inout}
B 5 117.5 237.5 122.5 242.5 {name=T30 dir=inout}
B 5 117.5 257.5 122.5 262.5 {name=T31 dir=inout}
B 5 117.5 277.5 122.5 282.5 {name=T32 dir=inout}
B 5 117.5 297.5 122.5 302.5 {name=T33 dir=inout}
B 5 117.5 317.5 122.5 322.5 {name=T34 dir=inout}
B 5 117.5 337.5 122.5 342.5 {name=T35 dir=inout}
B 5 -122.5 -302.5 -117.5 -297.5 {name=VSS dir=inout}
L 7 -120 -340 -100 -340 {}
T {REFT} -95 -346 0 0 0.2 0.2 {}
L 7 -120 -320 -100 -320 {}
T {REFB} -95 -326 0 0 0.2 0.2 {}
L 7 -120 -300 -100 -300 {}
T {VSS} -95 -306 0 0 0.2 0.2 {}
L 7 100 -340 120 -340 {}
T {T1} 95 -346 0 1 0.2 0.2 {}
L 7 100 -320 120 -320 {}
T {T2} 95 -326 0 1 0.2 0.2 {}
L 7 100 -300 120 -300 {}
T {T3} 95 -306 0 1 0.2 0.2 {}
L 7 100 -280 120 -280 {}
T {T4} 95 -286 0 1 0.2 0.2 {}
L 7 100 -260 120 -260 {}
T {T5} 95 -266 0 1 0.2 0.2 {}
L 7 100 -240 120 -240 {}
T {T6} 95 -246 0 1 0.2 0.2 {}
L 7 100 -220 120 -220 {}
T {T7} 95 -226 0 1 0.2 0.2 {}
L 7 100 -200 120 -200 {}
T {T8} 95 -206 0 1 0.2 0.2 {}
L 7 100 -180 120 -180 {}
T {T9} 95 -186 0 1 0.2 0.2 {}
L 7 100 -160 120 -160 {}
T {T10} 95 -166 0 1 0.2 0.2 {}
L 7 100 -140 120 -140 {}
T {T11} 95 -146 0 1 0.2 0.2 {}
L 7 100 -120 120 -120 {}
T {T12} 95 -126 0 1 0.2 0.2 {}
L 7 100 -100 120 -100 {}
T {T13} 95 -106 0 1 0.2 0.2 {}
L 7 100 -80 120 -80 {}
T {T14} 95 -86 0 1 0.2 0.2 {}
L 7 100 -60 120 -60 {}
T {T15} 95 -66 0 1 0.2 0.2 {}
L 7 100 -40 120 -40 {}
T {T16} 95 -46 0 1 0.2 0.2 {}
L 7 100 -20 120 -20 {}
T {T17} 95 -26 0 1 0.2 0.2 {}
L 7 100 0 120 0 {}
T {T18} 95 -6 0 1 0.2 0.2 {}
L 7 100 20 120 20 {}
T {T19} 95 14 0 1 0.2 0.2 {}
L 7 100 40 120 40 {}
T {T20} 95 34 0 1 0.2 0.2 {}
L 7 100 60 120 60 {}
T {T21} 95 54 0 1 0.2 0.2 {}
L 7 100 80 120 80 {}
T {T22} 95 74 0 1 0.2 0.2 {}
L 7 100 100 120 100 {}
T {T23} 95 94 0 1 0.2 0.2 {}
L 7 100 120 120 120 {}
T {T24} 95 114 0 1 0.2 0.2 {}
L 7 100 140 120 140 {}
T {T25} 95 134 0 1 0.2 0.2 {}
L 7 100 160 120 160 {}
T {T26} 95 154 0 1 0.2 0.2 {}
L 7 100 180 120 180 {}
T {T27} 95 174 0 1 0.2 0.2 {}
L 7 100 200 120 200 {}
T {T28} 95 194 0 1 0.2 0.2 {}
L 7 100 220 120 220 {}
T {T29} 95 214 0 1 0.2 0.2 {}
L 7 100 240 120 240 {}
T {T30} 95 234 0 1 0.2 0.2 {}
L 7 100 260 120 260 {}
T {T31} 95 254 0 1 0.2 0.2 {}
L 7 100 280 120 280 {}
T {T32} 95 274 0 1 0.2 0.2 {}
L 7 100 300 120 300 {}
T {T33} 95 294 0 1 0.2 0.2 {}
L 7 100 320 120 320 {}
T {T34} 95 314 0 1 0.2 0.2 {}
L 7 100 340 120 340 {}
T {T35} 95 334 0 1 0.2 0.2 {}
T {@symname} -100 -390 0 0 0.3 0.3 {}
T {@name} -100 370 0 0 0.2 0.2 {}
