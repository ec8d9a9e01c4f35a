v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -870 0 0 {name=p1 lab=inp}
C {iopin.sym} -900 -840 0 0 {name=p2 lab=inn}
C {iopin.sym} -900 -810 0 0 {name=p3 lab=outp}
C {iopin.sym} -900 -780 0 0 {name=p4 lab=outn}
C {iopin.sym} -900 -750 0 0 {name=p5 lab=vss}
T {Anti-kickback RC, one pole per side} -400 -560 0 0 0.3 0.3 {}
T {RS: 4 kohm at tt keeps the sampler charge and the comparator kick off the input pins, which see 50 ohm and the 18 kohm R_in} -400 -530 0 0 0.2 0.2 {}
T {CS: 3 pF, over three times the 0.9 pF DAC, so tau is about 18 ns at tt and 33 ns at slow with the sampler} -400 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -400 0 0 {name=R1 w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -430 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -300 -370 0 1 {name=l2 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -180 -400 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -180 -370 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R2 w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l5 lab=inn}
C {lab_pin.sym} 0 -370 0 1 {name=l6 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 120 -400 0 0 {name=C2 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 120 -370 0 1 {name=l8 lab=vss}
T {Estimated wire loads: inputs 200 um from the pins, outputs 40 um to the sampler, at 0.1 fF/um} -400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -250 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 -280 0 1 {name=l9 lab=inp}
C {lab_pin.sym} -300 -220 0 1 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -180 -250 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l11 lab=inn}
C {lab_pin.sym} -180 -220 0 1 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -60 -250 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} -60 -280 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -60 -220 0 1 {name=l14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 60 -250 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 60 -280 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 60 -220 0 1 {name=l16 lab=vss}
