# Implant layers of the comparator's filter resistor

The held reference of ldo_pgood is filtered by an rhigh resistor (XHOLD_FILTER). The kit's
Magic generator draws it, but Magic's GDS of that cell has no nSD (7/0) and no EXTBlock
(111/0): a cell with only the generated rhigh, written with `gds write`, held pSD, SalBlock,
GatPoly, PolyRes, contacts and Metal1 and nothing on those two layers. Magic's GDS reading
recognises rhigh only where PolyRes lies under EXTBlock, SalBlock, pSD and nSD (its cifinput
rules), so without them the resistor could not be extracted as rhigh for LVS.

Cause: the cifoutput rules of the kit's Magic tech file that derive NSD and EXTBLOCK from the
rhigh body give nothing in this Magic (8.3.629); the same holds for a body painted by hand.

Fix: the layout script writes the two rectangles (the resistor's poly grown by 0.18 um, as the
rules intend) into a small GDS file of its own, reads it with `gds readonly true` and places it
over the resistor, so Magic copies them into every GDS that it writes. The sign-off tool's DRC
and LVS of ldo_pgood then pass with the four segments extracted as rhigh, 0.5 um by 18.5 um each.
