* Two-level hierarchy for the node names of a flattened deck
.subckt stage IN OUT vdd vss w=1u
* inverter with a series output resistor
XM4 N7 IN vss vss sg13_lv_nmos w={w} l=0.13u ng=1 $ inner drain node
xm5 n7 in vdd Gvdd sg13_lv_pmos
+ w={2*w} l=0.13u ng=1 ; pmos bulk on the global supply
xr2 n7 out vss rppd w=0.5u l=2u
.ends stage

.subckt lane inp outp vdd vss
xdmx3 inp mid vdd vss stage w=2u
xdmx4 mid outp vdd 0 stage
.ends
