v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=rst}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=d}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=init}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=q}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=qb}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {True single-phase flip-flop, loads d on the falling edge of clk. 18 devices: rst, rst_n inverted, comes in from a shared inverter} -160 -430 0 0 0.25 0.25 {}
T {first, second and state are dynamic: first while clk is low and d is high, second while clk is low, state while clk is high} -160 -400 0 0 0.25 0.25 {}
T {Each holds its level for a whole clock period at ff, 1.32 V, 85 C} -160 -370 0 0 0.25 0.25 {}
T {Checked with 18 devices against 20: dac_levels at tt, slow and fast, int2_loop at tt, and a scratch deck of the cell alone (delays, d window, nodes left floating a whole period at ff, reset), all unchanged (doc/second_integrator_and_dac.rst)} -160 -350 0 0 0.25 0.25 {}
T {Input stage, follows not d while clk is high. Long d devices slow it, which makes the hold time negative} -160 -300 0 0 0.25 0.25 {}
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
T {Second stage, cleared while clk is high and set after the falling edge when first is low} -160 -100 0 0 0.25 0.25 {}
T {The clearing NMOS is 0.3 um long, because shorter ones leak second away at ff and 85 C. M17 opens its path during reset, so that it does not fight init on vdd while clk is high} -160 -80 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 520 -30 0 1 {name=l65 lab=second_tail}
C {lab_pin.sym} 480 0 0 0 {name=l66 lab=rst_n}
C {lab_pin.sym} 520 30 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l68 lab=vss}
T {State stage, drives state = not second while clk is low and floats while clk is high} -160 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l26 lab=second}
C {lab_pin.sym} -80 230 0 1 {name=l27 lab=state_top}
C {lab_pin.sym} -80 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l29 lab=state_top}
C {lab_pin.sym} 80 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l31 lab=state}
C {lab_pin.sym} 120 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=state}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=second}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=vss}
T {Reset: first is pulled high, second is driven to init through a transmission gate, and the state stage is kept driving} -160 300 0 0 0.25 0.25 {}
T {Every node is then driven statically, whichever rail init is on and whatever clk does} -160 320 0 0 0.25 0.25 {}
T {rst comes from one inverter for all the cells on a reset net (spice/dac.spice, spice/bathy_zoom.spice); the cell's own, two devices, was moved there} -160 340 0 0 0.25 0.25 {}
T {None of the five reset devices can go while one cell serves both rails of init: M10 drives first and keeps second from being set, M12 drives state for init on vss and M17 stops the clear for init on vdd, both while clk is high} -160 360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 440 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 410 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -120 440 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} -80 470 0 1 {name=l39 lab=first}
C {lab_pin.sym} -80 440 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 440 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l41 lab=init}
C {lab_pin.sym} 80 440 0 0 {name=l42 lab=rst_n}
C {lab_pin.sym} 120 470 0 1 {name=l43 lab=second}
C {lab_pin.sym} 120 440 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l45 lab=state_top}
C {lab_pin.sym} 280 440 0 0 {name=l46 lab=rst_n}
C {lab_pin.sym} 320 470 0 1 {name=l47 lab=state}
C {lab_pin.sym} 320 440 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 410 0 1 {name=l69 lab=init}
C {lab_pin.sym} 480 440 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 520 470 0 1 {name=l71 lab=second}
C {lab_pin.sym} 520 440 0 1 {name=l72 lab=vss}
T {M11 and M18 are one transmission gate. init is on vdd in some cells and on vss in others, and one device passes only one rail fully: the other is left at a threshold, held by leakage (doc/failures/dac_drv_leakage_reset.rst)} -160 500 0 0 0.25 0.25 {}
T {Output drivers for the DAC unit switch gates. qb follows q by one stage, so its driver is the larger one} -160 540 0 0 0.25 0.25 {}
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
