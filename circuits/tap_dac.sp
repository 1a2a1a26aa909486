* tap_dac: 5-bit binary tail current of unit cells, under an HBT cascode
.subckt tap_dac C0 C1 C2 C3 C4 IOUT VBL VCAS VDD VSS

* unit sources
* the lv unit on VBL, 20 uA; bit k is 2^k units of one instance, so the
* 15 to 16 step has a spread of about 0.2 LSB and stays positive
xm0 d0 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm1 d1 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2 d2 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm3 d3 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 d4 VBL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code switches
* drain side, so their 14 mV drop moves only the unit's Vds; scaled with the bit
xs0 cas C0 d0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1 cas C1 d1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 cas C2 d2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 cas C3 d3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 cas C4 d4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cell bleeds
* About 1 uA from VDD into each cell node keeps it at a level with IREF absent. With the bit
* on it comes off that bit's weight, so every code step stays within 2 uA of its 20 uA.
xb0 d0 VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb1 d1 VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb2 d2 VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb3 d3 VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xb4 d4 VSS VDD VDD sg13_lv_pmos w=0.15u l=5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cascode
* holds the cells near VCAS - Vbe (0.45 to 0.6 V) while IOUT sits near 1.3 to 1.9 V
xq1 IOUT VCAS cas VSS npn13G2

* cascode bleed
* 1 to 3 uA at every code holds the cascode and IOUT at code 0. It passes the tap pair,
* so it leaves about 0.3 mVppd per uA at the summer output at code 0.
xbc cas VDD VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends tap_dac
