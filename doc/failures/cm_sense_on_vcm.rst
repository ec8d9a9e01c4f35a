CM sense attenuator loaded vcm
==============================

One attempt to lower the CM loop gain attenuated the sense node toward vcm with 75 kohm and 3.8 pF.
vcm comes from a 100 kohm divider with 4 pF, so the attenuator dragged vcm along with the output
common mode, and the CMFB reference gate followed the signal that it should compare against.
``int1_loop`` at tt gave ``pm_cm_deg`` = 38 on the schematic.

The attenuator was removed, and the CM loop gain is now set by degenerating the CMFB pair. Nothing
in OTA1 draws current or charge from vcm.
