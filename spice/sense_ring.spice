.subckt sense_ring vdds vss vreg ring_en ring_clk

* enable input
xen_inv_n en_n ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_inv_p en_n ring_en vdds vdds sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ring on vreg
* l=0.6 sets 64 to 71 MHz at 27 C. Regular-threshold pulldowns keep the nmos overdrive
* small at ff, so the count keeps falling above 60 C there as it does at ss.
xring1_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xring1_p n2 n1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring2_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xring2_p n3 n2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring3_n n4 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xring3_p n4 n3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring4_n n5 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xring4_p n5 n4 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring5_n n1 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xring5_p n1 n5 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tap buffers on vreg
xtap_n tap n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtap_p tap n1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtapb_n tap_n tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtapb_p tap_n tap vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* level shifter
* must win over the pmos with 0.56 V on its gate at ff, 85 C
xshift_n1 shift tap vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xshift_n2 shift_n tap_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pull-up
xshift_p1 shift shift_n vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xshift_p2 shift_n shift vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* both inputs sit at vss while off, so the latch is set here
xshift_reset shift_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
xwire1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire_tap tap vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire_tapb tap_n vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire_shift shift vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56
xwire_shiftb shift_n vss sky130_fd_pr__cap_mim_m3_1 w=0.56 l=0.56

* output
* low threshold evens the duty, the shifter rises slowly
xout_n ring_clk shift vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p ring_clk shift vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
