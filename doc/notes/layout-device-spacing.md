# Spacing of npn13G2 and rppd in SG13G2

The summer and fbmux failed DRC on rules between the kit's own devices, which their PCells and
the npn13G2 cell do not keep against their neighbours.

- npnG2.d1: rppd poly must stay 0.9 um from the npn13G2 TRANS layer (26/0), which reaches
  2.88 um above the cell's origin, well inside its ring. A load resistor drawn straight over an
  npn failed by 10 nm. The load row was raised.
- pSD.b: the npn ring's pSD reaches 0.2 um beyond its Activ and an rppd's pSD 0.61 um below its
  body, and two pSD shapes must be 0.31 um apart or overlap. Two npn cells 0.3 um apart fail the
  same rule. Neighbouring npn cells now abut at a 6.7 um pitch (their rings become one p+ grid) or
  stand at least 0.31 um apart, and one pSD box bridges the summer's two npn rows and the tie row
  between them.
- EXTB.b, EXTB.c and Sal.b: rppd bodies 0.6 um apart fail, because their EXTBlock and SalBlock
  end 0.2 um apart. At 0.3 um they merge and pass; otherwise they must be at least 0.82 um apart.
- Sal.d: two rppd pieces side by side whose lengths differ by 10 nm fail. Every piece of an
  array has one length. The summer's 180.1 um divider legs are nine pieces of 20.01 um
  (180.09 um, within LVS's 1%), because 180.1/9 is off the 5 nm grid.

The extra heads of the nine-piece legs add about 1.1 kohm (1.2%) to 93.6 kohm, which moves the
DT base shift by under 2 mV.
