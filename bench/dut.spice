* dut: the IP with the code held at mid scale (100000)
xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd_logic}
vstrobe strobe 0 0
cdec dec 0 2f
