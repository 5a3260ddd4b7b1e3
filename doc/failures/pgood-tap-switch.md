# Power-good comparator with switched taps

The first ldo_pgood switched PGR and PGF onto one input with hv NMOS switches driven by its
own output. At the switching point both switches sat in subthreshold, the input floated, and
CMP stuck at mid-rail.

Cause: the decision fed back through the very switches that were changing, and for a while
neither held the input.

Fix: two input pairs, one on PGR and one on PGF, share the mirror, and the decision steers the
1 uA tail between them. No tap is ever left floating, and each tap carries gate load only.
