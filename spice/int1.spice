* First integrator, input resistors and C1 with trim around OTA1
.subckt int1 vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] vcm ibias vdd vss
xrc vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] vdd vss int1_rc
xota sump sumn outp outn vcm ibias vdd vss ota1
.ends
