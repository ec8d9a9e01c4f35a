v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=inn}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=bs}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=bsb}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {Clocked tail and input pair, kept small to limit kick-back into the summer} -160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 120 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
T {Cross-coupled latch, op falls when inp > inn} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -50 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l13 lab=op}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=on}
C {lab_pin.sym} -80 -20 0 1 {name=l15 lab=xp}
C {lab_pin.sym} -80 -50 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l17 lab=on}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=op}
C {lab_pin.sym} 120 -20 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 120 -50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 280 -50 0 0 {name=l22 lab=on}
C {lab_pin.sym} 320 -20 0 1 {name=l23 lab=op}
C {lab_pin.sym} 320 -50 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=l26 lab=op}
C {lab_pin.sym} 520 -20 0 1 {name=l27 lab=on}
C {lab_pin.sym} 520 -50 0 1 {name=l28 lab=vdd}
T {Reset to vdd while clk is low} -160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -80 230 0 1 {name=l31 lab=op}
C {lab_pin.sym} -80 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l35 lab=on}
C {lab_pin.sym} 120 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 320 230 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 320 200 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 520 230 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 520 200 0 1 {name=l44 lab=vdd}
T {Inverters give both latch outputs the same load whatever the SR state, so that the SR latch adds no hysteresis} -160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l45 lab=setp}
C {lab_pin.sym} -120 450 0 0 {name=l46 lab=op}
C {lab_pin.sym} -80 480 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -80 450 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 80 450 0 0 {name=l50 lab=op}
C {lab_pin.sym} 120 480 0 1 {name=l51 lab=setp}
C {lab_pin.sym} 120 450 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l53 lab=setn}
C {lab_pin.sym} 280 450 0 0 {name=l54 lab=on}
C {lab_pin.sym} 320 480 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 480 450 0 0 {name=l58 lab=on}
C {lab_pin.sym} 520 480 0 1 {name=l59 lab=setn}
C {lab_pin.sym} 520 450 0 1 {name=l60 lab=vdd}
T {NOR SR latch holds the decision through the reset phase} -160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l61 lab=bsb}
C {lab_pin.sym} -120 700 0 0 {name=l62 lab=setp}
C {lab_pin.sym} -80 730 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -80 700 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l65 lab=bsb}
C {lab_pin.sym} 80 700 0 0 {name=l66 lab=bs}
C {lab_pin.sym} 120 730 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 120 700 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l70 lab=setp}
C {lab_pin.sym} 320 730 0 1 {name=l71 lab=midp}
C {lab_pin.sym} 320 700 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l73 lab=midp}
C {lab_pin.sym} 480 700 0 0 {name=l74 lab=bs}
C {lab_pin.sym} 520 730 0 1 {name=l75 lab=bsb}
C {lab_pin.sym} 520 700 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l77 lab=bs}
C {lab_pin.sym} 680 700 0 0 {name=l78 lab=setn}
C {lab_pin.sym} 720 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l81 lab=bs}
C {lab_pin.sym} 880 700 0 0 {name=l82 lab=bsb}
C {lab_pin.sym} 920 730 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 920 700 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l86 lab=setn}
C {lab_pin.sym} 1120 730 0 1 {name=l87 lab=midn}
C {lab_pin.sym} 1120 700 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l89 lab=midn}
C {lab_pin.sym} 1280 700 0 0 {name=l90 lab=bsb}
C {lab_pin.sym} 1320 730 0 1 {name=l91 lab=bs}
C {lab_pin.sym} 1320 700 0 1 {name=l92 lab=vdd}
T {Estimated wire loads: clk 100 um from the clock spine, bs and bsb 50 um to the direct-path flip-flop, at 0.1 fF/um. The summer loads the inputs with its own wire} 1500 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 1 {name=l93 lab=clk}
C {lab_pin.sym} 1500 -270 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 -300 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l95 lab=bs}
C {lab_pin.sym} 1600 -270 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 -300 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l97 lab=bsb}
C {lab_pin.sym} 1700 -270 0 1 {name=l98 lab=vss}
