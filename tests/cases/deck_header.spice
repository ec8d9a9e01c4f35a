* tt vin=0.51
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
.param vin=0.51
