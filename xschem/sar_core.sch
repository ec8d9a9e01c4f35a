v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -870 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -840 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -810 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -900 -780 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -900 -750 0 0 {name=p5 lab=vcm}
C {iopin.sym} -900 -720 0 0 {name=p6 lab=clk}
C {iopin.sym} -900 -690 0 0 {name=p7 lab=cclk}
C {iopin.sym} -900 -660 0 0 {name=p8 lab=b[3]}
C {iopin.sym} -900 -630 0 0 {name=p9 lab=b[2]}
C {iopin.sym} -900 -600 0 0 {name=p10 lab=b[1]}
C {iopin.sym} -900 -570 0 0 {name=p11 lab=b[0]}
C {iopin.sym} -900 -540 0 0 {name=p12 lab=outp}
C {iopin.sym} -900 -510 0 0 {name=p13 lab=outn}
C {iopin.sym} -900 -480 0 0 {name=p14 lab=rdy}
C {iopin.sym} -900 -450 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 -420 0 0 {name=p16 lab=vss}
T {Sampler clock} -640 -720 0 0 0.3 0.3 {}
T {clkb drives the NMOS, clkd the PMOS, both switches open on the rising clk} -640 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -600 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -580 -570 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} -620 -600 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -580 -600 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -500 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -530 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} -580 -470 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -620 -500 0 0 {name=l7 lab=clk}
C {lab_pin.sym} -580 -500 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -600 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 -570 0 1 {name=l10 lab=clkd}
C {lab_pin.sym} -460 -600 0 0 {name=l11 lab=clkb}
C {lab_pin.sym} -420 -600 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -500 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -530 0 1 {name=l13 lab=clkd}
C {lab_pin.sym} -420 -470 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -460 -500 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} -420 -500 0 1 {name=l16 lab=vss}
T {Top-plate sampler, tracks while clk is low} -140 -720 0 0 0.3 0.3 {}
T {At slow each switch has under 0.5 V of drive at 0.6 V, so 14 kohm there (2.5 kohm at tt), in series with the 4 kohm of sar_rc} -140 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -600 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -630 0 1 {name=l17 lab=inp}
C {lab_pin.sym} -80 -570 0 1 {name=l18 lab=topp}
C {lab_pin.sym} -120 -600 0 0 {name=l19 lab=clkb}
C {lab_pin.sym} -80 -600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -500 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l21 lab=inp}
C {lab_pin.sym} -80 -470 0 1 {name=l22 lab=topp}
C {lab_pin.sym} -120 -500 0 0 {name=l23 lab=clkd}
C {lab_pin.sym} -80 -500 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -600 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -630 0 1 {name=l25 lab=inn}
C {lab_pin.sym} 80 -570 0 1 {name=l26 lab=topn}
C {lab_pin.sym} 40 -600 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 80 -600 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -500 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -530 0 1 {name=l29 lab=inn}
C {lab_pin.sym} 80 -470 0 1 {name=l30 lab=topn}
C {lab_pin.sym} 40 -500 0 0 {name=l31 lab=clkd}
C {lab_pin.sym} 80 -500 0 1 {name=l32 lab=vdd}
T {Binary DAC, 8 4 2 1 1 units per side, top plate to the comparator} -640 -340 0 0 0.3 0.3 {}
T {Unit of 6 um square (55 fF) keeps the comparator and switch load under 3% of the 0.88 pF array} -640 -310 0 0 0.2 0.2 {}
T {b set moves the p plate down and the n plate up by the bit weight of 75 mV; the last unit stays on its reference} -640 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 -250 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -280 0 1 {name=l33 lab=topp}
C {lab_pin.sym} -600 -220 0 1 {name=l34 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -530 -250 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -530 -280 0 1 {name=l35 lab=topp}
C {lab_pin.sym} -530 -220 0 1 {name=l36 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -460 -250 0 0 {name=C3 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -280 0 1 {name=l37 lab=topp}
C {lab_pin.sym} -460 -220 0 1 {name=l38 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -390 -250 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -390 -280 0 1 {name=l39 lab=topp}
C {lab_pin.sym} -390 -220 0 1 {name=l40 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -320 -250 0 0 {name=C5 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -280 0 1 {name=l41 lab=topp}
C {lab_pin.sym} -320 -220 0 1 {name=l42 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -250 -250 0 0 {name=C6 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 -280 0 1 {name=l43 lab=topp}
C {lab_pin.sym} -250 -220 0 1 {name=l44 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -180 -250 0 0 {name=C7 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l45 lab=topp}
C {lab_pin.sym} -180 -220 0 1 {name=l46 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -110 -250 0 0 {name=C8 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -110 -280 0 1 {name=l47 lab=topp}
C {lab_pin.sym} -110 -220 0 1 {name=l48 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} -40 -250 0 0 {name=C9 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -280 0 1 {name=l49 lab=topp}
C {lab_pin.sym} -40 -220 0 1 {name=l50 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 30 -250 0 0 {name=C10 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 30 -280 0 1 {name=l51 lab=topp}
C {lab_pin.sym} 30 -220 0 1 {name=l52 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 100 -250 0 0 {name=C11 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 1 {name=l53 lab=topp}
C {lab_pin.sym} 100 -220 0 1 {name=l54 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 170 -250 0 0 {name=C12 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 170 -280 0 1 {name=l55 lab=topp}
C {lab_pin.sym} 170 -220 0 1 {name=l56 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 240 -250 0 0 {name=C13 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -280 0 1 {name=l57 lab=topp}
C {lab_pin.sym} 240 -220 0 1 {name=l58 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 310 -250 0 0 {name=C14 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 310 -280 0 1 {name=l59 lab=topp}
C {lab_pin.sym} 310 -220 0 1 {name=l60 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 380 -250 0 0 {name=C15 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -280 0 1 {name=l61 lab=topp}
C {lab_pin.sym} 380 -220 0 1 {name=l62 lab=bp0}
C {sg13g2_pr/cap_cmim.sym} 450 -250 0 0 {name=C16 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -280 0 1 {name=l63 lab=topp}
C {lab_pin.sym} 450 -220 0 1 {name=l64 lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} -600 -120 0 0 {name=C17 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -600 -150 0 1 {name=l65 lab=topn}
C {lab_pin.sym} -600 -90 0 1 {name=l66 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -530 -120 0 0 {name=C18 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -530 -150 0 1 {name=l67 lab=topn}
C {lab_pin.sym} -530 -90 0 1 {name=l68 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -460 -120 0 0 {name=C19 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -460 -150 0 1 {name=l69 lab=topn}
C {lab_pin.sym} -460 -90 0 1 {name=l70 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -390 -120 0 0 {name=C20 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -390 -150 0 1 {name=l71 lab=topn}
C {lab_pin.sym} -390 -90 0 1 {name=l72 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -320 -120 0 0 {name=C21 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 1 {name=l73 lab=topn}
C {lab_pin.sym} -320 -90 0 1 {name=l74 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -250 -120 0 0 {name=C22 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 -150 0 1 {name=l75 lab=topn}
C {lab_pin.sym} -250 -90 0 1 {name=l76 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -180 -120 0 0 {name=C23 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l77 lab=topn}
C {lab_pin.sym} -180 -90 0 1 {name=l78 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -110 -120 0 0 {name=C24 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -110 -150 0 1 {name=l79 lab=topn}
C {lab_pin.sym} -110 -90 0 1 {name=l80 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} -40 -120 0 0 {name=C25 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -40 -150 0 1 {name=l81 lab=topn}
C {lab_pin.sym} -40 -90 0 1 {name=l82 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 30 -120 0 0 {name=C26 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 30 -150 0 1 {name=l83 lab=topn}
C {lab_pin.sym} 30 -90 0 1 {name=l84 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=C27 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 1 {name=l85 lab=topn}
C {lab_pin.sym} 100 -90 0 1 {name=l86 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 170 -120 0 0 {name=C28 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 170 -150 0 1 {name=l87 lab=topn}
C {lab_pin.sym} 170 -90 0 1 {name=l88 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 240 -120 0 0 {name=C29 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 -150 0 1 {name=l89 lab=topn}
C {lab_pin.sym} 240 -90 0 1 {name=l90 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 310 -120 0 0 {name=C30 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 310 -150 0 1 {name=l91 lab=topn}
C {lab_pin.sym} 310 -90 0 1 {name=l92 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 380 -120 0 0 {name=C31 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 1 {name=l93 lab=topn}
C {lab_pin.sym} 380 -90 0 1 {name=l94 lab=bn0}
C {sg13g2_pr/cap_cmim.sym} 450 -120 0 0 {name=C32 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -150 0 1 {name=l95 lab=topn}
C {lab_pin.sym} 450 -90 0 1 {name=l96 lab=vrefn}
T {Bottom-plate drivers between vrefp and vrefn, and the n-side bit inverters} -640 0 0 0 0.3 0.3 {}
T {Widths follow the bit weight, about 500 ohm on the MSB array. The PMOS bulk is on vdd, because a bottom plate kicked 0.15 V above vrefp in a whole-converter pilot, which would forward-bias a drain junction in a well at vrefp. The PMOS are 1.5 times wider for the body effect} -640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=M9 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l97 lab=vrefp}
C {lab_pin.sym} -580 130 0 1 {name=l98 lab=bp3}
C {lab_pin.sym} -620 100 0 0 {name=l99 lab=b[3]}
C {lab_pin.sym} -580 100 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 1 {name=l101 lab=bp3}
C {lab_pin.sym} -580 230 0 1 {name=l102 lab=vrefn}
C {lab_pin.sym} -620 200 0 0 {name=l103 lab=b[3]}
C {lab_pin.sym} -580 200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 100 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 70 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -420 130 0 1 {name=l106 lab=bb3}
C {lab_pin.sym} -460 100 0 0 {name=l107 lab=b[3]}
C {lab_pin.sym} -420 100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 200 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 170 0 1 {name=l109 lab=bb3}
C {lab_pin.sym} -420 230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -460 200 0 0 {name=l111 lab=b[3]}
C {lab_pin.sym} -420 200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 100 0 0 {name=M13 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 70 0 1 {name=l113 lab=vrefp}
C {lab_pin.sym} -260 130 0 1 {name=l114 lab=bn3}
C {lab_pin.sym} -300 100 0 0 {name=l115 lab=bb3}
C {lab_pin.sym} -260 100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 200 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 170 0 1 {name=l117 lab=bn3}
C {lab_pin.sym} -260 230 0 1 {name=l118 lab=vrefn}
C {lab_pin.sym} -300 200 0 0 {name=l119 lab=bb3}
C {lab_pin.sym} -260 200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 100 0 0 {name=M15 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 70 0 1 {name=l121 lab=vrefp}
C {lab_pin.sym} -100 130 0 1 {name=l122 lab=bp2}
C {lab_pin.sym} -140 100 0 0 {name=l123 lab=b[2]}
C {lab_pin.sym} -100 100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 170 0 1 {name=l125 lab=bp2}
C {lab_pin.sym} -100 230 0 1 {name=l126 lab=vrefn}
C {lab_pin.sym} -140 200 0 0 {name=l127 lab=b[2]}
C {lab_pin.sym} -100 200 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 100 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 60 130 0 1 {name=l130 lab=bb2}
C {lab_pin.sym} 20 100 0 0 {name=l131 lab=b[2]}
C {lab_pin.sym} 60 100 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l133 lab=bb2}
C {lab_pin.sym} 60 230 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l135 lab=b[2]}
C {lab_pin.sym} 60 200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M19 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l137 lab=vrefp}
C {lab_pin.sym} 220 130 0 1 {name=l138 lab=bn2}
C {lab_pin.sym} 180 100 0 0 {name=l139 lab=bb2}
C {lab_pin.sym} 220 100 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l141 lab=bn2}
C {lab_pin.sym} 220 230 0 1 {name=l142 lab=vrefn}
C {lab_pin.sym} 180 200 0 0 {name=l143 lab=bb2}
C {lab_pin.sym} 220 200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=M21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 70 0 1 {name=l145 lab=vrefp}
C {lab_pin.sym} 380 130 0 1 {name=l146 lab=bp1}
C {lab_pin.sym} 340 100 0 0 {name=l147 lab=b[1]}
C {lab_pin.sym} 380 100 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 1 {name=l149 lab=bp1}
C {lab_pin.sym} 380 230 0 1 {name=l150 lab=vrefn}
C {lab_pin.sym} 340 200 0 0 {name=l151 lab=b[1]}
C {lab_pin.sym} 380 200 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 540 130 0 1 {name=l154 lab=bb1}
C {lab_pin.sym} 500 100 0 0 {name=l155 lab=b[1]}
C {lab_pin.sym} 540 100 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l157 lab=bb1}
C {lab_pin.sym} 540 230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 500 200 0 0 {name=l159 lab=b[1]}
C {lab_pin.sym} 540 200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l161 lab=vrefp}
C {lab_pin.sym} 700 130 0 1 {name=l162 lab=bn1}
C {lab_pin.sym} 660 100 0 0 {name=l163 lab=bb1}
C {lab_pin.sym} 700 100 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 170 0 1 {name=l165 lab=bn1}
C {lab_pin.sym} 700 230 0 1 {name=l166 lab=vrefn}
C {lab_pin.sym} 660 200 0 0 {name=l167 lab=bb1}
C {lab_pin.sym} 700 200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 1 {name=l169 lab=vrefp}
C {lab_pin.sym} 860 130 0 1 {name=l170 lab=bp0}
C {lab_pin.sym} 820 100 0 0 {name=l171 lab=b[0]}
C {lab_pin.sym} 860 100 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l173 lab=bp0}
C {lab_pin.sym} 860 230 0 1 {name=l174 lab=vrefn}
C {lab_pin.sym} 820 200 0 0 {name=l175 lab=b[0]}
C {lab_pin.sym} 860 200 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=l178 lab=bb0}
C {lab_pin.sym} 980 100 0 0 {name=l179 lab=b[0]}
C {lab_pin.sym} 1020 100 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l181 lab=bb0}
C {lab_pin.sym} 1020 230 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l183 lab=b[0]}
C {lab_pin.sym} 1020 200 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 100 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 70 0 1 {name=l185 lab=vrefp}
C {lab_pin.sym} 1180 130 0 1 {name=l186 lab=bn0}
C {lab_pin.sym} 1140 100 0 0 {name=l187 lab=bb0}
C {lab_pin.sym} 1180 100 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 170 0 1 {name=l189 lab=bn0}
C {lab_pin.sym} 1180 230 0 1 {name=l190 lab=vrefn}
C {lab_pin.sym} 1140 200 0 0 {name=l191 lab=bb0}
C {lab_pin.sym} 1180 200 0 1 {name=l192 lab=vss}
T {StrongARM comparator, evaluates while cclk is high, xp falls when topp > topn} -640 340 0 0 0.3 0.3 {}
T {Input pair 6u/0.8u and latch pairs 2u/0.26u, four times the first cut's area, for 3.5 mV of offset sigma at slow (sar_offset bench). The 3u/0.4u pair with 1u/0.13u latches gave 6.5 mV} -640 370 0 0 0.2 0.2 {}
T {Reset devices also clear dp and dn, so that no charge from the last decision is left} -640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 650 0 0 {name=M33 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 620 0 1 {name=l193 lab=tail}
C {lab_pin.sym} -580 680 0 1 {name=l194 lab=vss}
C {lab_pin.sym} -620 650 0 0 {name=l195 lab=cclk}
C {lab_pin.sym} -580 650 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 650 0 0 {name=M34 l=0.8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 620 0 1 {name=l197 lab=dp}
C {lab_pin.sym} -420 680 0 1 {name=l198 lab=tail}
C {lab_pin.sym} -460 650 0 0 {name=l199 lab=topp}
C {lab_pin.sym} -420 650 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 650 0 0 {name=M35 l=0.8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 620 0 1 {name=l201 lab=dn}
C {lab_pin.sym} -260 680 0 1 {name=l202 lab=tail}
C {lab_pin.sym} -300 650 0 0 {name=l203 lab=topn}
C {lab_pin.sym} -260 650 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 550 0 0 {name=M36 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 520 0 1 {name=l205 lab=xp}
C {lab_pin.sym} -420 580 0 1 {name=l206 lab=dp}
C {lab_pin.sym} -460 550 0 0 {name=l207 lab=xn}
C {lab_pin.sym} -420 550 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 550 0 0 {name=M37 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 520 0 1 {name=l209 lab=xn}
C {lab_pin.sym} -260 580 0 1 {name=l210 lab=dn}
C {lab_pin.sym} -300 550 0 0 {name=l211 lab=xp}
C {lab_pin.sym} -260 550 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 450 0 0 {name=M38 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 420 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} -420 480 0 1 {name=l214 lab=xp}
C {lab_pin.sym} -460 450 0 0 {name=l215 lab=xn}
C {lab_pin.sym} -420 450 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 450 0 0 {name=M39 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 420 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} -260 480 0 1 {name=l218 lab=xn}
C {lab_pin.sym} -300 450 0 0 {name=l219 lab=xp}
C {lab_pin.sym} -260 450 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 450 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 420 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} -100 480 0 1 {name=l222 lab=xp}
C {lab_pin.sym} -140 450 0 0 {name=l223 lab=cclk}
C {lab_pin.sym} -100 450 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 450 0 0 {name=M41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 420 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 60 480 0 1 {name=l226 lab=xn}
C {lab_pin.sym} 20 450 0 0 {name=l227 lab=cclk}
C {lab_pin.sym} 60 450 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 550 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -100 520 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} -100 580 0 1 {name=l230 lab=dp}
C {lab_pin.sym} -140 550 0 0 {name=l231 lab=cclk}
C {lab_pin.sym} -100 550 0 1 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 550 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 60 520 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 60 580 0 1 {name=l234 lab=dn}
C {lab_pin.sym} 20 550 0 0 {name=l235 lab=cclk}
C {lab_pin.sym} 60 550 0 1 {name=l236 lab=vdd}
T {Outputs and ready} 260 340 0 0 0.3 0.3 {}
T {rdy = outp | outn, its fall delayed by one long-channel NMOS (M53) so that the DAC settles before cclk rises again.} 260 370 0 0 0.2 0.2 {}
T {Four plain inverters follow it, so that cclk's gate and the step flags see sharp edges} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 320 480 0 1 {name=l238 lab=outp}
C {lab_pin.sym} 280 450 0 0 {name=l239 lab=xp}
C {lab_pin.sym} 320 450 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 320 580 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l243 lab=xp}
C {lab_pin.sym} 320 550 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 450 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 420 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 480 480 0 1 {name=l246 lab=outn}
C {lab_pin.sym} 440 450 0 0 {name=l247 lab=xn}
C {lab_pin.sym} 480 450 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 550 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 520 0 1 {name=l249 lab=outn}
C {lab_pin.sym} 480 580 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 440 550 0 0 {name=l251 lab=xn}
C {lab_pin.sym} 480 550 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 450 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 420 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 640 480 0 1 {name=l254 lab=nor1}
C {lab_pin.sym} 600 450 0 0 {name=l255 lab=outp}
C {lab_pin.sym} 640 450 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 550 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 520 0 1 {name=l257 lab=nor1}
C {lab_pin.sym} 640 580 0 1 {name=l258 lab=rdyb}
C {lab_pin.sym} 600 550 0 0 {name=l259 lab=outn}
C {lab_pin.sym} 640 550 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 550 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 520 0 1 {name=l261 lab=rdyb}
C {lab_pin.sym} 800 580 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 760 550 0 0 {name=l263 lab=outp}
C {lab_pin.sym} 800 550 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 550 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 520 0 1 {name=l265 lab=rdyb}
C {lab_pin.sym} 960 580 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 920 550 0 0 {name=l267 lab=outn}
C {lab_pin.sym} 960 550 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 1120 480 0 1 {name=l270 lab=rdyd1}
C {lab_pin.sym} 1080 450 0 0 {name=l271 lab=rdyb}
C {lab_pin.sym} 1120 450 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=M53 l=16u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l273 lab=rdyd1}
C {lab_pin.sym} 1120 580 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 1080 550 0 0 {name=l275 lab=rdyb}
C {lab_pin.sym} 1120 550 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 450 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 420 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1280 480 0 1 {name=l278 lab=rdyd2}
C {lab_pin.sym} 1240 450 0 0 {name=l279 lab=rdyd1}
C {lab_pin.sym} 1280 450 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 550 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 520 0 1 {name=l281 lab=rdyd2}
C {lab_pin.sym} 1280 580 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1240 550 0 0 {name=l283 lab=rdyd1}
C {lab_pin.sym} 1280 550 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 450 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 420 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1440 480 0 1 {name=l286 lab=rdy}
C {lab_pin.sym} 1400 450 0 0 {name=l287 lab=rdyd4}
C {lab_pin.sym} 1440 450 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 550 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 520 0 1 {name=l289 lab=rdy}
C {lab_pin.sym} 1440 580 0 1 {name=l290 lab=vss}
C {lab_pin.sym} 1400 550 0 0 {name=l291 lab=rdyd4}
C {lab_pin.sym} 1440 550 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 450 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 420 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} 1600 480 0 1 {name=l902 lab=rdyd3}
C {lab_pin.sym} 1560 450 0 0 {name=l903 lab=rdyd2}
C {lab_pin.sym} 1600 450 0 1 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 550 0 0 {name=M59 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 520 0 1 {name=l905 lab=rdyd3}
C {lab_pin.sym} 1600 580 0 1 {name=l906 lab=vss}
C {lab_pin.sym} 1560 550 0 0 {name=l907 lab=rdyd2}
C {lab_pin.sym} 1600 550 0 1 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 450 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 420 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 1760 480 0 1 {name=l910 lab=rdyd4}
C {lab_pin.sym} 1720 450 0 0 {name=l911 lab=rdyd3}
C {lab_pin.sym} 1760 450 0 1 {name=l912 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 550 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 520 0 1 {name=l913 lab=rdyd4}
C {lab_pin.sym} 1760 580 0 1 {name=l914 lab=vss}
C {lab_pin.sym} 1720 550 0 0 {name=l915 lab=rdyd3}
C {lab_pin.sym} 1760 550 0 1 {name=l916 lab=vss}
