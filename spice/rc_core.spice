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

* side 1
* every capacitor is the 1.43 um unit (4.99 ff), so the fine step keeps its share of c when the
* mim edge term moves. the bottom plate (metal3) carries the side and its substrate parasitic, and
* each bit switches its top plate, whose residue is the switch junction, scaled with the bit
xcf1 vss side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=112 mult=112
* fine bank
xcc1f0 side1f0 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms1f0 side1f0 code0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f1 side1f1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1f1 side1f1 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1f2 side1f2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1f2 side1f2 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1f3 side1f3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1f3 side1f3 code3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1f4 side1f4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=16 mult=16
xms1f4 side1f4 code4_on vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcc1f5 side1f5 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=32 mult=32
xms1f5 side1f5 code5_on vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* coarse bank, two units per lsb
xcc1c0 side1c0 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms1c0 side1c0 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc1c1 side1c1 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms1c1 side1c1 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc1c2 side1c2 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms1c2 side1c2 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc1c3 side1c3 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=16 mult=16
xms1c3 side1c3 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcc1c4 side1c4 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=32 mult=32
xms1c4 side1c4 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcc1c5 side1c5 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=64 mult=64
xms1c5 side1c5 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xcc1c6 side1c6 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=128 mult=128
xms1c6 side1c6 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=54.34 ps=54.34
xcc1c7 side1c7 side1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=256 mult=256
xms1c7 side1c7 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.5904 as=15.5904 pd=108.1 ps=108.1

* side 2
xcf2 vss side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=112 mult=112
* fine bank
xcc2f0 side2f0 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=1 mult=1
xms2f0 side2f0 code0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f1 side2f1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2f1 side2f1 code1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2f2 side2f2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2f2 side2f2 code2_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2f3 side2f3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2f3 side2f3 code3_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2f4 side2f4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=16 mult=16
xms2f4 side2f4 code4_on vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcc2f5 side2f5 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=32 mult=32
xms2f5 side2f5 code5_on vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
* coarse bank, two units per lsb
xcc2c0 side2c0 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=2 mult=2
xms2c0 side2c0 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcc2c1 side2c1 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=4 mult=4
xms2c1 side2c1 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcc2c2 side2c2 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=8 mult=8
xms2c2 side2c2 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcc2c3 side2c3 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=16 mult=16
xms2c3 side2c3 trim3_on vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xcc2c4 side2c4 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=32 mult=32
xms2c4 side2c4 trim4_on vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xcc2c5 side2c5 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=64 mult=64
xms2c5 side2c5 trim5_on vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xcc2c6 side2c6 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=128 mult=128
xms2c6 side2c6 trim6_on vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.7952 as=7.7952 pd=54.34 ps=54.34
xcc2c7 side2c7 side2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 m=256 mult=256
xms2c7 side2c7 trim7_on vss vss sky130_fd_pr__nfet_01v8 w=53.76 l=0.15 ad=15.5904 as=15.5904 pd=108.1 ps=108.1

* estimated wire load
xwna na vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xwnb nb vss sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xws1 side1 vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xws2 side2 vss sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
.ends
