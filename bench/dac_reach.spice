* dac reach: dark offset at both end codes
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0
* Some mismatch samples stall their operating point in the headroom current's diodes, one in 50
* at tt and at ff_hot with the default options. The tighter tolerance and a starting guess on the
* two diodes settle them.
.option method=gear reltol=1e-4 itl1=300
* Newton from the starting guess never converges here, so the operating points go straight to gmin
* stepping. That halved the run time and gave the same figures.
.option noopiter
.nodeset v(xdut.xbias.hd1)=0.8 v(xdut.xbias.hd2)=1.6

.control
alter vcode5 dc = 0
op
let offset_code0_mv = (v(outp) - v(outn)) * 1e3
let logic_high = v(vdd_logic)
set high = "$&logic_high"
print offset_code0_mv

alter vcode0 dc = $high
alter vcode1 dc = $high
alter vcode2 dc = $high
alter vcode3 dc = $high
alter vcode4 dc = $high
alter vcode5 dc = $high
op
let offset_code63_mv = (v(outp) - v(outn)) * 1e3

* reach left beyond zero on the weaker side
let reach_margin_mv = op1.offset_code0_mv
if -offset_code63_mv < reach_margin_mv
  let reach_margin_mv = -offset_code63_mv
end
print offset_code63_mv reach_margin_mv
.endc
