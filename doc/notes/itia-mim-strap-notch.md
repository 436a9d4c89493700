# TopMetal1 strap to the tap bypass

The strap that joins T to the top plate of the 20 um tap bypass failed DRC with TM1.a (TopMetal1
width 1.64 um) at (110.285, 21.275). The strap was placed 1 um in from the capacitor's corner,
on the assumption that the top plate covers the MIM as it does on the 10 um cells. The kit's cmim
cell insets TopMetal1 by 0.55 um on a 20 um plate (and extends it by 0.04 um on a 10 um one), so
the strap stood 0.37 um proud of the plate's edge and left a narrow step.

The script now reads the plate's TopMetal1 box from the placed cell and lines the strap up with
its edge, on every capacitor.
