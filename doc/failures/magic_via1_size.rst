Via1 drawn too small in Magic
=============================

A via1 painted in ``sar_comp`` as a 0.19 um square, the size of the cut itself, gave no cut at
all in the GDS, and LVS of the whole core showed five nets open. Magic's GDS output for the kit
(``ihp-sg13g2-cifout.tech``, ``squares-grid 5 190 220``) places 0.19 um cuts with a 5 nm border
inside the painted via area, so a square under 0.2 um holds no cut. Magic's own DRC does not
flag it, because the painted via is a legal contact area to Magic.

Every via1 in the layout scripts is now drawn at 0.2 um or more (``sar_comp_via1`` paints
0.2 um squares). Via2 and via3 have the same rule in that file and are drawn at 0.2 um as well.
