.subckt sense_regulator vdds vss istack ring_en vreg

* enable input
xen_inv_n en_n ring_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* l=0.25 on every pmos: l=0.15 leaks 57 nA/um at ff, 85 C
xen_inv_p en_n ring_en vdds vdds sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* slow copy of en_n
* about 3 ns a stage
xdly1_n en_mid en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdly1_p en_mid en_n vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdly2_n en_n_late en_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdly2_p en_n_late en_mid vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vreg clamp drive
* The clamp follows en_n and en_n_late together, so it turns on about 6 ns after the
* gate is grounded and turns off as soon as ring_en rises.
xnand_n1 clamp_n en_n nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_n2 nand_mid en_n_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnand_p1 clamp_n en_n vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnand_p2 clamp_n en_n_late vdds vdds sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_inv_n clamp clamp_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclamp_inv_p clamp clamp_n vdds vdds sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* gate clamp at top of stack
xgate_clamp istack en_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias stack
* copy of follower_low, cancels its vgs and body effect
xstack_n istack istack stack_mid vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=1.75 lifts vreg about 90 mV over a 1 um diode, which straightens the count at ff
xstack_p stack_mid vss vss stack_mid sky130_fd_pr__pfet_01v8_lvt w=1 l=1.75 ad=0.29 as=0.29 pd=2.58 ps=2.58
* estimated wire load
xwire_gate istack vss sky130_fd_pr__cap_mim_m3_1 w=0.85 l=0.85

* follower
* The native device still conducts with its gate at vss, so the header must open
* before vreg is clamped, or vdds is shorted through the follower.
xheader follower_drain en_n vdds vdds sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* self-cascode, because l stops at 0.9 um and a single device moves vreg 13 mV over supply
xfollower_high follower_drain istack follower_mid vss sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfollower_low follower_mid istack vreg vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output clamp and decoupling
xvreg_clamp vreg clamp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF, ring ripple 8 to 18 mV
xdecouple vreg vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
.ends
