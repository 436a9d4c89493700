* dac sweep testbench: converter, buffer and dac, output offset over all codes

vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}

* node T and replica stand-in, same level on both inputs
it vcc t0 1.2m
xd1 t0 t0 t1 0 npn13G2 Nx=1
xd2 t1 t1 0 0 npn13G2 Nx=1
et ts 0 t0 0 1
er rs 0 t0 0 1
rts ts t 50
rrs rs ref 50

* bias currents from the bias block, so that the DAC's feed follows temperature as in the IP
iref vcc iref dc 100u
xbias iref vcc 0 0 ibc ih ibb ibd 0 vcas bias

xconv t ref cp cn cvp cvn vcc 0 ih ibc converter
xbuf cvp cvn outp outn vcc 0 ibb buffer
xdac cp cn d0 d1 d2 d3 d4 d5 vcc vdl 0 ibd dac

* far-end terminations and pads
rlp vcc outp 50
rln vcc outn 50
clp outp 0 100f
cln outn 0 100f

* code inputs
* One swept source holds the code and each bit is 0 or VDD_LOGIC.
vcode code 0 0
bd0 d0 0 v = v(vdl)*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
bd1 d1 0 v = v(vdl)*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bd2 d2 0 v = v(vdl)*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bd3 d3 0 v = v(vdl)*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bd4 d4 0 v = v(vdl)*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
bd5 d5 0 v = v(vdl)*(floor(v(code)/32 + 0.01) - 2*floor(v(code)/64 + 0.01))

.control
op
let dac_ma = -i(vcc)*1e3

dc vcode 0 63 1
let offset_mv = (v(outp) - v(outn))*1e3
let steps = offset_mv[0,62] - offset_mv[1,63]
let dac_range_mv = offset_mv[0] - offset_mv[63]
let dac_lsb_mv = dac_range_mv/63
let dac_mid_offset_mv = offset_mv[32]
let dac_half_step_mv = offset_mv[32] - (offset_mv[31] + offset_mv[32])/2
let dac_dnl_max_lsb = vecmax(abs(steps/dac_lsb_mv - 1))
let dac_monotonic = 1
if vecmin(steps) <= 0
  let dac_monotonic = 0
end
let hp_max = vecmax(v(xdac.hp))
let hn_max = vecmax(v(xdac.hn))
let dac_lv_max_v = hp_max
if hn_max > dac_lv_max_v
  let dac_lv_max_v = hn_max
end
let code0_mv = offset_mv[0]
let code63_mv = offset_mv[63]
print dac_range_mv dac_lsb_mv dac_mid_offset_mv dac_half_step_mv dac_dnl_max_lsb dac_monotonic dac_lv_max_v code0_mv code63_mv
.endc
.end
