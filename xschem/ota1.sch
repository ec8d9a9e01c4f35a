v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=ibias}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {Bias mirror, 5 uA in} -60 -50 0 0 0.3 0.3 {}
T {4 um fingers everywhere so the ratios hold, tail x8 and output sinks x14} -60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MB l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MT l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=tailb}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3 l=4u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 380 60 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 90 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MN4 l=4u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 60 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 60 0 1 {name=l16 lab=vss}
T {Input pair, 520 um2 each for flicker, weak inversion at 20 uA (gm 0.54 mS)} -60 210 0 0 0.3 0.3 {}
T {Loads at W/L = 8 and 200 um2, because PMOS flicker dominates. W/L = 4 ran out of gate drive at 1.08 V and 85 C, where the CMFB pinned pc and the outputs rose. RT copies the CMFB pair's degeneration drop so both tails see the same Vds} -60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1 l=2u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=a1}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=M2 l=2u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 180 320 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 220 350 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 220 320 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=RT w=1e-6 l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 290 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 400 350 0 1 {name=l26 lab=tailb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MP1 l=5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 320 0 0 {name=l28 lab=pc}
C {lab_pin.sym} 620 350 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 620 320 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MP2 l=5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 780 320 0 0 {name=l32 lab=pc}
C {lab_pin.sym} 820 350 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 820 320 0 1 {name=l34 lab=vdd}
T {Second stage, 77 uA a side} -60 470 0 0 0.3 0.3 {}
T {1 mS, kept narrow so its 0.47 V of Vsg leaves the first-stage loads in saturation at the fast corner} -60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MP3 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 580 0 0 {name=l36 lab=a1}
C {lab_pin.sym} 20 610 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 20 580 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 580 0 0 {name=MP4 l=0.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 550 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 180 580 0 0 {name=l40 lab=a2}
C {lab_pin.sym} 220 610 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 220 580 0 1 {name=l42 lab=vdd}
T {Miller compensation} -60 730 0 0 0.3 0.3 {}
T {Cc of 3 pF sets the 15 MHz loop crossover with the summing-node load. Rz of 1 kohm, about 1/gm2, moves the zero to the left half-plane} -60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RZ1 w=1e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 1 {name=l43 lab=a1}
C {lab_pin.sym} 0 870 0 1 {name=l44 lab=z1}
C {sg13g2_pr/cap_cmim.sym} 200 840 0 0 {name=CC1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 200 810 0 1 {name=l45 lab=z1}
C {lab_pin.sym} 200 870 0 1 {name=l46 lab=outp}
C {sg13g2_pr/rppd.sym} 400 840 0 0 {name=RZ2 w=1e-6 l=3.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 810 0 1 {name=l47 lab=a2}
C {lab_pin.sym} 400 870 0 1 {name=l48 lab=z2}
C {sg13g2_pr/cap_cmim.sym} 600 840 0 0 {name=CC2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 600 810 0 1 {name=l49 lab=z2}
C {lab_pin.sym} 600 870 0 1 {name=l50 lab=outn}
T {Common-mode sense} -60 990 0 0 0.3 0.3 {}
T {300 kohm each, bypassed by 1.8 pF so that the CMFB pair's gate load does not add a pole} -60 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=RS1 w=0.5e-6 l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l51 lab=outp}
C {lab_pin.sym} 0 1130 0 1 {name=l52 lab=cms}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RS2 w=0.5e-6 l=577u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 200 1130 0 1 {name=l54 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=CS1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 400 1130 0 1 {name=l56 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CS2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1070 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 600 1130 0 1 {name=l58 lab=cms}
T {CMFB loop break} -60 1250 0 0 0.3 0.3 {}
T {RG is where the loop bench opens the CM loop. Its 600 ohm against the gate is negligible} -60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=RG w=1e-6 l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1330 0 1 {name=l59 lab=cms}
C {lab_pin.sym} 0 1390 0 1 {name=l60 lab=cmg}
T {CMFB amplifier, 80 uA tail} -60 1510 0 0 0.3 0.3 {}
T {MP5 is two loads wide, so balance sits at half the tail. The pair matches the input pair's current density, and RD brings its gm down to 0.2 mS for a 1.6 MHz CM crossover} -60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MTC l=4u w=128u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l61 lab=tc}
C {lab_pin.sym} -20 1620 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 20 1650 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 1620 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1620 0 0 {name=MC1 l=1u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1590 0 1 {name=l65 lab=pc}
C {lab_pin.sym} 180 1620 0 0 {name=l66 lab=cmg}
C {lab_pin.sym} 220 1650 0 1 {name=l67 lab=sc1}
C {lab_pin.sym} 220 1620 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1620 0 0 {name=MC2 l=1u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l69 lab=pd}
C {lab_pin.sym} 380 1620 0 0 {name=l70 lab=vcm}
C {lab_pin.sym} 420 1650 0 1 {name=l71 lab=sc2}
C {lab_pin.sym} 420 1620 0 1 {name=l72 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1620 0 0 {name=RD1 w=1e-6 l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1590 0 1 {name=l73 lab=sc1}
C {lab_pin.sym} 600 1650 0 1 {name=l74 lab=tc}
C {sg13g2_pr/rppd.sym} 800 1620 0 0 {name=RD2 w=1e-6 l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1590 0 1 {name=l75 lab=sc2}
C {lab_pin.sym} 800 1650 0 1 {name=l76 lab=tc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1620 0 0 {name=MP5 l=5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1590 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 980 1620 0 0 {name=l78 lab=pc}
C {lab_pin.sym} 1020 1650 0 1 {name=l79 lab=pc}
C {lab_pin.sym} 1020 1620 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1620 0 0 {name=MP6 l=5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1590 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 1620 0 0 {name=l82 lab=pd}
C {lab_pin.sym} 1220 1650 0 1 {name=l83 lab=pd}
C {lab_pin.sym} 1220 1620 0 1 {name=l84 lab=vdd}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {200 um each, to C1, int2 and summer} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1140 lab=outp}
C {lab_pin.sym} -100 3030 0 1 {name=lx1141 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1142 lab=outn}
C {lab_pin.sym} 100 3030 0 1 {name=lx1143 lab=vss}
T {100 um from the bias cell} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1144 lab=vcm}
C {lab_pin.sym} 300 3030 0 1 {name=lx1145 lab=vss}
