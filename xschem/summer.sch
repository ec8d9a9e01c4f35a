v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=v1p}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=v1n}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=v2p}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=v2n}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=dp}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=dn}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=outp}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=outn}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=vss}
T {First integrator, R_s1 = 500 kohm} -160 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -300 0 0 {name=R1 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -330 0 1 {name=l1 lab=v1p}
C {lab_pin.sym} -100 -270 0 1 {name=l2 lab=outp}
C {sg13g2_pr/rppd.sym} 100 -300 0 0 {name=R2 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -330 0 1 {name=l3 lab=v1n}
C {lab_pin.sym} 100 -270 0 1 {name=l4 lab=outn}
T {Second integrator, R_s2 = 0.181 R_s1} -160 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 -50 0 0 {name=R3 w=0.5e-6 l=177.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -80 0 1 {name=l5 lab=v2p}
C {lab_pin.sym} -100 -20 0 1 {name=l6 lab=outp}
C {sg13g2_pr/rppd.sym} 100 -50 0 0 {name=R4 w=0.5e-6 l=177.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -80 0 1 {name=l7 lab=v2n}
C {lab_pin.sym} 100 -20 0 1 {name=l8 lab=outn}
T {Direct path as a bridged T, 35.7 R_s1 of transfer resistance (Ra + Rb + 2 Ra Rb / Rsh) without an 18 Mohm resistor} -160 90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -100 200 0 0 {name=R5 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 170 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -100 230 0 1 {name=l10 lab=tp}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R6 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 170 0 1 {name=l11 lab=tp}
C {lab_pin.sym} 100 230 0 1 {name=l12 lab=outp}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R7 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 300 230 0 1 {name=l14 lab=tn}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R8 w=0.5e-6 l=982e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 1 {name=l15 lab=tn}
C {lab_pin.sym} 500 230 0 1 {name=l16 lab=outn}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R9 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 1 {name=l17 lab=tp}
C {lab_pin.sym} 700 230 0 1 {name=l18 lab=tn}
T {Wire to the comparator} -160 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 450 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 420 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -100 480 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 450 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 100 420 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 100 480 0 1 {name=l22 lab=vss}
T {Estimated wire loads, about 0.1 fF/um} -160 2890 0 0 0.25 0.25 {}
T {300 um from the first integrator} -140 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -100 3000 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -100 2970 0 1 {name=lx1053 lab=v1p}
C {lab_pin.sym} -100 3030 0 1 {name=lx1054 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 3000 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 100 2970 0 1 {name=lx1055 lab=v1n}
C {lab_pin.sym} 100 3030 0 1 {name=lx1056 lab=vss}
T {200 um from the second integrator} 260 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=lx1057 lab=v2p}
C {lab_pin.sym} 300 3030 0 1 {name=lx1058 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3000 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=lx1059 lab=v2n}
C {lab_pin.sym} 500 3030 0 1 {name=lx1060 lab=vss}
T {300 um from the direct-path flip-flop} 660 2930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 3000 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 2970 0 1 {name=lx1061 lab=dp}
C {lab_pin.sym} 700 3030 0 1 {name=lx1062 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 2970 0 1 {name=lx1063 lab=dn}
C {lab_pin.sym} 900 3030 0 1 {name=lx1064 lab=vss}
