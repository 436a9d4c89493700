* two blocks with paralleled npn units, one lv switch
.subckt top a b c vdd gnd
xdrawn a b c gnd stage
xplain a b c gnd stage
xsw a vdd b gnd sg13_lv_nmos w=1u l=0.13u
xload vdd a gnd rppd w=2u l=5u
xsense a c gnd rsil w=4u l=28u b=0
xdummy gnd gnd gnd rppd w=1u l=2u
.ends top
.subckt stage c b e gnd
xq1a c b e gnd npn13G2 Nx=1
xq1b c b e gnd npn13G2 Nx=1
xq2 c2 b e gnd npn13G2 Nx=1
.ends stage
