v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vinp}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vinn}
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
T {Input resistors, 18 kohm} -60 40 0 0 0.3 0.3 {}
T {One segment of the DAC unit's width, its length set so that R_in = R_u/16 at every corner} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RIN1 w=2.5e-6 l=173.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l1 lab=vinp}
C {lab_pin.sym} 0 180 0 1 {name=l2 lab=sump}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=RIN2 w=2.5e-6 l=173.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 1 {name=l3 lab=vinn}
C {lab_pin.sym} 200 180 0 1 {name=l4 lab=sumn}
T {Fixed part of C1, 13.05 pF a side} -60 300 0 0 0.3 0.3 {}
T {0.8163 of the 16 pF nominal, in two plates} -60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 410 0 0 {name=CF1 model=cap_cmim w=65.9u l=65.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 380 0 1 {name=l5 lab=sump}
C {lab_pin.sym} 0 440 0 1 {name=l6 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 410 0 0 {name=CF2 model=cap_cmim w=65.9u l=65.9u m=1 spiceprefix=X}
C {lab_pin.sym} 200 380 0 1 {name=l7 lab=sump}
C {lab_pin.sym} 200 440 0 1 {name=l8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 410 0 0 {name=CF3 model=cap_cmim w=65.9u l=65.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 380 0 1 {name=l9 lab=sumn}
C {lab_pin.sym} 400 440 0 1 {name=l10 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 410 0 0 {name=CF4 model=cap_cmim w=65.9u l=65.9u m=1 spiceprefix=X}
C {lab_pin.sym} 600 380 0 1 {name=l11 lab=sumn}
C {lab_pin.sym} 600 440 0 1 {name=l12 lab=outp}
T {Trim complements} -60 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 670 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 640 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 670 0 0 {name=l14 lab=trim[2]}
C {lab_pin.sym} 20 700 0 1 {name=l15 lab=trimb2}
C {lab_pin.sym} 20 670 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 670 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 640 0 1 {name=l17 lab=trimb2}
C {lab_pin.sym} 180 670 0 0 {name=l18 lab=trim[2]}
C {lab_pin.sym} 220 700 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 220 670 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 670 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 640 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 380 670 0 0 {name=l22 lab=trim[1]}
C {lab_pin.sym} 420 700 0 1 {name=l23 lab=trimb1}
C {lab_pin.sym} 420 670 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 670 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 640 0 1 {name=l25 lab=trimb1}
C {lab_pin.sym} 580 670 0 0 {name=l26 lab=trim[1]}
C {lab_pin.sym} 620 700 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 670 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 670 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 640 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 670 0 0 {name=l30 lab=trim[0]}
C {lab_pin.sym} 820 700 0 1 {name=l31 lab=trimb0}
C {lab_pin.sym} 820 670 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 670 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 640 0 1 {name=l33 lab=trimb0}
C {lab_pin.sym} 980 670 0 0 {name=l34 lab=trim[0]}
C {lab_pin.sym} 1020 700 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 670 0 1 {name=l36 lab=vss}
T {Trim bit 2, 4 x 0.98 pF, sump side} -60 820 0 0 0.3 0.3 {}
T {Switches at the virtual ground. The PMOS carries them at 1.08 V, where the NMOS gets 0.48 V of drive. R C is about 1.5 ns at slow} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 930 0 0 {name=CT1 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 900 0 1 {name=l37 lab=tp2}
C {lab_pin.sym} 0 960 0 1 {name=l38 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 930 0 0 {name=CT2 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 200 900 0 1 {name=l39 lab=tp2}
C {lab_pin.sym} 200 960 0 1 {name=l40 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 400 930 0 0 {name=CT3 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 400 900 0 1 {name=l41 lab=tp2}
C {lab_pin.sym} 400 960 0 1 {name=l42 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 600 930 0 0 {name=CT4 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 600 900 0 1 {name=l43 lab=tp2}
C {lab_pin.sym} 600 960 0 1 {name=l44 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 930 0 0 {name=MSP2N l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 900 0 1 {name=l45 lab=tp2}
C {lab_pin.sym} 780 930 0 0 {name=l46 lab=trim[2]}
C {lab_pin.sym} 820 960 0 1 {name=l47 lab=sump}
C {lab_pin.sym} 820 930 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 930 0 0 {name=MSP2P l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 900 0 1 {name=l49 lab=sump}
C {lab_pin.sym} 980 930 0 0 {name=l50 lab=trimb2}
C {lab_pin.sym} 1020 960 0 1 {name=l51 lab=tp2}
C {lab_pin.sym} 1020 930 0 1 {name=l52 lab=vdd}
T {Trim bit 1, 2 x 0.98 pF, sump side} -60 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1190 0 0 {name=CT5 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1160 0 1 {name=l53 lab=tp1}
C {lab_pin.sym} 0 1220 0 1 {name=l54 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 200 1190 0 0 {name=CT6 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1160 0 1 {name=l55 lab=tp1}
C {lab_pin.sym} 200 1220 0 1 {name=l56 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1190 0 0 {name=MSP1N l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1160 0 1 {name=l57 lab=tp1}
C {lab_pin.sym} 380 1190 0 0 {name=l58 lab=trim[1]}
C {lab_pin.sym} 420 1220 0 1 {name=l59 lab=sump}
C {lab_pin.sym} 420 1190 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1190 0 0 {name=MSP1P l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1160 0 1 {name=l61 lab=sump}
C {lab_pin.sym} 580 1190 0 0 {name=l62 lab=trimb1}
C {lab_pin.sym} 620 1220 0 1 {name=l63 lab=tp1}
C {lab_pin.sym} 620 1190 0 1 {name=l64 lab=vdd}
T {Trim bit 0, 1 x 0.98 pF, sump side} -60 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1450 0 0 {name=CT7 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 1 {name=l65 lab=tp0}
C {lab_pin.sym} 0 1480 0 1 {name=l66 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1450 0 0 {name=MSP0N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l67 lab=tp0}
C {lab_pin.sym} 180 1450 0 0 {name=l68 lab=trim[0]}
C {lab_pin.sym} 220 1480 0 1 {name=l69 lab=sump}
C {lab_pin.sym} 220 1450 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1450 0 0 {name=MSP0P l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l71 lab=sump}
C {lab_pin.sym} 380 1450 0 0 {name=l72 lab=trimb0}
C {lab_pin.sym} 420 1480 0 1 {name=l73 lab=tp0}
C {lab_pin.sym} 420 1450 0 1 {name=l74 lab=vdd}
T {Trim bit 2, 4 x 0.98 pF, sumn side} -60 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1710 0 0 {name=CT8 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1680 0 1 {name=l75 lab=tn2}
C {lab_pin.sym} 0 1740 0 1 {name=l76 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 1710 0 0 {name=CT9 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1680 0 1 {name=l77 lab=tn2}
C {lab_pin.sym} 200 1740 0 1 {name=l78 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 400 1710 0 0 {name=CT10 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1680 0 1 {name=l79 lab=tn2}
C {lab_pin.sym} 400 1740 0 1 {name=l80 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 600 1710 0 0 {name=CT11 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1680 0 1 {name=l81 lab=tn2}
C {lab_pin.sym} 600 1740 0 1 {name=l82 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1710 0 0 {name=MSN2N l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1680 0 1 {name=l83 lab=tn2}
C {lab_pin.sym} 780 1710 0 0 {name=l84 lab=trim[2]}
C {lab_pin.sym} 820 1740 0 1 {name=l85 lab=sumn}
C {lab_pin.sym} 820 1710 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1710 0 0 {name=MSN2P l=0.13u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1680 0 1 {name=l87 lab=sumn}
C {lab_pin.sym} 980 1710 0 0 {name=l88 lab=trimb2}
C {lab_pin.sym} 1020 1740 0 1 {name=l89 lab=tn2}
C {lab_pin.sym} 1020 1710 0 1 {name=l90 lab=vdd}
T {Trim bit 1, 2 x 0.98 pF, sumn side} -60 1860 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1970 0 0 {name=CT12 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1940 0 1 {name=l91 lab=tn1}
C {lab_pin.sym} 0 2000 0 1 {name=l92 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 1970 0 0 {name=CT13 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1940 0 1 {name=l93 lab=tn1}
C {lab_pin.sym} 200 2000 0 1 {name=l94 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1970 0 0 {name=MSN1N l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1940 0 1 {name=l95 lab=tn1}
C {lab_pin.sym} 380 1970 0 0 {name=l96 lab=trim[1]}
C {lab_pin.sym} 420 2000 0 1 {name=l97 lab=sumn}
C {lab_pin.sym} 420 1970 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1970 0 0 {name=MSN1P l=0.13u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1940 0 1 {name=l99 lab=sumn}
C {lab_pin.sym} 580 1970 0 0 {name=l100 lab=trimb1}
C {lab_pin.sym} 620 2000 0 1 {name=l101 lab=tn1}
C {lab_pin.sym} 620 1970 0 1 {name=l102 lab=vdd}
T {Trim bit 0, 1 x 0.98 pF, sumn side} -60 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2230 0 0 {name=CT14 model=cap_cmim w=25.53u l=25.53u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2200 0 1 {name=l103 lab=tn0}
C {lab_pin.sym} 0 2260 0 1 {name=l104 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2230 0 0 {name=MSN0N l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2200 0 1 {name=l105 lab=tn0}
C {lab_pin.sym} 180 2230 0 0 {name=l106 lab=trim[0]}
C {lab_pin.sym} 220 2260 0 1 {name=l107 lab=sumn}
C {lab_pin.sym} 220 2230 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2230 0 0 {name=MSN0P l=0.13u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2200 0 1 {name=l109 lab=sumn}
C {lab_pin.sym} 380 2230 0 0 {name=l110 lab=trimb0}
C {lab_pin.sym} 420 2260 0 1 {name=l111 lab=tn0}
C {lab_pin.sym} 420 2230 0 1 {name=l112 lab=vdd}
T {Hold: shorts each integrating capacitor while hold is high} -60 2660 0 0 0.3 0.3 {}
T {Held from reset to one period after the first DAC load, and for one or two periods to restart the loop after an overload} -60 2690 0 0 0.2 0.2 {}
T {Sized at slow, where only the PMOS conducts at 0.6 V: 0.8 kohm, so the 18.75 uA of a full-scale input against reset level 8 leaves 14 mV a side (4/8 um: 6.1 kohm, 98 mV).
Wider restarts no faster: 99 ns from 150 mV a side to 5 mV at slow is set by OTA1's slew. Off at fast, 0.45 nA at 150 mV and 40 fF a terminal} -60 2720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MH1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=lMH1d lab=outn}
C {lab_pin.sym} -20 2860 0 0 {name=lMH1g lab=hold}
C {lab_pin.sym} 20 2890 0 1 {name=lMH1s lab=sump}
C {lab_pin.sym} 20 2860 0 1 {name=lMH1b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2860 0 0 {name=MH2 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 1 {name=lMH2d lab=outn}
C {lab_pin.sym} 180 2860 0 0 {name=lMH2g lab=holdb}
C {lab_pin.sym} 220 2890 0 1 {name=lMH2s lab=sump}
C {lab_pin.sym} 220 2860 0 1 {name=lMH2b lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MH3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=lMH3d lab=outp}
C {lab_pin.sym} 380 2860 0 0 {name=lMH3g lab=hold}
C {lab_pin.sym} 420 2890 0 1 {name=lMH3s lab=sumn}
C {lab_pin.sym} 420 2860 0 1 {name=lMH3b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MH4 l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=lMH4d lab=outp}
C {lab_pin.sym} 580 2860 0 0 {name=lMH4g lab=holdb}
C {lab_pin.sym} 620 2890 0 1 {name=lMH4s lab=sumn}
C {lab_pin.sym} 620 2860 0 1 {name=lMH4b lab=vdd}
T {hold complement, 0.5 ns edge at slow into 0.3 pF of PMOS gates} 760 2760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3010 0 0 {name=MH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2980 0 1 {name=lMH5d lab=holdb}
C {lab_pin.sym} 780 3010 0 0 {name=lMH5g lab=hold}
C {lab_pin.sym} 820 3040 0 1 {name=lMH5s lab=vss}
C {lab_pin.sym} 820 3010 0 1 {name=lMH5b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2860 0 0 {name=MH6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2830 0 1 {name=lMH6d lab=holdb}
C {lab_pin.sym} 780 2860 0 0 {name=lMH6g lab=hold}
C {lab_pin.sym} 820 2890 0 1 {name=lMH6s lab=vdd}
C {lab_pin.sym} 820 2860 0 1 {name=lMH6b lab=vdd}
T {Deselected trim plates: a minimum NMOS ties each free plate to its own output, so the cap is shorted, carries no charge and no plate is left floating at DC} -60 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3260 0 0 {name=MTP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=lMTP2d lab=tp2}
C {lab_pin.sym} -20 3260 0 0 {name=lMTP2g lab=trimb2}
C {lab_pin.sym} 20 3290 0 1 {name=lMTP2s lab=outn}
C {lab_pin.sym} 20 3260 0 1 {name=lMTP2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3260 0 0 {name=MTP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 1 {name=lMTP1d lab=tp1}
C {lab_pin.sym} 180 3260 0 0 {name=lMTP1g lab=trimb1}
C {lab_pin.sym} 220 3290 0 1 {name=lMTP1s lab=outn}
C {lab_pin.sym} 220 3260 0 1 {name=lMTP1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3260 0 0 {name=MTP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3230 0 1 {name=lMTP0d lab=tp0}
C {lab_pin.sym} 380 3260 0 0 {name=lMTP0g lab=trimb0}
C {lab_pin.sym} 420 3290 0 1 {name=lMTP0s lab=outn}
C {lab_pin.sym} 420 3260 0 1 {name=lMTP0b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3260 0 0 {name=MTN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3230 0 1 {name=lMTN2d lab=tn2}
C {lab_pin.sym} 580 3260 0 0 {name=lMTN2g lab=trimb2}
C {lab_pin.sym} 620 3290 0 1 {name=lMTN2s lab=outp}
C {lab_pin.sym} 620 3260 0 1 {name=lMTN2b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3260 0 0 {name=MTN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3230 0 1 {name=lMTN1d lab=tn1}
C {lab_pin.sym} 780 3260 0 0 {name=lMTN1g lab=trimb1}
C {lab_pin.sym} 820 3290 0 1 {name=lMTN1s lab=outp}
C {lab_pin.sym} 820 3260 0 1 {name=lMTN1b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3260 0 0 {name=MTN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3230 0 1 {name=lMTN0d lab=tn0}
C {lab_pin.sym} 980 3260 0 0 {name=lMTN0g lab=trimb0}
C {lab_pin.sym} 1020 3290 0 1 {name=lMTN0s lab=outp}
C {lab_pin.sym} 1020 3260 0 1 {name=lMTN0b lab=vss}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {1 mm along the 18 DAC unit ends} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1246 lab=sump}
C {lab_pin.sym} -100 3030 0 1 {name=lx1247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1248 lab=sumn}
C {lab_pin.sym} 100 3030 0 1 {name=lx1249 lab=vss}
T {100 um around C1} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1250 lab=outp}
C {lab_pin.sym} 300 3030 0 1 {name=lx1251 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=lx1252 lab=outn}
C {lab_pin.sym} 500 3030 0 1 {name=lx1253 lab=vss}
