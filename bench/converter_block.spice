* converter block testbench: gain, bandwidth, levels and stress with signal

vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}

* node T stand-in
* Two npn diodes at 1.2 mA give 2 Vbe, the level of the input stage's node T at
* every corner. The replica level is the same, through the same source resistance.
it vcc t0 1.2m
xd1 t0 t0 t1 0 npn13G2 Nx=1
xd2 t1 t1 0 0 npn13G2 Nx=1
et ts 0 t0 0 1
er rs 0 t0 0 1
vsig ts tsig dc 0 ac 1
rts tsig t 50
rrs rs ref 50

* bias currents, ih tracks the headroom
ibc vcc ibc 100u
bih vcc ih i = 100u*(v(vcc) - v(t0))/0.74
ibb vcc ibb 100u
ibd vcc ibd 100u

xconv t ref cp cn outp outn vcc 0 ih ibc converter

* load: buffer with pads and far-end terminations
xbuf outp outn padp padn vcc 0 ibb buffer
rlp vcc padp 50
rln vcc padn 50
clp padp 0 100f
cln padn 0 100f

* DAC at mid code
vd5 d5 0 {vdd_logic}
xdac cp cn 0 0 0 0 0 d5 vcc vdl 0 ibd dac

.control
op
let cp_v = v(cp)
let cn_v = v(cn)
let t_v = v(t)
let ref_v = v(ref)
let outp_v = v(outp)
let outn_v = v(outn)
let padp_v = v(padp)
let padn_v = v(padn)
let tail_vds_v = v(xconv.tail)
let cbase_v = v(xconv.cbase)
print cbase_v
print t_v ref_v cp_v cn_v outp_v outn_v padp_v padn_v tail_vds_v

* stress over a 150 mVpp swing of T
dc vsig -0.075 0.075 0.005
let vce_a = v(xconv.ca) - v(xconv.tail)
let vce_b = v(xconv.cb) - v(xconv.tail)
let vce_c = v(cp) - v(xconv.ca)
let vce_d = v(cn) - v(xconv.cb)
let vbc_a = v(t) - v(xconv.ca)
let vbc_b = v(xconv.reff) - v(xconv.cb)
let vbc_c = v(xconv.cbase) - v(cp)
let vbc_d = v(xconv.cbase) - v(cn)
let pair_vce_max_v = vecmax(vce_a)
if vecmax(vce_b) > pair_vce_max_v
  let pair_vce_max_v = vecmax(vce_b)
end
let cascode_vce_max_v = vecmax(vce_c)
if vecmax(vce_d) > cascode_vce_max_v
  let cascode_vce_max_v = vecmax(vce_d)
end
let pair_vbc_max_v = vecmax(vbc_a)
if vecmax(vbc_b) > pair_vbc_max_v
  let pair_vbc_max_v = vecmax(vbc_b)
end
let cascode_vbc_max_v = vecmax(vbc_c)
if vecmax(vbc_d) > cascode_vbc_max_v
  let cascode_vbc_max_v = vecmax(vbc_d)
end
let conv_vce_max_v = pair_vce_max_v
if cascode_vce_max_v > conv_vce_max_v
  let conv_vce_max_v = cascode_vce_max_v
end
let conv_vbc_max_v = pair_vbc_max_v
if cascode_vbc_max_v > conv_vbc_max_v
  let conv_vbc_max_v = cascode_vbc_max_v
end
print pair_vce_max_v cascode_vce_max_v pair_vbc_max_v cascode_vbc_max_v
print conv_vce_max_v conv_vbc_max_v

ac dec 50 1e7 200e9
let gain = abs(v(outp) - v(outn)) / abs(v(t))
meas ac conv_gain find gain at=1e9
let half = conv_gain/sqrt(2)
meas ac bw when gain=half fall=last
let conv_bw_ghz = bw/1e9
let conv_peak_db = db(vecmax(gain)/conv_gain)
let gain_lf = gain[0]/conv_gain
print conv_gain conv_bw_ghz conv_peak_db gain_lf
.endc
.end
