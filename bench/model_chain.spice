* model_chain: the chain's responses, DAC codes and the comparator's threshold, for the model fit
* The model bench adds the photocurrent source iph from 0 to pdj, with AC 1.

* a zero-volt source in series with IN reads the stage's input current
vstage in in_stage 0
xdut in_stage outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
vstrobe strobe 0 0
cdec dec 0 2f

* code pins, set by alter in the control block
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd_logic}

* a second comparator, driven at the chain's output common mode through 25 ohm
* Its preamplifier's last stage is read with the latch precharged; the latch's own
* offset, divided by four stages of gain, is left out.
icmp vcc ibcmp 100u
vdiff diff 0 0
bsrcp srcp 0 v = (v(outp) + v(outn))/2 + 0.5*v(diff)
bsrcn srcn 0 v = (v(outp) + v(outn))/2 - 0.5*v(diff)
rsrcp srcp cinp 25
rsrcn srcn cinn 25
xcmp cinp cinn 0 cdec vcc vdd_logic 0 ibcmp comparator
ccdec cdec 0 2f

* Each DAC code gets an operating point of its own. A DC sweep over the codes, each point started
* from the last, stalled in the headroom current's diodes at ss_hot. As in the dac_reach testbench,
* the operating points go straight to gmin stepping from a guess on those diodes.
.option itl1=300 noopiter
.nodeset v(xdut.xbias.hd1)=0.8 v(xdut.xbias.hd2)=1.6

.control
op

* stage responses
ac dec 40 1e6 2e11
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=1e9
let corner = zt_dbohm - 3
meas ac bw_hz when zt=corner fall=1 from=1e9
let chain_bw_ghz = bw_hz/1e9
print chain_bw_ghz
let i_stage = vstage#branch
let v_t = v(xdut.t)
let v_conv = v(xdut.mp) - v(xdut.mn)
let v_out = v(outp) - v(outn)
wrdata model_ac.txt v(in) i_stage v_t v_conv v_out

* DC slope with the devices free to heat, which the held AC run leaves out
dc iph -2u 2u 2u
let chain_zt_dc_ohm = ((v(outp) - v(outn))[2] - (v(outp) - v(outn))[0]) / 4u
print chain_zt_dc_ohm

* comparator preamplifier around zero input, at code 100000
dc vdiff -2m 2m 0.5m
let v_pre = v(xcmp.o4p) - v(xcmp.o4n)
wrdata model_cmp.txt v_pre

* DAC near balance: 100000, 011111, then 100000 with each of bits 0 to 4 set as well
let logic_high = v(vdd_logic)[0]
set high = "$&logic_high"
op
let dac_level_0 = v(outp) - v(outn)
print dac_level_0
alter vcode5 dc = 0
alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
alter vcode4 dc = $high
op
let dac_level_1 = v(outp) - v(outn)
print dac_level_1
alter vcode5 dc = $high
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
op
let dac_level_2 = v(outp) - v(outn)
print dac_level_2
alter vcode0 dc = 0
alter vcode1 dc = $high
op
let dac_level_3 = v(outp) - v(outn)
print dac_level_3
alter vcode1 dc = 0
alter vcode2 dc = $high
op
let dac_level_4 = v(outp) - v(outn)
print dac_level_4
alter vcode2 dc = 0
alter vcode3 dc = $high
op
let dac_level_5 = v(outp) - v(outn)
print dac_level_5
alter vcode3 dc = 0
alter vcode4 dc = $high
op
let dac_level_6 = v(outp) - v(outn)
print dac_level_6
.endc
