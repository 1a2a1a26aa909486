* HBT CML latch, transparent while CKP > CKN
.subckt latch DP DN CKP CKN QP QN VBN VCC VSS wire=50

* The kit draws the npn13G2 area mismatch (10% sigma) once per instance, whatever its Nx or m.
* The track pair is therefore five instances a side and the hold pair two, which brings the input
* offset to about 2 mV sigma where one instance a side gives 6 mV. Keep them as separate instances.

* loads, 300 ohm with heads: 0.24 V at 0.8 mA
xrp VCC QP VSS rppd w=2u l=2.05u
xrn VCC QN VSS rppd w=2u l=2.05u

* track pair, smallest npn13G2 (Nx=1) for the least load on the summer
xq1a QN DP ED VSS npn13G2
xq1b QN DP ED VSS npn13G2
xq1c QN DP ED VSS npn13G2
xq1d QN DP ED VSS npn13G2
xq1e QN DP ED VSS npn13G2
xq2a QP DN ED VSS npn13G2
xq2b QP DN ED VSS npn13G2
xq2c QP DN ED VSS npn13G2
xq2d QP DN ED VSS npn13G2
xq2e QP DN ED VSS npn13G2

* hold pair, Nx=1 against the output capacitance
xq3a QN QP EH VSS npn13G2
xq3b QN QP EH VSS npn13G2
xq4a QP QN EH VSS npn13G2
xq4b QP QN EH VSS npn13G2

* clock pair at CKL, Nx=1 at 0.8 mA
xq5 ED CKP ET VSS npn13G2
xq6 EH CKN ET VSS npn13G2

* tail, 0.8 mA: the hv unit m=8
xmt ET VBN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2 m=8 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* output route to the next stage, 0.15 fF/um over wire um
xcp QP VSS cparasitic c={wire*0.15f}
xcn QN VSS cparasitic c={wire*0.15f}
.ends latch
