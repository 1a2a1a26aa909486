* clkdiv_cmos: 1.25 GHz to 312.5 MHz, four phases for demux_cmos and the word clock

.subckt clkdiv_cmos CK PH0 PH1 PH2 PH3 CK312 VDD VSS

* Two inverting flip-flops and an inverter form a twisted ring (a two-stage
* Johnson counter). Its four states all lie on the one cycle, so it needs no
* reset and starts counting on the first clock edge from any state. PH0 and
* PH2 come from the first flip-flop, PH1 and PH3 from the second, one CK
* period later. CK312 is PH3 inverted, so it falls just before the outputs of
* demux_cmos change.

* twisted ring of two flip-flops
xma1 maa c VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xma2 max CK maa VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xma3 max c VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xma4 may CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xma5 may max mab VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xma6 mab CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xma7 a may VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output pull-up
xma8 a CK mac VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xma9 mac may VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down
xmrn ab a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ loop inverter, a flip-flop and the PH2 driver
xmrp ab a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up
xmc1 mca ab VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xmc2 mcx CK mca VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xmc3 mcx ab VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xmc4 mcy CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xmc5 mcy mcx mcb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xmc6 mcb CK VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xmc7 c mcy VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output pull-up
xmc8 c CK mcc VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xmc9 mcc mcy VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down

* phase drivers
xm0an p0b a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fans out 4 to the phase driver
xm0ap p0b a VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up
xm0bn PH0 p0b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 16 flip-flops and the route, 200 fF in all
xm0bp PH0 p0b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ pull-up
xm1an p1b c VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fans out to the PH1 and PH3 drivers
xm1ap p1b c VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ pull-up
xm1bn PH1 p1b VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ 16 flip-flops and the route
xm1bp PH1 p1b VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ pull-up
xm2an p2b ab VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fans out 4 to the phase driver
xm2ap p2b ab VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pull-up
xm2bn PH2 p2b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ 16 latches and the route
xm2bp PH2 p2b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u $ pull-up
xm3an p3b p1b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ fans out 4 to the phase driver
xm3ap p3b p1b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ pull-up
xm3bn PH3 p3b VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ 64 flip-flops and the route, 450 fF
xm3bp PH3 p3b VDD VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ pull-up

* word clock, PH3 inverted
xmwn CK312 PH3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic clock root and 100 um
xmwp CK312 PH3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pull-up

* phase routes over the sixteen channels, 400 um each
xw0 PH0 VSS cparasitic c=80f
xw1 PH1 VSS cparasitic c=80f
xw2 PH2 VSS cparasitic c=80f
xw3 PH3 VSS cparasitic c=80f
xww CK312 VSS cparasitic c=20f $ 100 um towards the logic

.ends clkdiv_cmos
