* a small extraction in Magic's format, written for the wire-load table's tests
.subckt probe fbp fbn VSS
X0 fbp fbn VSS rppd l=1u w=1u b=0
Cw0 fbp VSS 2e-15
Cw1 fbp fbn 1.5e-15
Cw2 fbn VSS 1e-15
.ends probe
