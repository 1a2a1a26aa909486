# iir_filter capacitor switches

The filter's switched capacitors hang from the filter node, which sits near VCC, and their bottom plates are switched to VSS. In the first cut the switches were sg13_lv NMOS gated by the 1.2 V code bits. An off switch left its plate floating, and during a 10 us vcc ramp with vdd on the plate followed the filter node up to 2.41 V at typical and 2.51 V at fast_cold, across the lv switch (power_up testbench, `lane-power-up.md`).

## Fix

- The plate switches are sg13_hv NMOS, w=3.6u l=0.45u ng=2 per 49 fF step (about 500 ohm at typical and 740 ohm at slow_hot), with their gates at 0 or VCC.
- An off plate is tied to its filter node by a small hv PMOS (w=0.3u l=0.4u, well at VCC) on the same gate, so it has a DC level and its capacitor holds no charge. The PMOS is off while the plate is grounded, because its gate is then at VCC and its source only 0.1 to 0.3 V below.
- Each bit has a one-stage level shifter: an hv NMOS with its gate on VDD and its source on the code bit pulls the switch gates to VSS while the bit is 0, and an always-on hv PMOS (about 5 uA) lifts them to VCC when the bit is 1. A bit at 0 sinks those 5 uA into the logic's output.

The iir_filter now holds no lv device. Its port list is unchanged.

## What went wrong on the way

The first level shifter was two ratioed hv inverters in series, the first taking the bit on its gate as the term block does. With it the dfe's operating point at typical failed from the testbench's starting guesses (gmin and source stepping both failed, scratch deck `build/scratch/dfe/op_new_typ.sp`). Starting guesses on the second stage's outputs alone made it converge directly, so the chain of two high-gain stages was the trouble. The one-stage shifter above has an obvious level from any starting point, and the same deck converged without guesses on it.

## Results

Time constants and the tail, `signoff sim signoff/vistap.toml taps --corner C --samples 0` on the dfe:

| Corner | iir_tau_min_ui | iir_tau_max_ui | tail at 2, 3, 4 UI (%) | linear filter (%) |
|---|---|---|---|---|
| typical | 0.654 | 5.347 | 13.60, 11.29, 9.38 | 13.91, 11.54, 9.57 |
| slow_hot | 0.794 | 6.494 | 11.77, 10.03, 8.63 | 12.04, 10.32, 8.85 |
| slow_cold | 0.756 | 6.258 | 12.11, 10.36, 8.86 | 12.39, 10.56, 9.00 |
| fast_cold | 0.529 | 4.336 | 15.62, 12.42, 9.88 | 16.05, 12.75, 10.12 |

Supply ramps on the whole dfe with the bias block, L1 stand-ins for the latches and codes all 0 or all 1 (scratch `build/scratch/dfe/ramp/ramp.py CORNER`), vcc from 0 to its corner value in 10 us with vdd on, then vdd in 10 us with vcc on:

| Corner | Highest lv voltage | Highest plate voltage (hv) |
|---|---|---|
| typical | 1.200 V (tap_dac bleed and switch gates, vdd) | 2.500 V |
| fast_cold | 1.260 V (same) | 2.630 V |

With IREF absent and both supplies on, the highest lv voltage is vdd at both corners too.
