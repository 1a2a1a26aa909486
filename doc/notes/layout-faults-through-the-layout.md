# Circuit faults once the dfe is extracted

The circuit faults iir_switch_lv and dt_tap_polarity were patches to circuits/iir_filter.sp and
circuits/summer.sp. Once the dfe has its layout key, every bench that holds it simulates the
extraction of the GDS, which the patch does not touch, so the slip would never reach a bench,
and LVS would fail on the patched schematic besides. A fault whose row cannot fail is not caught.

## Fix

Each fault now patches the layout script as well, as a designer who drew a wrong schematic
faithfully would have, and its build remakes the GDS (`make layout`), so LVS matches in the
planted copy and the extraction carries the slip.

- iir_switch_lv: the plate switches are sg13_lv NMOS in iir_filter.sp, and the layout places the
  lv PCell with no thick oxide over the switch row. LVS of the planted copy matched, with 28
  more sg13_lv NMOS (343) and as many fewer sg13_hv NMOS in the extraction.
- dt_tap_polarity: the summer's DT pair with its collectors swapped would need a crossing in the
  summer's layout, so the slip moved one level up, to the same reversed polarity where the dfe
  wires latch R's outputs into the summers' DT inputs: swapped in circuits/dfe.sp and in the pin
  names of layout/dfe.py. The characterisation carries the reversed tap into the model as
  before.
