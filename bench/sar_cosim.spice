* trim_sar in Icarus through d_cosim, with the comparator and a stand-in chain

* The RTL is compiled from the project root beforehand:
*   iverilog -g2012 -o build/rtl/trim_sar.vvp rtl/trim_sar_cosim.sv rtl/trim_sar.sv
* The path below is relative to the root. Signoff sets ROOT to the root and runs
* the deck elsewhere, so the control block changes to ROOT before the run (the vvp
* is loaded at the first time point, not when the deck is read). For a hand run
* from the root, export ROOT as well to keep the lookup quiet.

.param offset_mv = 23.4

* supplies and bias
vcc vcc 0 {vdd}
vlogic vlogic 0 {vdd_logic}
iref vcc ib 100u

* clock and reset through 50 ohm, reset released at 10 ns
vclk clk_src 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10n 0 10.02n {vdd_logic})
rrst rst_src rst_n 50

* logic into and out of Icarus
aadc [dec_buf rst_n clk] [d_dec d_rst_n d_clk] to_logic
.model to_logic adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p)
* d_cosim takes each vector MSB first: in = {dec, rst_n, clk}, out = {done, strobe, code}
asar [d_dec d_rst_n d_clk] [d_done d_strobe d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sar
.model sar d_cosim simulation="ivlng" sim_args=["build/rtl/trim_sar.vvp"] delay=10p
adac [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_strobe d_done]
+ [code_raw0 code_raw1 code_raw2 code_raw3 code_raw4 code_raw5 strobe_raw done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=30p t_fall=30p)

* kit buffers at the logic boundary
xbuf0 code0 code_raw0 vlogic 0 sg13g2_buf_2
xbuf1 code1 code_raw1 vlogic 0 sg13g2_buf_2
xbuf2 code2 code_raw2 vlogic 0 sg13g2_buf_2
xbuf3 code3 code_raw3 vlogic 0 sg13g2_buf_2
xbuf4 code4 code_raw4 vlogic 0 sg13g2_buf_2
xbuf5 code5 code_raw5 vlogic 0 sg13g2_buf_2
xbufs strobe strobe_raw vlogic 0 sg13g2_buf_2
xbufd dec_buf dec vlogic 0 sg13g2_buf_1
* DAC switch gates, bench load
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f

* stand-in for the analog chain, bench only
* OUTP - OUTN = offset - 2 mV per code step + 1 mV, settling with 1 ns.
bdiff diff_raw 0 v={offset_mv}*1m + 1m - 2m*(v(code0) + 2*v(code1) + 4*v(code2)
+ + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(vlogic)
rsettle diff_raw diff 1k
csettle diff 0 1p
boutp outp_src 0 v=v(vcc)-0.15+0.5*v(diff)
boutn outn_src 0 v=v(vcc)-0.15-0.5*v(diff)
routp outp_src outp 25
routn outn_src outn 25

xcmp outp outn strobe dec vcc vlogic 0 ib comparator

* normalised logic levels for the measures
bdone done_n 0 v=v(done)/v(vlogic)

.option method=gear reltol=1e-4
.control
setcs root = "$ROOT"
strcmp unset "$root" ""
if $unset <> 0
  cd $root
end

save v(diff) v(done_n) v(strobe) v(dec) v(vlogic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20p 120n

meas tran tdone when v(done_n)=0.5 rise=1
let done_ns = (tdone - 10n)*1e9
let bits = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/v(vlogic)
let code = floor(bits[length(bits)-1] + 0.5)
let residual_mv = v(diff)[length(v(diff))-1]*1e3

echo "code = $&code"
echo "residual_mv = $&residual_mv"
echo "done_ns = $&done_ns"
.endc
.end
