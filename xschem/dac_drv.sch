v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=d}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=init}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {Clock and reset complements} -160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 120 -270 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=rst}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l14 lab=rst_n}
C {lab_pin.sym} 520 -270 0 1 {name=l15 lab=rst}
C {lab_pin.sym} 520 -300 0 1 {name=l16 lab=vdd}
T {Master, transparent while clk is high} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -50 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l17 lab=m}
C {lab_pin.sym} -120 -50 0 0 {name=l18 lab=clk}
C {lab_pin.sym} -80 -20 0 1 {name=l19 lab=d}
C {lab_pin.sym} -80 -50 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l21 lab=d}
C {lab_pin.sym} 80 -50 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 120 -20 0 1 {name=l23 lab=m}
C {lab_pin.sym} 120 -50 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l25 lab=mb}
C {lab_pin.sym} 280 -50 0 0 {name=l26 lab=m}
C {lab_pin.sym} 320 -20 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -50 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=l30 lab=m}
C {lab_pin.sym} 520 -20 0 1 {name=l31 lab=mb}
C {lab_pin.sym} 520 -50 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l33 lab=mf}
C {lab_pin.sym} 680 -50 0 0 {name=l34 lab=mb}
C {lab_pin.sym} 720 -20 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -50 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 880 -50 0 0 {name=l38 lab=mb}
C {lab_pin.sym} 920 -20 0 1 {name=l39 lab=mf}
C {lab_pin.sym} 920 -50 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 1 {name=l41 lab=m}
C {lab_pin.sym} 1080 -50 0 0 {name=l42 lab=clkb}
C {lab_pin.sym} 1120 -20 0 1 {name=l43 lab=mf}
C {lab_pin.sym} 1120 -50 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -50 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l45 lab=mf}
C {lab_pin.sym} 1280 -50 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1320 -20 0 1 {name=l47 lab=m}
C {lab_pin.sym} 1320 -50 0 1 {name=l48 lab=vdd}
T {Slave, loads on the falling edge} -160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l49 lab=s}
C {lab_pin.sym} -120 200 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} -80 230 0 1 {name=l51 lab=mf}
C {lab_pin.sym} -80 200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l53 lab=mf}
C {lab_pin.sym} 80 200 0 0 {name=l54 lab=clk}
C {lab_pin.sym} 120 230 0 1 {name=l55 lab=s}
C {lab_pin.sym} 120 200 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l57 lab=sb}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=s}
C {lab_pin.sym} 320 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l62 lab=s}
C {lab_pin.sym} 520 230 0 1 {name=l63 lab=sb}
C {lab_pin.sym} 520 200 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l65 lab=sf}
C {lab_pin.sym} 680 200 0 0 {name=l66 lab=sb}
C {lab_pin.sym} 720 230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 920 230 0 1 {name=l71 lab=sf}
C {lab_pin.sym} 920 200 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l73 lab=s}
C {lab_pin.sym} 1080 200 0 0 {name=l74 lab=clk}
C {lab_pin.sym} 1120 230 0 1 {name=l75 lab=sf}
C {lab_pin.sym} 1120 200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l77 lab=sf}
C {lab_pin.sym} 1280 200 0 0 {name=l78 lab=clkb}
C {lab_pin.sym} 1320 230 0 1 {name=l79 lab=s}
C {lab_pin.sym} 1320 200 0 1 {name=l80 lab=vdd}
T {Asynchronous reset to init, on both latches so that neither fights the other} -160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l81 lab=s}
C {lab_pin.sym} -120 450 0 0 {name=l82 lab=rst}
C {lab_pin.sym} -80 480 0 1 {name=l83 lab=init}
C {lab_pin.sym} -80 450 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 450 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l85 lab=init}
C {lab_pin.sym} 80 450 0 0 {name=l86 lab=rst_n}
C {lab_pin.sym} 120 480 0 1 {name=l87 lab=s}
C {lab_pin.sym} 120 450 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l89 lab=m}
C {lab_pin.sym} 280 450 0 0 {name=l90 lab=rst}
C {lab_pin.sym} 320 480 0 1 {name=l91 lab=init}
C {lab_pin.sym} 320 450 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l93 lab=init}
C {lab_pin.sym} 480 450 0 0 {name=l94 lab=rst_n}
C {lab_pin.sym} 520 480 0 1 {name=l95 lab=m}
C {lab_pin.sym} 520 450 0 1 {name=l96 lab=vdd}
T {Output drivers. The qb driver is the smaller one so that its edge lines up with q, which comes one small inverter later} -160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l97 lab=q}
C {lab_pin.sym} -120 700 0 0 {name=l98 lab=sb}
C {lab_pin.sym} -80 730 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -80 700 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 700 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l102 lab=sb}
C {lab_pin.sym} 120 730 0 1 {name=l103 lab=q}
C {lab_pin.sym} 120 700 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l105 lab=qb}
C {lab_pin.sym} 280 700 0 0 {name=l106 lab=s}
C {lab_pin.sym} 320 730 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 700 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 480 700 0 0 {name=l110 lab=s}
C {lab_pin.sym} 520 730 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 520 700 0 1 {name=l112 lab=vdd}
