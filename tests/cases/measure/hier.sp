node names of a flattened two-level hierarchy
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include hier_cells.sp
.global gvdd
.param vdd=1.2
vvdd vdd 0 {vdd}
vgvdd gvdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.2n 50p 50p 0.5n 1n)
XLane in out vdd 0 lane
.tran 20p 2n
.end
