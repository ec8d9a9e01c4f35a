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
T {Bias diode and tails, 2.5 uA in, 15 uA main tail and 5 uA CMFB tail. Equal finger widths keep the ratios} -160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=M10 l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -300 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 120 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -300 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=M11 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l9 lab=tailc}
C {lab_pin.sym} 280 -300 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 320 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 -300 0 1 {name=l12 lab=vss}
T {Input pair at 7.5 uA a side, W/L = 1, tail near 0.18 V at tt} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -50 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -80 0 1 {name=l13 lab=dn}
C {lab_pin.sym} -120 -50 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -80 -20 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -80 -50 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -50 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l17 lab=dp}
C {lab_pin.sym} 80 -50 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 120 -20 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 120 -50 0 1 {name=l20 lab=vss}
T {Loads, three fingers of the CMFB diode each, so that the outputs sit at vcm when vsense = vcm} -160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=M3 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l22 lab=pcm}
C {lab_pin.sym} -80 230 0 1 {name=l23 lab=outn}
C {lab_pin.sym} -80 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M4 l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=pcm}
C {lab_pin.sym} 120 230 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 120 200 0 1 {name=l28 lab=vdd}
T {CMFB pair compares the sensed output common mode with vcm} -160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 450 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 420 0 1 {name=l29 lab=dump}
C {lab_pin.sym} -120 450 0 0 {name=l30 lab=vsense}
C {lab_pin.sym} -80 480 0 1 {name=l31 lab=tailc}
C {lab_pin.sym} -80 450 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l33 lab=pcm}
C {lab_pin.sym} 80 450 0 0 {name=l34 lab=vcm}
C {lab_pin.sym} 120 480 0 1 {name=l35 lab=tailc}
C {lab_pin.sym} 120 450 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 280 450 0 0 {name=l38 lab=dump}
C {lab_pin.sym} 320 480 0 1 {name=l39 lab=dump}
C {lab_pin.sym} 320 450 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 450 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 480 450 0 0 {name=l42 lab=pcm}
C {lab_pin.sym} 520 480 0 1 {name=l43 lab=pcm}
C {lab_pin.sym} 520 450 0 1 {name=l44 lab=vdd}
T {Cross-coupled pair cancels about 40% of the output conductance, in differential mode only. Its tail is mirrored from ibias so that the share holds over the corners} -160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=M12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l45 lab=outn}
C {lab_pin.sym} -120 700 0 0 {name=l46 lab=outp}
C {lab_pin.sym} -80 730 0 1 {name=l47 lab=tailx}
C {lab_pin.sym} -80 700 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M13 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 80 700 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 120 730 0 1 {name=l51 lab=tailx}
C {lab_pin.sym} 120 700 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=M14 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l53 lab=tailx}
C {lab_pin.sym} 280 700 0 0 {name=l54 lab=ibias}
C {lab_pin.sym} 320 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l56 lab=vss}
T {Output common-mode sense, 2 Mohm a side. 100 fF across each keeps the rppd pole out of the CMFB loop} -160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 950 0 0 {name=R1 w=0.5e-6 l=3900e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 920 0 1 {name=l57 lab=outp}
C {lab_pin.sym} -100 980 0 1 {name=l58 lab=vsense}
C {sg13g2_pr/rppd.sym} 100 950 0 0 {name=R2 w=0.5e-6 l=3900e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 920 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 100 980 0 1 {name=l60 lab=vsense}
C {sg13g2_pr/cap_cmim.sym} 300 950 0 0 {name=C1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 300 920 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 300 980 0 1 {name=l62 lab=vsense}
C {sg13g2_pr/cap_cmim.sym} 500 950 0 0 {name=C2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 500 920 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 500 980 0 1 {name=l64 lab=vsense}
T {NMOS cascodes on the input pair. Their gate sits one long diode above the tail, so the pair keeps 0.13 to 0.26 V across it over the corners} -160 1090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1200 0 0 {name=MC1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1170 0 1 {name=lx1103 lab=outn}
C {lab_pin.sym} -120 1200 0 0 {name=lx1104 lab=vcas}
C {lab_pin.sym} -80 1230 0 1 {name=lx1105 lab=dn}
C {lab_pin.sym} -80 1200 0 1 {name=lx1106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1200 0 0 {name=MC2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=lx1107 lab=outp}
C {lab_pin.sym} 80 1200 0 0 {name=lx1108 lab=vcas}
C {lab_pin.sym} 120 1230 0 1 {name=lx1109 lab=dp}
C {lab_pin.sym} 120 1200 0 1 {name=lx1110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MB l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=lx1111 lab=vcas}
C {lab_pin.sym} 280 1200 0 0 {name=lx1112 lab=vcas}
C {lab_pin.sym} 320 1230 0 1 {name=lx1113 lab=tail}
C {lab_pin.sym} 320 1200 0 1 {name=lx1114 lab=vss}
T {Cascode bias current, a quarter of ibias, mirrored up through a PMOS pair} -160 1340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1450 0 0 {name=M15 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1420 0 1 {name=lx1115 lab=pb}
C {lab_pin.sym} -120 1450 0 0 {name=lx1116 lab=ibias}
C {lab_pin.sym} -80 1480 0 1 {name=lx1117 lab=vss}
C {lab_pin.sym} -80 1450 0 1 {name=lx1118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1450 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1420 0 1 {name=lx1119 lab=vdd}
C {lab_pin.sym} 80 1450 0 0 {name=lx1120 lab=pb}
C {lab_pin.sym} 120 1480 0 1 {name=lx1121 lab=pb}
C {lab_pin.sym} 120 1450 0 1 {name=lx1122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1450 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1420 0 1 {name=lx1123 lab=vdd}
C {lab_pin.sym} 280 1450 0 0 {name=lx1124 lab=pb}
C {lab_pin.sym} 320 1480 0 1 {name=lx1125 lab=vcas}
C {lab_pin.sym} 320 1450 0 1 {name=lx1126 lab=vdd}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {150 um each, to C2 and the summer} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1135 lab=outp}
C {lab_pin.sym} -100 3030 0 1 {name=lx1136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1137 lab=outn}
C {lab_pin.sym} 100 3030 0 1 {name=lx1138 lab=vss}
T {100 um from the bias cell} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1139 lab=vcm}
C {lab_pin.sym} 300 3030 0 1 {name=lx1140 lab=vss}
