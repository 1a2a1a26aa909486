# Measurement test cases

The tests' raw files are not committed: the test session runs `make_raw.sh OUTDIR` once with ngspice 45 and the decks here, and reads them from that folder. hier.sp loads the kit's typical MOS and resistor models from `$PDK_ROOT`, which ngspice expands in the `.lib` path.

| Raw file | Deck | Contents |
|---|---|---|
| rc.raw | rc.sp | binary: operating point, transient and .ac of an RC low-pass loaded by 1 kohm |
| rc_ascii.raw | rc.sp | the same plots in ASCII (`SPICE_ASCIIRAWFILE=1`) |
| hier.raw | hier.sp with hier_cells.sp | transient of a two-level hierarchy of sg13_lv inverters, for the node names of a flattened deck |

The RC low-pass has a time constant of 0.5 ns (1 kohm in parallel with 1 kohm, 1 pF) and settles to half its input. In hier_cells.sp, names are in mixed case and the lines use continuations, `$` and `;` comments and parameters, as our circuit files may.
