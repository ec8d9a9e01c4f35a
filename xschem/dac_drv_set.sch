v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=d}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {True single-phase flip-flop, loads d on the falling edge of clk. rst_n low sets q. 16 devices} -160 -430 0 0 0.25 0.25 {}
T {Dynamic: first while clk is low and d is high, second while clk is low, state while clk is high} -160 -400 0 0 0.25 0.25 {}
T {Each holds its level for a whole clock period at ff, 1.32 V, 85 C} -160 -370 0 0 0.25 0.25 {}
T {Split from the 18-device dac_drv with dac_drv_clear. Checked with dac_levels at tt, slow and fast, int2_loop at tt and a scratch deck of the cell alone (doc/second_integrator_and_dac.rst)} -160 -350 0 0 0.25 0.25 {}
T {Input stage. The 1 um d devices slow first after the edge, so the hold time is negative} -160 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -200 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -120 -200 0 0 {name=l2 lab=d}
C {lab_pin.sym} -80 -170 0 1 {name=l3 lab=first}
C {lab_pin.sym} -80 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l5 lab=first}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 -170 0 1 {name=l7 lab=first_tail}
C {lab_pin.sym} 120 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=first_tail}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=d}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
T {Second stage, cleared while clk is high, set after the falling edge when first is low} -160 -100 0 0 0.25 0.25 {}
T {M6 is 0.3 um long because a shorter one leaks second away at ff and 85 C. M17 opens the clear path in reset, so it does not fight M11 while clk is high} -160 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=second_top}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l17 lab=second_top}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=first}
C {lab_pin.sym} 120 30 0 1 {name=l19 lab=second}
C {lab_pin.sym} 120 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l21 lab=second}
C {lab_pin.sym} 280 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 320 30 0 1 {name=l23 lab=second_tail}
C {lab_pin.sym} 320 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=second_tail}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=rst_n}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=vss}
T {State stage, state = not second while clk is low, floats while clk is high} -160 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l30 lab=second}
C {lab_pin.sym} -80 230 0 1 {name=l31 lab=state_top}
C {lab_pin.sym} -80 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l33 lab=state_top}
C {lab_pin.sym} 80 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l35 lab=state}
C {lab_pin.sym} 120 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=state}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=second}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=vss}
T {Reset, minimum devices. M10 overrides the input stage when clk and d are high, because M3 is 1 um long (first at 0.91 V at slow)} -160 300 0 0 0.25 0.25 {}
T {M10 pulls first high, so first is driven while clk is low and d is high} -160 320 0 0 0.25 0.25 {}
T {M11 drives second to vdd. A PMOS passes vdd fully, so it needs no NMOS beside it and the cell takes no rst} -160 340 0 0 0.25 0.25 {}
T {state then sits low through M9 whatever clk does} -160 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 410 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -120 440 0 0 {name=l42 lab=rst_n}
C {lab_pin.sym} -80 470 0 1 {name=l43 lab=first}
C {lab_pin.sym} -80 440 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 80 440 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 120 470 0 1 {name=l47 lab=second}
C {lab_pin.sym} 120 440 0 1 {name=l48 lab=vdd}
T {Drivers for the DAC unit switch gates. qb comes one stage after q, so its inverter is the larger} -160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 640 0 0 {name=M13 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 610 0 1 {name=l49 lab=q}
C {lab_pin.sym} -120 640 0 0 {name=l50 lab=state}
C {lab_pin.sym} -80 670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -80 640 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 640 0 0 {name=M14 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 80 640 0 0 {name=l54 lab=state}
C {lab_pin.sym} 120 670 0 1 {name=l55 lab=q}
C {lab_pin.sym} 120 640 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 610 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 280 640 0 0 {name=l58 lab=q}
C {lab_pin.sym} 320 670 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 640 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 640 0 0 {name=M16 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 640 0 0 {name=l62 lab=q}
C {lab_pin.sym} 520 670 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 520 640 0 1 {name=l64 lab=vdd}
