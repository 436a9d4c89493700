* trim: from the operating point, reset, trim, then the offset held for 5 ns

.include bench/fixture.spice
.include cells/tia.spice

xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
iph 0 pdj dc 0

* reset released at 5 ns; DONE rises 48 clocks later, near 100 ns
vrst rst_src 0 pwl(0 0 5n 0 5.02n {vdd_logic})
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
* XSPICE devices make ngspice cut trtol to 1. The default of 7 gave the same code and offsets.
set xtrtol=7
save v(outp) v(outn) v(done) v(vdd_logic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* Clock and strobe edges are breakpoints and the truncation-error control follows the latch, so a
* 250 ps ceiling suits the 2 ns clock. It gave the same code and offsets within 2 uV of a 10 ps one.
tran 10p 114n 0 250p
let logic_supply = vecmax(v(vdd_logic))

let diff = v(outp) - v(outn)
let logic_level = v(done) / logic_supply
meas tran done_at when logic_level=0.5 rise=1
let done_ns = done_at * 1e9

* before trim: mid code, under reset
meas tran raw_v avg diff from=3n to=5n
let offset_raw_mv = abs(raw_v) * 1e3
let offset_raw_signed_mv = raw_v * 1e3

* after trim: the last 5 ns, which must start after done
meas tran trimmed_v avg diff from=109n to=114n
let offset_mv = abs(trimmed_v) * 1e3
let offset_signed_mv = trimmed_v * 1e3
let settled_margin_ns = 109 - done_ns

let weight = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / logic_supply
meas tran code find weight at=113n
print offset_mv offset_raw_mv offset_signed_mv offset_raw_signed_mv done_ns settled_margin_ns
.endc
