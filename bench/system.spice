* system: supply ramp, reset, trim, then 25 Gb/s PRBS7 at 100 uApp

.include bench/fixture.spice
.include cells/tia.spice
.include generated/prbs7_data.spice

* supplies and reference ramp up together from 1 ns to 11 ns
.param t_vcc=1n t_logic=1n t_iref=1n t_ramp=10n t_vcc_rise=10n vcc_start=0 logic_start=0 iref_start=0

xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
xdata 0 pdj prbs7_data

* reset released once the supplies have settled
vrst rst_src 0 pwl(0 0 12n 0 12.02n {vdd_logic})
rrst rst_src rst_n 50
crst rst_n 0 5f

* trim clock, 500 MHz through 50 ohm with 20 ps edges
vclk clk_src 0 pulse(0 {vdd_logic} 0 20p 20p 980p 2n)
rclk clk_src clk 50
cclk clk 0 5f

* trim logic in Icarus
aadc [dec rst_n clk] [d_dec d_rst_n d_clk] to_logic
.model to_logic adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p)
asar [d_dec d_rst_n d_clk] [d_done d_strobe d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"] delay=10p
adac [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_strobe d_done]
+ [code0 code1 code2 code3 code4 code5 strobe done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=30p t_fall=30p)
cdone done 0 5f

.option method=gear reltol=1e-4 noopiter
.control
* XSPICE devices make ngspice cut trtol to 1, which halved every step during data. The default of 7
* gave the same code and offset and an eye within 0.02 % at tt.
set xtrtol=7
save v(outp) v(outn) v(done) v(vcc) v(vdd_logic) i(vcc) i(vlogic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* The 100 ps ceiling serves the ramp and the search. During data the 12 ps edges are breakpoints
* and the truncation-error control keeps the steps near 2 ps.
tran 10p 145.5n 0 100p
let logic_supply = vecmax(v(vdd_logic))

* dark offset just before data
let diff = v(outp) - v(outn)
meas tran offset_v avg diff from=125n to=129.5n
let offset_mv = abs(offset_v) * 1e3
let offset_signed_mv = offset_v * 1e3

* final code
let weight = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / logic_supply
meas tran code find weight at=129n

* power over the data window, both supplies
let supply = -v(vcc)*i(vcc) - v(vdd_logic)*i(vlogic)
meas tran power_w avg supply from=130n to=145.5n
let power_mw = power_w * 1e3
print offset_mv offset_signed_mv power_mw

wrdata eye.txt diff v(done)
.endc
