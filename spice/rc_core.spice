.subckt rc_core vdd vss na nb phi1 phi2 en trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 code0 code1 code2 code3 code4 code5

* resistor, 29.4 kohm at typical and 27 c
* long segments keep the heads at 4% of r, because the two kit model sets disagree on their tc
xrh1 rtop r1 vss sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=19.5
xrh3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=19.5
xrg r3 vss sky130_fd_pr__res_generic_po w=1 l=6

* chopper switches
xmra na phi1 rtop vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ drop under 0.2% of vref at ss, 85 c, 1.62 v
xmrb nb phi2 rtop vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
xms1 nb phi1 side1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xms2 na phi2 side2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* charge compensation
* the r switch leaves most of its charge on na (nb), so its dummy is 0.7 of it, not half,
* and runs on the other phase so that the node is not kicked in the non-overlap gap
xmda na phi2 na vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmdb nb phi1 nb vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmd1 side1 phi1_n side1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmd2 side2 phi2_n side2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmphi1in phi1_n phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphi1ip phi1_n phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmphi2in phi2_n phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmphi2ip phi2_n phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* side reset, opened inside the non-overlap gap
xmr1 side1 rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2 side2 rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1n1 rst1_n phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1n2 rst1_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo1p1 o1 phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmo1p2 rst1_n hold o1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmrst1n rst1 rst1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrst1p rst1 rst1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo2n1 rst2_n phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2n2 rst2_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo2p1 o2 phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmo2p2 rst2_n hold o2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmrst2n rst2 rst2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrst2p rst2 rst2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* release delay
* hold falls 4 to 13 ns after en rises, once the bias runs, so every start begins from
* discharged sides with the comparator untripped
xmenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmdlyn release en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdlyp release en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up sets the delay
xcdly release vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmholdn hold release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmholdp hold release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit drivers, shared by both sides
xmt0an trim0_n trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt0ap trim0_n trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt0bn trim0_on trim0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt0bp trim0_on trim0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt1an trim1_n trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1ap trim1_n trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt1bn trim1_on trim1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1bp trim1_on trim1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt2an trim2_n trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2ap trim2_n trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt2bn trim2_on trim2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2bp trim2_on trim2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt3an trim3_n trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3ap trim3_n trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt3bn trim3_on trim3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt3bp trim3_on trim3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt4an trim4_n trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt4ap trim4_n trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt4bn trim4_on trim4_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4bp trim4_on trim4_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5an trim5_n trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt5ap trim5_n trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt5bn trim5_on trim5_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt5bp trim5_on trim5_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6an trim6_n trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt6ap trim6_n trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt6bn trim6_on trim6_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt6bp trim6_on trim6_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7an trim7_n trim7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt7ap trim7_n trim7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmt7bn trim7_on trim7_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt7bp trim7_on trim7_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc0an code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc0ap code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc0bn code0_on code0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc0bp code0_on code0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc1an code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1ap code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc1bn code1_on code1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc1bp code1_on code1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2an code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2ap code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc2bn code2_on code2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc2bp code2_on code2_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc3an code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3ap code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc3bn code3_on code3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc3bp code3_on code3_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc4an code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4ap code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc4bn code4_on code4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc4bp code4_on code4_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc5an code5_n code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc5ap code5_n code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmc5bn code5_on code5_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc5bp code5_on code5_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* capacitor sides
* every capacitor is the 1.43 um unit (4.99 ff), so the fine step keeps its share of c when the
* mim edge term moves. the bottom plate (metal3) carries the side and its substrate parasitic,
* and each bit switches its top plate.
* a bit is split into runs of 8, 4, 2 or 1 units, one run to a column of the common-centroid
* array, each with its own switch of 0.21 um a unit (0.42 at least) at the foot of its column,
* so that no wire joins a bit's switched plates and the residue follows the bit. c0 and f1 are
* single units on opposite halves of the array, so their switches total 0.84
* side 1
xcf1 vss side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=112 mult=112
* fine bank
xcc1f0_1 side1f0_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1f0_1 side1f0_1 code0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f1_1 side1f1_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1f1_1 side1f1_1 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f1_2 side1f1_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1f1_2 side1f1_2 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f2_1 side1f2_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1f2_1 side1f2_1 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f2_2 side1f2_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1f2_2 side1f2_2 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f3_1 side1f3_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1f3_1 side1f3_1 code3_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1f3_2 side1f3_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1f3_2 side1f3_2 code3_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1f4_1 side1f4_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f4_1 side1f4_1 code4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f4_2 side1f4_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f4_2 side1f4_2 code4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f5_1 side1f5_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f5_1 side1f5_1 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f5_2 side1f5_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f5_2 side1f5_2 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f5_3 side1f5_3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f5_3 side1f5_3 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f5_4 side1f5_4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f5_4 side1f5_4 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* coarse bank, two units per lsb
xcc1c0_1 side1c0_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1c0_1 side1c0_1 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1c0_2 side1c0_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1c0_2 side1c0_2 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1c1_1 side1c1_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1c1_1 side1c1_1 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1c1_2 side1c1_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1c1_2 side1c1_2 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1c2_1 side1c2_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1c2_1 side1c2_1 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1c2_2 side1c2_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1c2_2 side1c2_2 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1c3_1 side1c3_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c3_1 side1c3_1 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c3_2 side1c3_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c3_2 side1c3_2 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c4_1 side1c4_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c4_1 side1c4_1 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c4_2 side1c4_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c4_2 side1c4_2 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c4_3 side1c4_3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c4_3 side1c4_3 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c4_4 side1c4_4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c4_4 side1c4_4 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_1 side1c5_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_1 side1c5_1 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_2 side1c5_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_2 side1c5_2 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_3 side1c5_3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_3 side1c5_3 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_4 side1c5_4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_4 side1c5_4 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_5 side1c5_5 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_5 side1c5_5 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_6 side1c5_6 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_6 side1c5_6 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_7 side1c5_7 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_7 side1c5_7 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c5_8 side1c5_8 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c5_8 side1c5_8 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_1 side1c6_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_1 side1c6_1 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_2 side1c6_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_2 side1c6_2 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_3 side1c6_3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_3 side1c6_3 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_4 side1c6_4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_4 side1c6_4 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_5 side1c6_5 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_5 side1c6_5 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_6 side1c6_6 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_6 side1c6_6 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_7 side1c6_7 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_7 side1c6_7 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_8 side1c6_8 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_8 side1c6_8 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_9 side1c6_9 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_9 side1c6_9 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_10 side1c6_10 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_10 side1c6_10 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_11 side1c6_11 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_11 side1c6_11 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_12 side1c6_12 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_12 side1c6_12 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_13 side1c6_13 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_13 side1c6_13 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_14 side1c6_14 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_14 side1c6_14 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_15 side1c6_15 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_15 side1c6_15 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c6_16 side1c6_16 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c6_16 side1c6_16 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_1 side1c7_1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_1 side1c7_1 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_2 side1c7_2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_2 side1c7_2 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_3 side1c7_3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_3 side1c7_3 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_4 side1c7_4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_4 side1c7_4 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_5 side1c7_5 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_5 side1c7_5 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_6 side1c7_6 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_6 side1c7_6 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_7 side1c7_7 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_7 side1c7_7 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_8 side1c7_8 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_8 side1c7_8 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_9 side1c7_9 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_9 side1c7_9 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_10 side1c7_10 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_10 side1c7_10 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_11 side1c7_11 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_11 side1c7_11 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_12 side1c7_12 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_12 side1c7_12 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_13 side1c7_13 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_13 side1c7_13 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_14 side1c7_14 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_14 side1c7_14 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_15 side1c7_15 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_15 side1c7_15 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_16 side1c7_16 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_16 side1c7_16 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_17 side1c7_17 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_17 side1c7_17 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_18 side1c7_18 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_18 side1c7_18 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_19 side1c7_19 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_19 side1c7_19 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_20 side1c7_20 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_20 side1c7_20 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_21 side1c7_21 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_21 side1c7_21 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_22 side1c7_22 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_22 side1c7_22 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_23 side1c7_23 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_23 side1c7_23 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_24 side1c7_24 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_24 side1c7_24 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_25 side1c7_25 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_25 side1c7_25 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_26 side1c7_26 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_26 side1c7_26 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_27 side1c7_27 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_27 side1c7_27 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_28 side1c7_28 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_28 side1c7_28 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_29 side1c7_29 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_29 side1c7_29 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_30 side1c7_30 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_30 side1c7_30 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_31 side1c7_31 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_31 side1c7_31 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c7_32 side1c7_32 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c7_32 side1c7_32 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* side 2
xcf2 vss side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=112 mult=112
* fine bank
xcc2f0_1 side2f0_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2f0_1 side2f0_1 code0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f1_1 side2f1_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2f1_1 side2f1_1 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f1_2 side2f1_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2f1_2 side2f1_2 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f2_1 side2f2_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2f2_1 side2f2_1 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f2_2 side2f2_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2f2_2 side2f2_2 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f3_1 side2f3_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2f3_1 side2f3_1 code3_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2f3_2 side2f3_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2f3_2 side2f3_2 code3_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2f4_1 side2f4_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f4_1 side2f4_1 code4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f4_2 side2f4_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f4_2 side2f4_2 code4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f5_1 side2f5_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f5_1 side2f5_1 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f5_2 side2f5_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f5_2 side2f5_2 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f5_3 side2f5_3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f5_3 side2f5_3 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f5_4 side2f5_4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f5_4 side2f5_4 code5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* coarse bank, two units per lsb
xcc2c0_1 side2c0_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2c0_1 side2c0_1 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2c0_2 side2c0_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2c0_2 side2c0_2 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2c1_1 side2c1_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2c1_1 side2c1_1 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2c1_2 side2c1_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2c1_2 side2c1_2 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2c2_1 side2c2_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2c2_1 side2c2_1 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2c2_2 side2c2_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2c2_2 side2c2_2 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2c3_1 side2c3_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c3_1 side2c3_1 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c3_2 side2c3_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c3_2 side2c3_2 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c4_1 side2c4_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c4_1 side2c4_1 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c4_2 side2c4_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c4_2 side2c4_2 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c4_3 side2c4_3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c4_3 side2c4_3 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c4_4 side2c4_4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c4_4 side2c4_4 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_1 side2c5_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_1 side2c5_1 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_2 side2c5_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_2 side2c5_2 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_3 side2c5_3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_3 side2c5_3 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_4 side2c5_4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_4 side2c5_4 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_5 side2c5_5 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_5 side2c5_5 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_6 side2c5_6 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_6 side2c5_6 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_7 side2c5_7 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_7 side2c5_7 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c5_8 side2c5_8 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c5_8 side2c5_8 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_1 side2c6_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_1 side2c6_1 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_2 side2c6_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_2 side2c6_2 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_3 side2c6_3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_3 side2c6_3 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_4 side2c6_4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_4 side2c6_4 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_5 side2c6_5 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_5 side2c6_5 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_6 side2c6_6 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_6 side2c6_6 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_7 side2c6_7 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_7 side2c6_7 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_8 side2c6_8 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_8 side2c6_8 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_9 side2c6_9 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_9 side2c6_9 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_10 side2c6_10 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_10 side2c6_10 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_11 side2c6_11 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_11 side2c6_11 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_12 side2c6_12 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_12 side2c6_12 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_13 side2c6_13 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_13 side2c6_13 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_14 side2c6_14 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_14 side2c6_14 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_15 side2c6_15 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_15 side2c6_15 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c6_16 side2c6_16 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c6_16 side2c6_16 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_1 side2c7_1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_1 side2c7_1 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_2 side2c7_2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_2 side2c7_2 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_3 side2c7_3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_3 side2c7_3 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_4 side2c7_4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_4 side2c7_4 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_5 side2c7_5 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_5 side2c7_5 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_6 side2c7_6 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_6 side2c7_6 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_7 side2c7_7 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_7 side2c7_7 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_8 side2c7_8 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_8 side2c7_8 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_9 side2c7_9 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_9 side2c7_9 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_10 side2c7_10 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_10 side2c7_10 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_11 side2c7_11 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_11 side2c7_11 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_12 side2c7_12 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_12 side2c7_12 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_13 side2c7_13 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_13 side2c7_13 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_14 side2c7_14 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_14 side2c7_14 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_15 side2c7_15 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_15 side2c7_15 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_16 side2c7_16 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_16 side2c7_16 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_17 side2c7_17 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_17 side2c7_17 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_18 side2c7_18 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_18 side2c7_18 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_19 side2c7_19 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_19 side2c7_19 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_20 side2c7_20 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_20 side2c7_20 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_21 side2c7_21 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_21 side2c7_21 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_22 side2c7_22 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_22 side2c7_22 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_23 side2c7_23 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_23 side2c7_23 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_24 side2c7_24 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_24 side2c7_24 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_25 side2c7_25 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_25 side2c7_25 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_26 side2c7_26 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_26 side2c7_26 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_27 side2c7_27 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_27 side2c7_27 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_28 side2c7_28 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_28 side2c7_28 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_29 side2c7_29 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_29 side2c7_29 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_30 side2c7_30 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_30 side2c7_30 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_31 side2c7_31 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_31 side2c7_31 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c7_32 side2c7_32 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c7_32 side2c7_32 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends
