* First integrator, input resistors and C1 with trim around OTA1
.subckt int1 vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] hold vcm ibias vdd vss
xrc vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] hold vdd vss int1_rc
xota sump sumn outp outn vcm ibias vdd vss ota1
.ends
