v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_mirror.sym} 0 0 0 0 {name=x_bias}
C {lab_pin.sym} -80.0 -50.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80.0 -30.0 0 0 {name=l2 sig_type=std_logic lab=vdds}
C {lab_pin.sym} -80.0 -10.0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80.0 10.0 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80.0 30.0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -80.0 50.0 0 0 {name=l6 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 80.0 -40.0 0 1 {name=l7 sig_type=std_logic lab=na}
C {lab_pin.sym} 80.0 -20.0 0 1 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80.0 0.0 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 80.0 20.0 0 1 {name=l10 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 80.0 40.0 0 1 {name=l11 sig_type=std_logic lab=istack}
C {rc_core.sym} 400 0 0 0 {name=x_core}
C {lab_pin.sym} 320.0 -180.0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320.0 -160.0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320.0 -140.0 0 0 {name=l14 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 320.0 -120.0 0 0 {name=l15 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 320.0 -100.0 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 320.0 -80.0 0 0 {name=l17 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320.0 -60.0 0 0 {name=l18 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320.0 -40.0 0 0 {name=l19 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 320.0 -20.0 0 0 {name=l20 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 320.0 0.0 0 0 {name=l21 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 320.0 20.0 0 0 {name=l22 sig_type=std_logic lab=trim5}
C {lab_pin.sym} 320.0 40.0 0 0 {name=l23 sig_type=std_logic lab=trim6}
C {lab_pin.sym} 320.0 60.0 0 0 {name=l24 sig_type=std_logic lab=trim7}
C {lab_pin.sym} 320.0 80.0 0 0 {name=l25 sig_type=std_logic lab=code0}
C {lab_pin.sym} 320.0 100.0 0 0 {name=l26 sig_type=std_logic lab=code1}
C {lab_pin.sym} 320.0 120.0 0 0 {name=l27 sig_type=std_logic lab=code2}
C {lab_pin.sym} 320.0 140.0 0 0 {name=l28 sig_type=std_logic lab=code3}
C {lab_pin.sym} 320.0 160.0 0 0 {name=l29 sig_type=std_logic lab=code4}
C {lab_pin.sym} 320.0 180.0 0 0 {name=l30 sig_type=std_logic lab=code5}
C {lab_pin.sym} 480.0 -10.0 0 1 {name=l31 sig_type=std_logic lab=na}
C {lab_pin.sym} 480.0 10.0 0 1 {name=l32 sig_type=std_logic lab=nb}
C {comparator.sym} 800 0 0 0 {name=x_cmp}
C {lab_pin.sym} 720.0 -60.0 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720.0 -40.0 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720.0 -20.0 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 720.0 0.0 0 0 {name=l36 sig_type=std_logic lab=na}
C {lab_pin.sym} 720.0 20.0 0 0 {name=l37 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720.0 40.0 0 0 {name=l38 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 720.0 60.0 0 0 {name=l39 sig_type=std_logic lab=en}
C {lab_pin.sym} 880.0 0.0 0 1 {name=l40 sig_type=std_logic lab=cmp}
C {phase_latch.sym} 1200 0 0 0 {name=x_latch}
C {lab_pin.sym} 1120.0 -30.0 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120.0 -10.0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120.0 10.0 0 0 {name=l43 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1120.0 30.0 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280.0 -20.0 0 1 {name=l45 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1280.0 0.0 0 1 {name=l46 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1280.0 20.0 0 1 {name=l47 sig_type=std_logic lab=clk_out}
C {sense_regulator.sym} 0 400 0 0 {name=x_reg}
C {lab_pin.sym} -80.0 370.0 0 0 {name=l48 sig_type=std_logic lab=vdds}
C {lab_pin.sym} -80.0 390.0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80.0 410.0 0 0 {name=l50 sig_type=std_logic lab=istack}
C {lab_pin.sym} -80.0 430.0 0 0 {name=l51 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 80.0 400.0 0 1 {name=l52 sig_type=std_logic lab=vreg}
C {sense_ring.sym} 400 400 0 0 {name=x_ring}
C {lab_pin.sym} 320.0 370.0 0 0 {name=l53 sig_type=std_logic lab=vdds}
C {lab_pin.sym} 320.0 390.0 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320.0 410.0 0 0 {name=l55 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 320.0 430.0 0 0 {name=l56 sig_type=std_logic lab=ring_en}
C {lab_pin.sym} 480.0 400.0 0 1 {name=l57 sig_type=std_logic lab=ring_clk}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -380 0 0 {name=p2 lab=vdds}
C {iopin.sym} -500 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -500 -340 0 0 {name=p4 lab=ibias}
C {ipin.sym} -500 -320 0 0 {name=p5 lab=en}
C {ipin.sym} -500 -300 0 0 {name=p6 lab=ring_en}
C {ipin.sym} -500 -280 0 0 {name=p7 lab=trim0}
C {ipin.sym} -500 -260 0 0 {name=p8 lab=trim1}
C {ipin.sym} -500 -240 0 0 {name=p9 lab=trim2}
C {ipin.sym} -500 -220 0 0 {name=p10 lab=trim3}
C {ipin.sym} -500 -200 0 0 {name=p11 lab=trim4}
C {ipin.sym} -500 -180 0 0 {name=p12 lab=trim5}
C {ipin.sym} -500 -160 0 0 {name=p13 lab=trim6}
C {ipin.sym} -500 -140 0 0 {name=p14 lab=trim7}
C {ipin.sym} -500 -120 0 0 {name=p15 lab=code0}
C {ipin.sym} -500 -100 0 0 {name=p16 lab=code1}
C {ipin.sym} -500 -80 0 0 {name=p17 lab=code2}
C {ipin.sym} -500 -60 0 0 {name=p18 lab=code3}
C {ipin.sym} -500 -40 0 0 {name=p19 lab=code4}
C {ipin.sym} -500 -20 0 0 {name=p20 lab=code5}
C {opin.sym} -500 0 0 0 {name=p21 lab=clk_out}
C {opin.sym} -500 20 0 0 {name=p22 lab=ring_clk}
T {estimated wire loads} 1000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=lw0 sig_type=std_logic lab=na}
C {lab_pin.sym} 1000 430 0 0 {name=lg0 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 400 0 0 {name=C2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=lw1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1080 430 0 0 {name=lg1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 400 0 0 {name=C3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=lw2 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 1160 430 0 0 {name=lg2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 400 0 0 {name=C4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 370 0 0 {name=lw3 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1240 430 0 0 {name=lg3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 400 0 0 {name=C5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=lw4 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1320 430 0 0 {name=lg4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C6 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=lw5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1400 430 0 0 {name=lg5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 400 0 0 {name=C7 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 370 0 0 {name=lw6 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1480 430 0 0 {name=lg6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 400 0 0 {name=C8 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=lw7 sig_type=std_logic lab=istack}
C {lab_pin.sym} 1560 430 0 0 {name=lg7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 400 0 0 {name=C9 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 370 0 0 {name=lw8 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1640 430 0 0 {name=lg8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 400 0 0 {name=C10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=lw9 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1720 430 0 0 {name=lg9 sig_type=std_logic lab=vss}
