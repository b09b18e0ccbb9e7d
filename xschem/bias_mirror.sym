v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @@vdd @@vdds @@vss @@ibias @@en @@ring_en @@ia @@ib @@pbias @@pcasc @@istack bias_mirror"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
T {vdd} -55 -56 0 0 0.15 0.15 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdds dir=inout}
T {vdds} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
T {vss} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=ibias dir=in}
T {ibias} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
T {en} -55 24 0 0 0.15 0.15 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ring_en dir=in}
T {ring_en} -55 44 0 0 0.15 0.15 {}
L 4 80 -40 60 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=ia dir=out}
T {ia} 55 -46 0 1 0.15 0.15 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=ib dir=out}
T {ib} 55 -26 0 1 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=pbias dir=out}
T {pbias} 55 -6 0 1 0.15 0.15 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=pcasc dir=out}
T {pcasc} 55 14 0 1 0.15 0.15 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=istack dir=out}
T {istack} 55 34 0 1 0.15 0.15 {}
T {@symname} -50 -90 0 0 0.25 0.25 {}
T {@name} -50 75 0 0 0.2 0.2 {}
