* buffer block testbench: gain, bandwidth, output level and stress

vcc vcc 0 {vdd}
iib vcc ib 100u

* pair base level
* Two npn diodes at 1.2 mA give 2 Vbe, the level of the input stage's node T. The
* converter puts its collectors 0.6 of the headroom below VCC and shifts them by 0.75 V.
it vcc t0 1.2m
xd1 t0 t0 t1 0 npn13G2 Nx=1
xd2 t1 t1 0 0 npn13G2 Nx=1
bbase base 0 v = 0.4*{vdd} + 0.6*v(t0) - 0.75

* differential drive through the converter's output impedance
vsp sp base dc 0 ac 0.5
vsn sn base dc 0 ac 0.5 180
rsp sp inp 65
rsn sn inn 65

xbuf inp inn outp outn vcc 0 ib buffer

* far-end terminations and pads
rlp vcc outp 50
rln vcc outn 50
clp outp 0 100f
cln outn 0 100f

* The direct Newton attempt at tt ended on a false operating point with the tail gates at
* -2e15 V once the cascode base hung on a sink; gmin stepping finds the right one.
.option noopiter

.control
op
let out_cm_v = v(vcc) - (v(outp) + v(outn))/2
let vce_q1 = v(xbuf.can) - v(xbuf.ea)
let vce_q2 = v(xbuf.cbn) - v(xbuf.eb)
let vce_q3 = v(outn) - v(xbuf.can)
let vce_q4 = v(outp) - v(xbuf.cbn)
let buf_vce_max_v = vecmax(vce_q1)
if vecmax(vce_q2) > buf_vce_max_v
  let buf_vce_max_v = vecmax(vce_q2)
end
if vecmax(vce_q3) > buf_vce_max_v
  let buf_vce_max_v = vecmax(vce_q3)
end
if vecmax(vce_q4) > buf_vce_max_v
  let buf_vce_max_v = vecmax(vce_q4)
end
let buf_vbc_max_v = v(inp) - v(xbuf.can)
if v(inn) - v(xbuf.cbn) > buf_vbc_max_v
  let buf_vbc_max_v = v(inn) - v(xbuf.cbn)
end
let tail_vds_v = v(xbuf.ea)
if v(xbuf.eb) < tail_vds_v
  let tail_vds_v = v(xbuf.eb)
end
let base_v = v(inp)
let buf_ma = -i(vcc)*1e3 - 1.2
print out_cm_v buf_vce_max_v buf_vbc_max_v tail_vds_v base_v buf_ma

ac dec 50 1e8 200e9
let gain = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
meas ac buf_gain find gain at=1e9
let half = buf_gain/sqrt(2)
meas ac bw when gain=half fall=last
let buf_bw_ghz = bw/1e9
let peak = vecmax(gain)/buf_gain
print buf_gain buf_bw_ghz peak
.endc
.end
