* ramp: device voltages while the supplies come up, VCC first and then VDD_LOGIC first, IREF late

.include bench/fixture.spice
.include cells/tia.spice

* VCC first: VCC from 1 ns over 30 ns, the datasheet's shortest rise, then VDD_LOGIC from 40 ns
* and IREF from 80 ns, each over 10 ns
.param t_vcc=1n t_logic=40n t_iref=80n t_ramp=10n t_vcc_rise=30n vcc_start=0 logic_start=0 iref_start=0

* the logic's outputs follow its own supply: mid code, strobe low
xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 vdd_logic 0
vstrobe strobe 0 0
iph 0 pdj dc 0
cdec dec 0 2f

.option method=gear reltol=1e-4

* The fastest edges are the 10 ns ramps, so a 500 ps ceiling gives each at least 20 steps.
.control
tran 10p 120n 0 500p
.endc
.include generated/probes_stress.spice

.control
alterparam t_vcc=40n
alterparam t_logic=1n
reset
tran 10p 120n 0 500p
.endc
.include generated/probes_stress.spice
