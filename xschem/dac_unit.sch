v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference switches: ctl high selects vrefn, low selects vrefp} -260 -420 0 0 0.3 0.3 {}
T {6 um PMOS and 3 um NMOS stay under 0.3% of R_u at slow; the NMOS has less gate drive at 1.08 V, so it is sized to keep the two on-resistances within 0.1% of R_u of each other at every corner} -260 -390 0 0 0.2 0.2 {}
T {Unit resistor, four segments of 72 kohm, 2.5 um wide for 0.02% matching} 200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=ctl}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vrefp}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=vrefn}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l1 lab=vrefp}
C {lab_pin.sym} -120 -300 0 0 {name=l2 lab=ctl}
C {lab_pin.sym} -80 -270 0 1 {name=l3 lab=top}
C {lab_pin.sym} -80 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -180 0 1 {name=l5 lab=top}
C {lab_pin.sym} -120 -150 0 0 {name=l6 lab=ctl}
C {lab_pin.sym} -80 -120 0 1 {name=l7 lab=vrefn}
C {lab_pin.sym} -80 -150 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=R1 w=2.5e-6 l=693.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -330 0 1 {name=l9 lab=top}
C {lab_pin.sym} 200 -270 0 1 {name=l10 lab=seg1}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=R2 w=2.5e-6 l=693.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 1 {name=l11 lab=seg1}
C {lab_pin.sym} 300 -270 0 1 {name=l12 lab=seg2}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R3 w=2.5e-6 l=693.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 1 {name=l13 lab=seg2}
C {lab_pin.sym} 400 -270 0 1 {name=l14 lab=seg3}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=R4 w=2.5e-6 l=693.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 0 1 {name=l15 lab=seg3}
C {lab_pin.sym} 500 -270 0 1 {name=l16 lab=out}
T {switch-to-resistor wire} 150 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -150 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 200 -180 0 1 {name=l17 lab=top}
C {lab_pin.sym} 200 -120 0 1 {name=l18 lab=vss}
