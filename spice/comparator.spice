.subckt comparator vdd vss inp inn pbias pcasc en out

* tail, seven mirror units (14 uA)
xmt1 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 cs pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, inp on the output side because two inverters follow
* l=0.75 keeps the pair saturated above the lvt mirror at ff and 85 C
* the pair shares the block's one n-well, so its body is on vdd; the dummies at the row ends are off
xdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn1 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp1 d2 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinp2 d2 inp cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn2 d1 inn cs vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdum2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.75 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load
xml1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 d2 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* about 110 kohm across the load sets the first-stage gain near 5, so d2 stays
* within a few tens of mV of d1 and recovers fast; no current flows at balance
* folded into four segments; the body is shortened to 4 x 29.27 um to pay for the extra heads
xrk1 d1 rk1 vss sky130_fd_pr__res_high_po w=0.35 l=29.27
xrk2 rk1 rk2 vss sky130_fd_pr__res_high_po w=0.35 l=29.27
xrk3 rk2 rk3 vss sky130_fd_pr__res_high_po w=0.35 l=29.27
xrk4 rk3 d2 vss sky130_fd_pr__res_high_po w=0.35 l=29.27

* second stage, 8 uA
* xms runs at the load's current density, which puts the trip at balance; the
* cascode gate on cs holds its drain near d1 so the match holds over corners
xms xc d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmsc x cs xc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 y pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 y pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 y pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4 y pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc x pcasc y vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xon1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon2 out xb vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xop2 out xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* off state, x and out low
xeni1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeni2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
