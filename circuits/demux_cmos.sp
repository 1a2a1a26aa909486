* demux_cmos: CMOS 1:4 of one 1.25 Gb/s channel, outputs on the rising edge of PH3

.subckt demux_cmos D PH0 PH1 PH2 PH3 Q0 Q1 Q2 Q3 VDD VSS

* PH0 to PH3 are the 312.5 MHz phases of clkdiv_cmos, rising 0.8 ns apart.
* Bits 0 and 1 are sampled by flip-flops on PH0 and PH1, bit 2 by a latch that
* holds while PH2 is high, and the output flip-flops on PH3 take all three and
* sample bit 3 from D themselves. The flip-flops are true single-phase-clock
* stages and invert, so bit 2 and bit 3 come from the inverted input. All nodes
* are dynamic for at most one phase (1.6 ns).

* input inverter for the latch and the last bit
xmi1 db D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ light load, two gates
xmi2 db D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pull-up

* bit 0, sampled on the rising edge of PH0
xm01 m0a D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xm02 m0x PH0 m0a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xm03 m0x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xm04 m0y PH0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xm05 m0y m0x m0b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xm06 m0b PH0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xm07 s0 m0y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output pull-up
xm08 s0 PH0 m0c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output clock
xm09 m0c m0y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output pull-down

* bit 1, sampled on the rising edge of PH1
xm11 m1a D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xm12 m1x PH1 m1a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xm13 m1x D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xm14 m1y PH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xm15 m1y m1x m1b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xm16 m1b PH1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xm17 s1 m1y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ output pull-up
xm18 s1 PH1 m1c VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output clock
xm19 m1c m1y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ output pull-down

* bit 2, held while PH2 is high
xm21 m2a db VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage
xm22 m2x PH2 m2a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage clock
xm23 m2x db VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ first stage
xm24 m2b m2x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage
xm25 s2 PH2 m2b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second stage clock
xm26 s2 m2x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second stage

* output 0 on the rising edge of PH3
xmq01 mq0a s0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xmq02 mq0x PH3 mq0a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xmq03 mq0x s0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xmq04 mq0y PH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xmq05 mq0y mq0x mq0b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xmq06 mq0b PH3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xmq07 Q0 mq0y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output pull-up
xmq08 Q0 PH3 mq0c VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xmq09 mq0c mq0y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down

* output 1 on the rising edge of PH3
xmq11 mq1a s1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xmq12 mq1x PH3 mq1a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xmq13 mq1x s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xmq14 mq1y PH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xmq15 mq1y mq1x mq1b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xmq16 mq1b PH3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xmq17 Q1 mq1y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output pull-up
xmq18 Q1 PH3 mq1c VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xmq19 mq1c mq1y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down

* output 2 on the rising edge of PH3
xmq21 mq2a s2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xmq22 mq2x PH3 mq2a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xmq23 mq2x s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xmq24 mq2y PH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xmq25 mq2y mq2x mq2b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xmq26 mq2b PH3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xmq27 Q2 mq2y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output pull-up
xmq28 Q2 PH3 mq2c VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xmq29 mq2c mq2y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down

* output 3 on the rising edge of PH3
xmq31 mq3a db VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage
xmq32 mq3x PH3 mq3a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stage clock
xmq33 mq3x db VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ input stage
xmq34 mq3y PH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ precharge
xmq35 mq3y mq3x mq3b VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate, fast enough to beat the output stage
xmq36 mq3b PH3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ evaluate clock
xmq37 Q3 mq3y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ output pull-up
xmq38 Q3 PH3 mq3c VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output clock
xmq39 mq3c mq3y VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ output pull-down

* routes to the logic, 50 um each
xw0 Q0 VSS cparasitic c=10f
xw1 Q1 VSS cparasitic c=10f
xw2 Q2 VSS cparasitic c=10f
xw3 Q3 VSS cparasitic c=10f

.ends demux_cmos
