# Ports, rails and channels of the dfe

Each sub-block was asked for full-width Metal3 supply straps on its top and bottom edges and
Metal3 port boxes touching the same edges, which cannot both hold. tap_dac notched its VSS rail
round each bottom port and bridged the port under the rails on Metal2. fbmux, iir_driver,
iir_filter and summer keep a 0.8 to 1 um band of port boxes at the outline and start their
strap 0.3 um inside it, with the port wires passing under the strap on Metal2.

Assembling the dfe met two more clashes, both found before the first extraction by laying out
the coordinates of every rail and wire end:

- The Metal3 entries of the IIR wires into the even summer (at 15.5 and 19.06 um above its
  lower edge) overlapped the iir_driver's VCC rail where the rail runs out to the channel strap.
  The summers sit 2 um lower than the top of fbmux, which leaves 0.84 um between them.
- With a 10 um channel the filter's VDD rail, on its way to the VDD strap, crossed the corner of
  the even DT tap_dac, whose VSS rail reaches 1.6 um past the summer's edge. The channel is
  14 um, with VDD nearest the summer and the IIR wires nearest the middle column, so no rail
  extension meets a neighbouring block or an IIR wire on its own metal (the rails on Metal3 pass
  under the IIR wires' Metal4).

The first extraction of the assembled block matched the schematic, and the kit's DRC deck found
no violation.
