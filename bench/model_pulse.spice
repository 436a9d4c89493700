* model_pulse: single-bit photocurrent pulse on the chain, devices free to heat, for the model fit
* The model bench adds the photocurrent source iph from 0 to pdj.

xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec tia
vstrobe strobe 0 0
cdec dec 0 2f

* DAC at code 100000
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd_logic}

* A unit npn13G2 beside the chain, biased on its own, for the thermal time constant as ngspice
* applies it: its VBIC setup raises any cth under 1 pJ/K to 1 pJ/K.
vunitc unitc 0 1.2
iunitb 0 unitb 2u
xunit unitc unitb 0 0 npn13G2 nx=1

* as in the model_chain deck, for the operating point at ss_hot
.option itl1=300 noopiter
.nodeset v(xdut.xbias.hd1)=0.8 v(xdut.xbias.hd2)=1.6

.control
save v(outp) v(outn)
* The bit ends by 86 ps and the chain has settled within 0.1 % by 400 ps. A 2 ps ceiling keeps
* the cursors within 0.1 % of a 1 ps run.
tran 0.5p 400p 0 2p
let v_out = v(outp) - v(outn)
wrdata model_pulse.txt v_out
let unit_tau_s = @xunit:npn13g2_nx_vbic[rth] * @xunit:npn13g2_nx_vbic[cth]
print unit_tau_s
.endc
