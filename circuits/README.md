# Circuit conventions

Every block is one hand-written SPICE subcircuit in this folder, named after its file (`latch.sp` holds `.subckt latch`). Blocks are leaves: none instantiates another of our blocks. Two levels sit above them and hold instances only: `dfe.sp`, the block that will be drawn (both summers, the three tap_dac, fbmux, iir_driver and iir_filter, with the estimated wire loads of the nets between them), and the lane top `lane.sp`, which also carries the wire loads from the dfe's pins to the latches. Decks `.include` both levels, because the sign-off netlist holds only the leaves. Devices are the kit's alone: npn13G2, sg13_lv_nmos and sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, rppd, cap_cmim, cparasitic, diodevdd_2kv and diodevss_2kv. Each size has its reason in a short comment beside the device.

## Supplies and ports

| Net | Value | Use |
|---|---|---|
| VCC | 2.5 V +-5% | HBT current-mode logic, termination, ESD |
| VDD | 1.2 V +-5% | sg13_lv CMOS: bias references, DAC switches, level shifters, CMOS demultiplexer |
| VSS | 0 | ground, substrate (`bn` of every npn13G2 and rppd), NMOS bulk |

Ports come in the order: signal inputs, signal outputs, codes, bias lines, then the supplies the block uses in the order VCC VDD VSS. Differential signals are pairs `xP xN`. Code bits are CMOS levels (0 or VDD), LSB first (`C0 C1 ...`). Decks feed supplies as `{vcc}` and `{vdd}`.

Every MOS instance gives `as ad ps pd` (source and drain junctions), with w, l and ng. PMOS bulk is VDD for sg13_lv and the well net named in the block for sg13_hv. Long nets carry their estimated wire load as `cparasitic` with a comment giving the assumed length. The dfe's children hold none: its nets' loads live in `dfe.sp` and `lane.sp`, so that the drawn block's schematic holds nothing that its layout lacks.

No sg13_lv device may see more than 1.32 V across any two of its terminals at any corner: with the lane running, with vcc on and IREF absent, and during power-up (vcc ramped in 10 us with vdd on, and vdd ramped with vcc on). Tails whose node can rise above that with their current off are sg13_hv NMOS, and a switch that sits between vcc-fed nodes is sg13_hv behind a level shifter. The power_up bench checks all three states.

An idle interpolator side and an off DAC cell keep a DC path, a bleed of 1 to 3 uA, so that no node of the CML part needs `rshunt` to find its level. The CMOS demultiplexer's storage nodes stay dynamic. The HBTs of the clock path and the CML demultiplexer (pi, clkdrv, div2_cml, demux_cml) run without self-heating (`selft=0`). Their temperature only moves clock and capture timing by a fraction of a picosecond, and their thermal nodes stopped the lane's start on a NaN or its transient on too small a step. The data path up to the latches keeps it.

## Bias lines

The bias block turns the bench's reference current IREF (100 uA into the pin) into voltage lines that every block mirrors locally.

| Line | Meaning | Typical value |
|---|---|---|
| VBN | gate of the hv tail unit `sg13_hv_nmos w=10u l=0.5u ng=2` carrying 100 uA | 0.90 V |
| VBL | gate of the lv DAC unit `sg13_lv_nmos w=2u l=1u ng=1` carrying 20 uA | 0.50 V |
| VCAS | base of the npn13G2 cascodes over lv DAC cells, 0.52 of VCC | 1.30 V |
| VTERM | termination centre tap, VCC - 0.75 V | 1.75 V |

A tail of n times 100 uA is the hv unit with `m=n` (or more fingers of the same w/l per finger), gate on VBN. Its drain needs about 0.25 V.

## Signal levels

| Level | Where | Common mode | Swing per side |
|---|---|---|---|
| L1 | outputs of latches, buffers, fbmux, pi, clkin | VCC - 0.12 V | 0.24 V (0.8 mA into 300 ohm) |
| CKL | latch and divider clocks, after an emitter follower | VCC - 0.12 V - Vbe, about 1.5 V | at least 0.15 V |
| VTERM | pads, termination, CTLE input | 1.75 V | channel signal |

A latch's data pair takes L1, its clock pair CKL.

## Timing plan

All figures are at the clock pins of the latches, with CKD the 5 GHz data clock (200 ps period, UI 100 ps).

| Element | Clock | Samples or passes |
|---|---|---|
| latch D even | CKD, holds while CKD high | samples on the rising edge of CKD |
| latch D odd | CKD, holds while CKD low | samples on the falling edge |
| latch R even, odd | CKD, opposite phase to its latch D | decision valid 2 UI |
| latch E even, odd | CKE = CKD + 50 ps | edge sample 0.5 UI after its summer's data sample |
| edge retiming, two latches each | CKD | both edge streams valid in the data streams' window |
| fbmux | CKD | latch D even while CKD high, latch D odd while low |
| demux_cml first stage | 2.5 GHz from div2_cml | captures all four streams near 75 ps after CKD rises |
| demux_cmos outputs | 312.5 MHz CK312 | change on the falling edge of CK312, read on its rising edge |

A latch is transparent while CKP > CKN and holds while CKP < CKN.

## Tap polarity

The summer outputs `gain * IN - DT - IIR`: a 1 on its DT input (DTP > DTN) and a positive IIR input pull OUTP below OUTN.

## Junction areas

MOS instances give their diffusion explicitly from the kit's layout rule, with an end diffusion z1 = 0.34 um and a shared one z2 = 0.38 um. For one finger of width w: `as=ad=w*0.34u ps=pd=2*(w+0.34u)`. For ng fingers of width wf = w/ng, the outer ends are z1 and the inner diffusions z2, shared between neighbouring fingers.
