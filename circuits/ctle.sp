* Continuous-time equalizer, one emitter-degenerated npn13G2 pair

.subckt ctle INP INN OUTP OUTN VBN VCC VSS

* loads, 125 ohm a side for about -6 dB at DC
* The output then stays within the summers' linear range on long runs (0.2 V differential).
* The shared 75 ohm tops the drop up to about 0.55 V, so the output common mode sits near
* vcc - 0.55 V. That leaves the summers' main pairs 0.8 V over their tails and keeps Vce of
* this pair under 1.6 V up to about 0.7 Vppd differential at its input.
xrcm VCC top VSS rppd w=16u l=4.34u
xrlp top OUTP VSS rppd w=8u l=3.58u
xrln top OUTN VSS rppd w=8u l=3.58u

* input pair, one emitter each near peak fT at 2 mA
xqp OUTN INP ep VSS npn13G2
xqn OUTP INN en VSS npn13G2

* degeneration
* 400 ohm holds the pair linear to about 0.5 V differential, and with 200 fF the zero is near 2 GHz
xrdeg ep en VSS rppd w=8u l=12.05u
xcdeg ep en cap_cmim w=11.55u l=11.55u

* tails, 2 mA each (20 hv units)
xtp ep VBN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u
xtn en VBN VSS VSS sg13_hv_nmos w=200u l=0.5u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u

* 100 um route to the even and odd summers
xcwp OUTP VSS cparasitic c=10f
xcwn OUTN VSS cparasitic c=10f

.ends ctle
