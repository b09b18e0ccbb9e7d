v {xschem version=3.4.5 file_version=1.2}
K {type=primitive
format="@name @@vdds @@vss @@vreg @@ring_en @@ring_clk sense_ring"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdds dir=inout}
T {vdds} -55 -36 0 0 0.15 0.15 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
T {vss} -55 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vreg dir=in}
T {vreg} -55 4 0 0 0.15 0.15 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ring_en dir=in}
T {ring_en} -55 24 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ring_clk dir=out}
T {ring_clk} 55 -6 0 1 0.15 0.15 {}
T {@symname} -50 -70 0 0 0.25 0.25 {}
T {@name} -50 55 0 0 0.2 0.2 {}
