v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @@vdd @@vss @@na @@nb @@phi1 @@phi2 @@en @@trim0 @@trim1 @@trim2 @@trim3 @@trim4 @@trim5 @@trim6 @@trim7 @@code0 @@code1 @@code2 @@code3 @@code4 @@code5 rc_core"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -200 60 -200 60 200 -60 200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=vdd dir=inout}
T {vdd} -55 -186 0 0 0.15 0.15 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=vss dir=inout}
T {vss} -55 -166 0 0 0.15 0.15 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=phi1 dir=in}
T {phi1} -55 -146 0 0 0.15 0.15 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=phi2 dir=in}
T {phi2} -55 -126 0 0 0.15 0.15 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=en dir=in}
T {en} -55 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trim0 dir=in}
T {trim0} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trim1 dir=in}
T {trim1} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim2 dir=in}
T {trim2} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim3 dir=in}
T {trim3} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=trim4 dir=in}
T {trim4} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim5 dir=in}
T {trim5} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=trim6 dir=in}
T {trim6} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=trim7 dir=in}
T {trim7} -55 54 0 0 0.15 0.15 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=code0 dir=in}
T {code0} -55 74 0 0 0.15 0.15 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=code1 dir=in}
T {code1} -55 94 0 0 0.15 0.15 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=code2 dir=in}
T {code2} -55 114 0 0 0.15 0.15 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=code3 dir=in}
T {code3} -55 134 0 0 0.15 0.15 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=code4 dir=in}
T {code4} -55 154 0 0 0.15 0.15 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 177.5 -77.5 182.5 {name=code5 dir=in}
T {code5} -55 174 0 0 0.15 0.15 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=na dir=inout}
T {na} 55 -16 0 1 0.15 0.15 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=nb dir=inout}
T {nb} 55 4 0 1 0.15 0.15 {}
T {@symname} -50 -220 0 0 0.25 0.25 {}
T {@name} -50 205 0 0 0.2 0.2 {}
