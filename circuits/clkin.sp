* 5 GHz I and Q clock receivers: 50 ohm terminations and a CML buffer per clock
.subckt clkin CKIP CKIN CKQP CKQN IP IN QP QN VBN VCC VSS wire=200

* terminations, 50 ohm per side to the common node; 10 um wide so that the heads are 7 ohm of it
xtip CKIP VCM VSS rppd w=10u l=1.65u
xtin CKIN VCM VSS rppd w=10u l=1.65u
xtqp CKQP VCM VSS rppd w=10u l=1.65u
xtqn CKQN VCM VSS rppd w=10u l=1.65u

* common node at 0.8 vcc from 40 uA, decoupled with 1 pF
xrct VCC VCM VSS rppd w=0.5u l=24u
xrcb VCM VSS VSS rppd w=0.5u l=97u
xccm VCM VSS cap_cmim w=26u l=26u

* I buffer, 1.0 mA into 300 ohm; Nx=1 pairs at 0.5 mA a side
xrip VCC IP VSS rppd w=1.6u l=1.58u
xrin VCC IN VSS rppd w=1.6u l=1.58u
xqi1 IN CKIP EI VSS npn13G2
xqi2 IP CKIN EI VSS npn13G2
xmi EI VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* Q buffer
xrqp VCC QP VSS rppd w=1.6u l=1.58u
xrqn VCC QN VSS rppd w=1.6u l=1.58u
xqq1 QN CKQP EQ VSS npn13G2
xqq2 QP CKQN EQ VSS npn13G2
xmq EQ VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=10 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* 200 fF rounds the clocks towards sine waves, which the interpolators add with even phase steps
xfip IP VSS cap_cmim w=11.5u l=11.5u
xfin IN VSS cap_cmim w=11.5u l=11.5u
xfqp QP VSS cap_cmim w=11.5u l=11.5u
xfqn QN VSS cap_cmim w=11.5u l=11.5u

* routes to both interpolators, 0.15 fF/um over wire um
xcip IP VSS cparasitic c={wire*0.15f}
xcin IN VSS cparasitic c={wire*0.15f}
xcqp QP VSS cparasitic c={wire*0.15f}
xcqn QN VSS cparasitic c={wire*0.15f}
.ends clkin
