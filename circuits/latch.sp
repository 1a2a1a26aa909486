* HBT CML latch, transparent while CKP > CKN
.subckt latch DP DN CKP CKN QP QN VBN VCC VSS wire=50

* The kit draws the npn13G2 area mismatch (10% sigma) once per instance, whatever its Nx or m,
* so the pairs are built of separate Nx=1 instances: four a side in the track pair and two in the
* hold pair, for about 2.1 mV of input offset sigma. Every track instance also loads this latch's
* outputs and those of the latch before it by a few fF. With five a side, latch D recovered too
* slowly from its previous decision to take a 5 mV one at slow_hot (taps-dt-loop.md).

* loads, 300 ohm with heads: 0.24 V at 0.8 mA
xrp VCC QP VSS rppd w=2u l=2.05u
xrn VCC QN VSS rppd w=2u l=2.05u

* track pair, smallest npn13G2 (Nx=1) for the least load on the summer
xq1a QN DP ED VSS npn13G2
xq1b QN DP ED VSS npn13G2
xq1c QN DP ED VSS npn13G2
xq1d QN DP ED VSS npn13G2
xq2a QP DN ED VSS npn13G2
xq2b QP DN ED VSS npn13G2
xq2c QP DN ED VSS npn13G2
xq2d QP DN ED VSS npn13G2

* hold pair, Nx=1 against the output capacitance
xq3a QN QP EH VSS npn13G2
xq3b QN QP EH VSS npn13G2
xq4a QP QN EH VSS npn13G2
xq4b QP QN EH VSS npn13G2

* neutralisation, 7.6 fF: the base-collector capacitance of four track instances (1.9 fF each)
* When a latch opens on a new decision, its output swing kicks its input back through the track
* pair's base-collector capacitance, toward the earlier decision. For latch R that input is latch
* D's output while it regenerates, and the kick pulled a marginal decision wrong. The same
* capacitance from each input to its own side's output cancels it.
xnp DP QP cap_cmim w=2.2u l=2.2u
xnn DN QN cap_cmim w=2.2u l=2.2u

* clock pair at CKL, Nx=1 at 0.8 mA
xq5 ED CKP ET VSS npn13G2
xq6 EH CKN ET VSS npn13G2

* tail, 0.8 mA: the hv unit m=8
xmt ET VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output route to the next stage, 0.15 fF/um over wire um
xcp QP VSS cparasitic c={wire*0.15f}
xcn QN VSS cparasitic c={wire*0.15f}
.ends latch
