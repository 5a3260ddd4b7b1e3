# No-fill layers over the drawn core

The first fill control of ldo_ea drew the kit's no-fill layers for Activ, GatPoly and Metal1 to
Metal5 (1/23, 5/23, 8/23, 10/23, 30/23, 50/23, 67/23) over the input rows, the mirror and the
high-pass resistor, in a cell of their own. Two things went wrong, both on the working layout
before commit 7bee8f6.

- LVS failed: the extracted ldo_ea had no rsil and 23 NMOS devices that did not merge
  (`signoff run signoff/notaf_ldo_ea.toml --only drc,lvs,pex`). Magic reads Activ's no-fill back
  from GDS as an obstruction on its active plane, which also holds poly, so the obstruction
  replaced the gates and the resistor bodies under it.
- With Activ's no-fill kept off every device, DRC and LVS passed, but the extracted wiring
  capacitance fell from 249.3 fF to 179.2 fF, and GATE to DIODE from 3.42 fF to 0.47 fF
  (`signoff extract signoff/notaf_ldo_ea.toml ldo_ea`, one layer at a time: Metal1's no-fill
  alone took 33 fF, Metal2's 27 fF, Activ's 11 fF, GatPoly's about 3 fF with node shifts both
  ways). Magic reads each no-fill layer into an obstruction tile on the plane of its layer, and
  the extraction then finds no space between the wires to couple across.

Cause: the kit's Magic tech file turns each per-layer no-fill into an obstruction type on the
wiring planes, which the capacitance extraction treats as solid.

Fix: the drawn blocks block metal fill with Magic's fillblock type, which Magic writes as the
kit's NoMetFiller layer (160/0). The kit's fillers for Metal1 to TopMetal2 keep clear of it,
and it sits on Magic's comment plane, so the extraction is unchanged (249.35 fF with and
without it). Activ and GatPoly get no no-fill shape: their fill keeps 1.1 um from any gate,
contact or p+ tap and needs a 3.4 um square (Activ) or a 5 by 1.4 um bar (GatPoly), so none
fits inside the tap rings of the matched devices.
