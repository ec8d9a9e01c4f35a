* Second integrator: RC network with its trim, and the single-stage OTA
.subckt int2 inp inn outp outn trim[2] trim[1] trim[0] hold vcm ibias vdd vss
xrc inp inn sump sumn outp outn trim[2] trim[1] trim[0] hold vdd vss int2_rc
xota sump sumn outp outn vcm ibias vdd vss ota2
.ends
