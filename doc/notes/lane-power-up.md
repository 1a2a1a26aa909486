# sg13_lv devices during power-up

Our lv checks started from an operating point, where `rshunt` or a leakage path holds every node near its final level. A node that only a capacitor ties to a vcc net instead follows vcc up while the supplies ramp, and no operating-point check sees it. The power_up testbench (benches/power_up.sp) covers this case.

## The testbench

The deck holds every block that has sg13_lv devices with a node set from vcc, each between its lane neighbours or a stand-in for their output stage:

| Block | lv devices | Neighbours in the deck |
|---|---|---|
| bias | VBL mirror on vdd, its current from an hv device on VBN | IREF source, and the reference bias block |
| pi (data and edge) | cell sources and switches under the sign pairs | clkin, both clkdrv |
| tap_dac (two DT, one IIR) | cells, switches and bleeds under the cascode | the rest of the dfe block |
| iir_filter | plate switches (lv in the first cut) | the rest of the dfe block |
| cml2cmos (data and clock) | comparator and buffer behind the vcc divider | demux_cml; div2_cml |

The dfe block comes in whole from circuits/dfe.sp, with the CTLE on VTERM ahead of it and the output stages of latches D and R (300 ohm, 0.8 mA on one side) at its latch inputs. term has only hv devices and is left out. demux_cmos and clkdiv_cmos see only vdd nets and cml2cmos outputs.

Two transients run from the off state: vcc ramps from 0 to its corner value in 10 us with vdd on, then vdd ramps in 10 us with vcc on. IREF rises with the supply that ramps, so each run starts with IREF absent. The deck writes both starting points into opcheck_off.raw, and benches/opcheck.py checks each plot of the file. Codes are tied to vdd or ground, so they rise with vdd. The interpolators sit at codes 0 and 16 (one idle side each), the DT DACs at 21, the IIR DAC at 0 and TAUCODE at 0, which leaves cells and filter switches off. The clocks are absent, so each run takes about 1000 time points and the whole bench, post script included, about 20 CPU s. The transients use Gear integration and a 20 ns step limit. With trapezoidal steps and a 50 ns limit the vdd ramp stopped with "timestep too small" in an input pair of clkin at slow_hot, and with Gear and a 100 ns limit in the input pairs of clkin or pi at typical and slow_hot, each while IREF was still a few uA. A run to 100 us at fast_cold showed no node moving by more than 1 mV after 20 us, so both runs stop there.

The post script finds every sg13_lv device in the netlist and reports the highest voltage across any two of its terminals over both runs (`lv_max_v`), as the lane bench does.

## What it found

With the first-cut iir_filter, whose capacitor bottom plates were switched by lv NMOS, the off plate rose with the filter node during the vcc ramp:

| Corner | lv_max_v (V) | Where |
|---|---|---|
| typical | 2.414 | iir_filter plate switch (xs0n), drain to gate, at the end of the vcc ramp |
| slow_hot | 2.291 | same (xs0p) |
| slow_cold | 2.314 | same (xs0n) |
| fast_cold | 2.507 | same (xs0n) |

These come from scratch runs of the same deck with the first-cut iir_filter at each corner (build/scratch/clock/oldiir/, corner headers of build/scratch/corners/), measured as the post script does. At typical, the signoff run of an earlier version of the deck with the post script gave the same 2.414 V before iir_filter.sp changed. With the hv plate switches and level shifters now in iir_filter.sp, `signoff sim build/scratch/clock/clock.toml power_up --corner C --samples 0` (signoff/vistap.toml with the power_up bench, the operating-point check and the post script build/scratch/clock/power_up_lv.py) prints:

| Corner | lv_max_v (V) | Where |
|---|---|---|
| typical | 1.210 | VBL mirror PMOS of the reference bias block, drain to gate, early in the vcc ramp |
| slow_hot | 1.145 | same |
| slow_cold | 1.143 | clock cml2cmos output PMOS, drain to source, in the vcc ramp |
| fast_cold | 1.261 | same |

Every figure is within 10 mV of vdd, against the 1.32 V limit, and the operating-point check of the off state passed at every corner.
