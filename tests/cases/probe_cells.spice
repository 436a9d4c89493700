* two blocks with paralleled npn units, one lv switch
.subckt top a b c vdd gnd
xdrawn a b c gnd stage
xplain a b c gnd stage
xsw a vdd b gnd sg13_lv_nmos w=1u l=0.13u
.ends top
.subckt stage c b e gnd
xq1a c b e gnd npn13G2 Nx=1
xq1b c b e gnd npn13G2 Nx=1
xq2 c2 b e gnd npn13G2 Nx=1
.ends stage
