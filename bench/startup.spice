* startup: input stage and replica while the supplies and the reference ramp up together, dark
.include bench/fixture.spice
.include cells/tia.spice

* the system testbench's ramp: every supply and IREF from 1 ns to 11 ns
.param t_vcc=1n t_logic=1n t_iref=1n t_ramp=10n t_vcc_rise=10n vcc_start=0 logic_start=0 iref_start=0

* code lines follow the logic supply: mid code, strobe low
xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 vdd_logic 0
vstrobe strobe 0 0
cdec dec 0 2f
iph 0 pdj dc 0

* ringing detector
* The probe passes ringing near 48 GHz at 96 % of its amplitude and a 1 GHz tone at 1 %, so the
* rise of F and FR with the supply hardly shows.
.include bench/ringing_probe.spice
xringf xdut.f hf ringing_probe
xringr xdut.fr hr ringing_probe

.option method=gear reltol=1e-4
.control
save v(hf) v(hr) v(xdut.vcas)
tran 10p 30n 0 100p
let ahf = abs(v(hf))
let ahr = abs(v(hr))
meas tran ring_f_v max ahf from=1n to=30n
meas tran ring_fr_v max ahr from=1n to=30n
let ring_mv = 1e3*max(ring_f_v, ring_fr_v)
meas tran vcas_up when v(xdut.vcas)=1.2 rise=1
let vcas_up_ns = vcas_up*1e9
echo "ring_mv = $&ring_mv"
echo "vcas_up_ns = $&vcas_up_ns"
.endc
