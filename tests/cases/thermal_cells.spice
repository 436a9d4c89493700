* two levels with npn13G2 and a MOS, for the thermal hold generator
.subckt pair a b e gnd
xq1 a b e gnd npn13G2 Nx=1
xq2 a b e gnd npn13G2 Nx=1
xm1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt top in out vcc gnd
xp out in tail gnd pair
xq3 vcc out tail gnd npn13G2 Nx=1
.ends top
