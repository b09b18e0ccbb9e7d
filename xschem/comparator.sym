v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @@vdd @@vss @@inp @@inn @@pbias @@pcasc @@en @@out comparator"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
T {vdd} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
T {vss} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
T {inp} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
T {inn} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=pbias dir=in}
T {pbias} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pcasc dir=in}
T {pcasc} -55 34 0 0 0.15 0.15 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
T {en} -55 54 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -6 0 1 0.15 0.15 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.2 0.2 {}
