v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=ibias1}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=ibias2}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {Constant-gm core, 2.5 uA} -60 -80 0 0 0.3 0.3 {}
T {Weak-inversion pair of ratio 8, so I = n Vt ln(8) / R and the OTA's gm tracks 1/R} -60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -20 30 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 30 0 0 {name=MN2a l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 0 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 180 30 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=rs}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 30 0 0 {name=MN2b l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 380 30 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 420 60 0 1 {name=l11 lab=rs}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 30 0 0 {name=MN2c l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 580 30 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 620 60 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 30 0 0 {name=MN2d l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 780 30 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 820 60 0 1 {name=l19 lab=rs}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 30 0 0 {name=MN2e l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 980 30 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 1020 60 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 1020 30 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 30 0 0 {name=MN2f l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 0 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 1180 30 0 0 {name=l26 lab=ng}
C {lab_pin.sym} 1220 60 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 1220 30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 30 0 0 {name=MN2g l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=pg}
C {lab_pin.sym} 1380 30 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 1420 60 0 1 {name=l31 lab=rs}
C {lab_pin.sym} 1420 30 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 30 0 0 {name=MN2h l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 0 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 1580 30 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 1620 60 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 1620 30 0 1 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 30 0 0 {name=RB w=1e-6 l=118u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 0 0 1 {name=l37 lab=rs}
C {lab_pin.sym} 1800 60 0 1 {name=l38 lab=vss}
T {PMOS mirror and outputs} -60 180 0 0 0.3 0.3 {}
T {ibias1 is 5 uA for OTA1, ibias2 is 2.5 uA for OTA2, both sourced into the OTAs' NMOS diodes} -60 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 290 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 260 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} -20 290 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 20 320 0 1 {name=l41 lab=ng}
C {lab_pin.sym} 20 290 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 290 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 180 290 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 220 320 0 1 {name=l45 lab=pg}
C {lab_pin.sym} 220 290 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 290 0 0 {name=MP3a l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 260 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 290 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 420 320 0 1 {name=l49 lab=ibias1}
C {lab_pin.sym} 420 290 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 290 0 0 {name=MP3b l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 260 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 580 290 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 620 320 0 1 {name=l53 lab=ibias1}
C {lab_pin.sym} 620 290 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 290 0 0 {name=MP4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 260 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 780 290 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 820 320 0 1 {name=l57 lab=ibias2}
C {lab_pin.sym} 820 290 0 1 {name=l58 lab=vdd}
T {Start-up} -60 440 0 0 0.3 0.3 {}
T {A weak pull-up holds st high while the core is off, so MS3 pulls pg down into ng. The running core pulls st low} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MS1 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l61 lab=st}
C {lab_pin.sym} 20 550 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l63 lab=st}
C {lab_pin.sym} 180 550 0 0 {name=l64 lab=ng}
C {lab_pin.sym} 220 580 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 220 550 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l67 lab=pg}
C {lab_pin.sym} 380 550 0 0 {name=l68 lab=st}
C {lab_pin.sym} 420 580 0 1 {name=l69 lab=ng}
C {lab_pin.sym} 420 550 0 1 {name=l70 lab=vss}
T {Common-mode reference, 0.6 V} -60 700 0 0 0.3 0.3 {}
T {rppd divider of the references with a 100 kohm source, decoupled so that loads see a stiff node} -60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 810 0 0 {name=RV1 w=1e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 780 0 1 {name=l71 lab=vrefp}
C {lab_pin.sym} 0 840 0 1 {name=l72 lab=vcm}
C {sg13g2_pr/rppd.sym} 200 810 0 0 {name=RV2 w=1e-6 l=769u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 780 0 1 {name=l73 lab=vcm}
C {lab_pin.sym} 200 840 0 1 {name=l74 lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 400 810 0 0 {name=CV model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 780 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 400 840 0 1 {name=l76 lab=vss}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {1 mm to both OTAs and the SAR} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1119 lab=vcm}
C {lab_pin.sym} -100 3030 0 1 {name=lx1120 lab=vss}
T {500 um to OTA1} 60 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1121 lab=ibias1}
C {lab_pin.sym} 100 3030 0 1 {name=lx1122 lab=vss}
T {500 um to OTA2} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1123 lab=ibias2}
C {lab_pin.sym} 300 3030 0 1 {name=lx1124 lab=vss}
