v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=trim[2]}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=trim[1]}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=trim[0]}
C {iopin.sym} -400 -45 0 0 {name=p12 lab=hold}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {R2 of 1.2 Mohm per side in two segments, tau2 = 2.16 us with C2 at code 3} -160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=0.5e-6 l=1178e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -100 -270 0 1 {name=l2 lab=midp}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R2 w=0.5e-6 l=1178e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l3 lab=midp}
C {lab_pin.sym} 100 -270 0 1 {name=l4 lab=sump}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R3 w=0.5e-6 l=1178e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 300 -270 0 1 {name=l6 lab=midn}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R4 w=0.5e-6 l=1178e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 1 {name=l7 lab=midn}
C {lab_pin.sym} 500 -270 0 1 {name=l8 lab=sumn}
T {C2 fixed part, 0.816 of nominal (1.47 pF)} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -100 -50 0 0 {name=C1 model=cap_cmim w=31.3u l=31.3u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -80 0 1 {name=l9 lab=sump}
C {lab_pin.sym} -100 -20 0 1 {name=l10 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 100 -50 0 0 {name=C2 model=cap_cmim w=31.3u l=31.3u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -80 0 1 {name=l11 lab=sumn}
C {lab_pin.sym} 100 -20 0 1 {name=l12 lab=outp}
T {Trim bit 2: 441 fF step. At slow the switch gates get only 0.48 V (NMOS) and 0.6 V (PMOS) of drive at the virtual ground, so both are kept. An unused step is tied to vss, since a floating plate stops the operating point} -160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -100 200 0 0 {name=C3 model=cap_cmim w=17.04u l=17.04u m=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=l13 lab=t2p}
C {lab_pin.sym} -100 230 0 1 {name=l14 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l15 lab=t2p}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=trim[2]}
C {lab_pin.sym} 120 230 0 1 {name=l17 lab=sump}
C {lab_pin.sym} 120 200 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l19 lab=sump}
C {lab_pin.sym} 280 200 0 0 {name=l20 lab=trimb2}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=t2p}
C {lab_pin.sym} 320 200 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l23 lab=t2p}
C {lab_pin.sym} 480 200 0 0 {name=l24 lab=trimb2}
C {lab_pin.sym} 520 230 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=C4 model=cap_cmim w=17.04u l=17.04u m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l27 lab=t2n}
C {lab_pin.sym} 700 230 0 1 {name=l28 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=t2n}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=trim[2]}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=sumn}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l33 lab=sumn}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=trimb2}
C {lab_pin.sym} 1120 230 0 1 {name=l35 lab=t2n}
C {lab_pin.sym} 1120 200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l37 lab=t2n}
C {lab_pin.sym} 1280 200 0 0 {name=l38 lab=trimb2}
C {lab_pin.sym} 1320 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1320 200 0 1 {name=l40 lab=vss}
T {Trim bit 1: 221 fF step} -160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -100 450 0 0 {name=C5 model=cap_cmim w=12.04u l=12.04u m=1 spiceprefix=X}
C {lab_pin.sym} -100 420 0 1 {name=l41 lab=t1p}
C {lab_pin.sym} -100 480 0 1 {name=l42 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l43 lab=t1p}
C {lab_pin.sym} 80 450 0 0 {name=l44 lab=trim[1]}
C {lab_pin.sym} 120 480 0 1 {name=l45 lab=sump}
C {lab_pin.sym} 120 450 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l47 lab=sump}
C {lab_pin.sym} 280 450 0 0 {name=l48 lab=trimb1}
C {lab_pin.sym} 320 480 0 1 {name=l49 lab=t1p}
C {lab_pin.sym} 320 450 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l51 lab=t1p}
C {lab_pin.sym} 480 450 0 0 {name=l52 lab=trimb1}
C {lab_pin.sym} 520 480 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 450 0 0 {name=C6 model=cap_cmim w=12.04u l=12.04u m=1 spiceprefix=X}
C {lab_pin.sym} 700 420 0 1 {name=l55 lab=t1n}
C {lab_pin.sym} 700 480 0 1 {name=l56 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 450 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l57 lab=t1n}
C {lab_pin.sym} 880 450 0 0 {name=l58 lab=trim[1]}
C {lab_pin.sym} 920 480 0 1 {name=l59 lab=sumn}
C {lab_pin.sym} 920 450 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l61 lab=sumn}
C {lab_pin.sym} 1080 450 0 0 {name=l62 lab=trimb1}
C {lab_pin.sym} 1120 480 0 1 {name=l63 lab=t1n}
C {lab_pin.sym} 1120 450 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l65 lab=t1n}
C {lab_pin.sym} 1280 450 0 0 {name=l66 lab=trimb1}
C {lab_pin.sym} 1320 480 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l68 lab=vss}
T {Trim bit 0: 110 fF step} -160 590 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -100 700 0 0 {name=C7 model=cap_cmim w=8.49u l=8.49u m=1 spiceprefix=X}
C {lab_pin.sym} -100 670 0 1 {name=l69 lab=t0p}
C {lab_pin.sym} -100 730 0 1 {name=l70 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 670 0 1 {name=l71 lab=t0p}
C {lab_pin.sym} 80 700 0 0 {name=l72 lab=trim[0]}
C {lab_pin.sym} 120 730 0 1 {name=l73 lab=sump}
C {lab_pin.sym} 120 700 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l75 lab=sump}
C {lab_pin.sym} 280 700 0 0 {name=l76 lab=trimb0}
C {lab_pin.sym} 320 730 0 1 {name=l77 lab=t0p}
C {lab_pin.sym} 320 700 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 700 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l79 lab=t0p}
C {lab_pin.sym} 480 700 0 0 {name=l80 lab=trimb0}
C {lab_pin.sym} 520 730 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 520 700 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=C8 model=cap_cmim w=8.49u l=8.49u m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l83 lab=t0n}
C {lab_pin.sym} 700 730 0 1 {name=l84 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l85 lab=t0n}
C {lab_pin.sym} 880 700 0 0 {name=l86 lab=trim[0]}
C {lab_pin.sym} 920 730 0 1 {name=l87 lab=sumn}
C {lab_pin.sym} 920 700 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l89 lab=sumn}
C {lab_pin.sym} 1080 700 0 0 {name=l90 lab=trimb0}
C {lab_pin.sym} 1120 730 0 1 {name=l91 lab=t0n}
C {lab_pin.sym} 1120 700 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l93 lab=t0n}
C {lab_pin.sym} 1280 700 0 0 {name=l94 lab=trimb0}
C {lab_pin.sym} 1320 730 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l96 lab=vss}
T {Trim complements} -160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 950 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 920 0 1 {name=l97 lab=trimb2}
C {lab_pin.sym} -120 950 0 0 {name=l98 lab=trim[2]}
C {lab_pin.sym} -80 980 0 1 {name=l99 lab=vss}
C {lab_pin.sym} -80 950 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 950 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 920 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 80 950 0 0 {name=l102 lab=trim[2]}
C {lab_pin.sym} 120 980 0 1 {name=l103 lab=trimb2}
C {lab_pin.sym} 120 950 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 920 0 1 {name=l105 lab=trimb1}
C {lab_pin.sym} 280 950 0 0 {name=l106 lab=trim[1]}
C {lab_pin.sym} 320 980 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 950 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 950 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 920 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 480 950 0 0 {name=l110 lab=trim[1]}
C {lab_pin.sym} 520 980 0 1 {name=l111 lab=trimb1}
C {lab_pin.sym} 520 950 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 1 {name=l113 lab=trimb0}
C {lab_pin.sym} 680 950 0 0 {name=l114 lab=trim[0]}
C {lab_pin.sym} 720 980 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 720 950 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 950 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 920 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 880 950 0 0 {name=l118 lab=trim[0]}
C {lab_pin.sym} 920 980 0 1 {name=l119 lab=trimb0}
C {lab_pin.sym} 920 950 0 1 {name=l120 lab=vdd}
T {Hold: shorts each integrating capacitor while hold is high} -60 1380 0 0 0.3 0.3 {}
T {Held with the first integrator, from reset and to restart the loop after an overload} -60 1410 0 0 0.2 0.2 {}
T {Only R2 feeds it: 0.42 uA even with y1 at 0.5 V a side, 16 mV differential across 6 kohm at slow.
OTA2 sets the restart (122 ns from 170 mV a side to 5 mV at slow), and a 12/60 um switch took as long} -60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1580 0 0 {name=MH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1550 0 1 {name=lMH1d lab=outn}
C {lab_pin.sym} -20 1580 0 0 {name=lMH1g lab=hold}
C {lab_pin.sym} 20 1610 0 1 {name=lMH1s lab=sump}
C {lab_pin.sym} 20 1580 0 1 {name=lMH1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1580 0 0 {name=MH2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1550 0 1 {name=lMH2d lab=outn}
C {lab_pin.sym} 180 1580 0 0 {name=lMH2g lab=holdb}
C {lab_pin.sym} 220 1610 0 1 {name=lMH2s lab=sump}
C {lab_pin.sym} 220 1580 0 1 {name=lMH2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1580 0 0 {name=MH3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1550 0 1 {name=lMH3d lab=outp}
C {lab_pin.sym} 380 1580 0 0 {name=lMH3g lab=hold}
C {lab_pin.sym} 420 1610 0 1 {name=lMH3s lab=sumn}
C {lab_pin.sym} 420 1580 0 1 {name=lMH3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1580 0 0 {name=MH4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1550 0 1 {name=lMH4d lab=outp}
C {lab_pin.sym} 580 1580 0 0 {name=lMH4g lab=holdb}
C {lab_pin.sym} 620 1610 0 1 {name=lMH4s lab=sumn}
C {lab_pin.sym} 620 1580 0 1 {name=lMH4b lab=vdd}
T {hold complement} 760 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1730 0 0 {name=MH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1700 0 1 {name=lMH5d lab=holdb}
C {lab_pin.sym} 780 1730 0 0 {name=lMH5g lab=hold}
C {lab_pin.sym} 820 1760 0 1 {name=lMH5s lab=vss}
C {lab_pin.sym} 820 1730 0 1 {name=lMH5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1580 0 0 {name=MH6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1550 0 1 {name=lMH6d lab=holdb}
C {lab_pin.sym} 780 1580 0 0 {name=lMH6g lab=hold}
C {lab_pin.sym} 820 1610 0 1 {name=lMH6s lab=vdd}
C {lab_pin.sym} 820 1580 0 1 {name=lMH6b lab=vdd}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {300 um from the first integrator} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1215 lab=inp}
C {lab_pin.sym} -100 3030 0 1 {name=lx1216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1217 lab=inn}
C {lab_pin.sym} 100 3030 0 1 {name=lx1218 lab=vss}
T {100 um around R2 and C2} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1219 lab=sump}
C {lab_pin.sym} 300 3030 0 1 {name=lx1220 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=lx1221 lab=sumn}
C {lab_pin.sym} 500 3030 0 1 {name=lx1222 lab=vss}
