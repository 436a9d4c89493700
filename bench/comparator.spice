* comparator: input-referred offset, decision delay and lv terminal voltages

* supplies and bias
vcc vcc 0 {vdd}
vlogic vlogic 0 {vdd_logic}
iref vcc ib 100u

* inputs at the output common mode, 25 ohm like the terminated outputs
* The differential ramp runs up from -8 mV to +8 mV and back at 0.2 mV per
* strobe. Before it, two strobes at +8 mV and one at -8 mV give the delay figure.
vdiff diff 0 pwl(0 8m 4n 8m 4.1n -8m 12n -8m 172n 8m 174n 8m 334n -8m)
bsrcp srcp 0 v=v(vcc)-0.15+0.5*v(diff)
bsrcn srcn 0 v=v(vcc)-0.15-0.5*v(diff)
rsrcp srcp inp 25
rsrcn srcn inn 25

* strobe through 50 ohm, 500 MHz
* Three strobes are left out after the step to -8 mV, so the delay is taken
* with the preamplifier settled.
vclk clk_free 0 pulse(0 {vdd_logic} 1n 20p 20p 0.98n 2n)
bclk clk 0 v=v(clk_free)*((time < 3.5n) + (time > 10.5n))
rclk clk strobe 50

xcmp inp inn strobe dec vcc vlogic 0 ib comparator
xload decbuf dec vlogic 0 sg13g2_buf_1

* normalised logic levels for the measures
bstrobe strobe_n 0 v=v(strobe)/v(vlogic)
bdec dec_n 0 v=v(dec)/v(vlogic)

.option method=gear reltol=1e-4
.control
save v(diff) v(strobe_n) v(dec_n) v(strobe) v(dec) v(vlogic) v(vcc) i(vcc) i(vlogic) v(ib) v(inp) v(inn)
save v(xcmp.clk) v(xcmp.clkb) v(xcmp.ln) v(xcmp.lp) v(xcmp.o1) v(xcmp.o2) v(xcmp.q) v(xcmp.qb) v(xcmp.reset) v(xcmp.set) v(xcmp.sqbs) v(xcmp.sqs) v(xcmp.tail) v(xcmp.x1) v(xcmp.x2)
tran 20p 336n

* decision delay at 8 mV of overdrive, the third strobe
meas tran tdelay trig v(strobe_n) val=0.5 rise=3 targ v(dec_n) val=0.5 fall=1
let cmp_delay_ps = tdelay*1e12

* threshold on the way up, then on the way down
* The strobe that flipped dec is the last one before the crossing. Its
* differential input and the one a strobe earlier straddle the threshold.
meas tran tup when v(dec_n)=0.5 rise=1 from=12n
meas tran tdown when v(dec_n)=0.5 fall=1 from=174n
let kup = floor((tup - 1n)/2n)
let kdown = floor((tdown - 1n)/2n)
let vup = -8 + 16*((1n + 2n*kup) - 12n)/160n - 0.1
let vdown = 8 - 16*((1n + 2n*kdown) - 174n)/160n + 0.1
let cmp_offset_mv = 0.5*(vup + vdown)
let cmp_offset_abs_mv = abs(cmp_offset_mv)
let cmp_hysteresis_mv = vup - vdown

* supply currents over the ramps
meas tran ivcc avg i(vcc) from=12n to=334n
meas tran ilogic avg i(vlogic) from=12n to=334n
let cmp_ivcc_ma = -ivcc*1e3
let cmp_ilogic_ua = -ilogic*1e6

* largest voltage across any two terminals of an lv device
let lv = 0
let lv = 0.5*(lv + vecmax(abs(v(dec))) + abs(lv - vecmax(abs(v(dec)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe))) + abs(lv - vecmax(abs(v(strobe)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clk))) + abs(lv - vecmax(abs(v(xcmp.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clkb))) + abs(lv - vecmax(abs(v(xcmp.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.ln))) + abs(lv - vecmax(abs(v(xcmp.ln)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.lp))) + abs(lv - vecmax(abs(v(xcmp.lp)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o1))) + abs(lv - vecmax(abs(v(xcmp.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o2))) + abs(lv - vecmax(abs(v(xcmp.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.q))) + abs(lv - vecmax(abs(v(xcmp.q)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.qb))) + abs(lv - vecmax(abs(v(xcmp.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.reset))) + abs(lv - vecmax(abs(v(xcmp.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.set))) + abs(lv - vecmax(abs(v(xcmp.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.tail))) + abs(lv - vecmax(abs(v(xcmp.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.x1))) + abs(lv - vecmax(abs(v(xcmp.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.x2))) + abs(lv - vecmax(abs(v(xcmp.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(dec)-v(vlogic))) + abs(lv - vecmax(abs(v(dec)-v(vlogic)))))
let lv = 0.5*(lv + vecmax(abs(v(dec)-v(xcmp.qb))) + abs(lv - vecmax(abs(v(dec)-v(xcmp.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe)-v(vlogic))) + abs(lv - vecmax(abs(v(strobe)-v(vlogic)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe)-v(xcmp.clkb))) + abs(lv - vecmax(abs(v(strobe)-v(xcmp.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.clk))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.clkb))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.o1))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.o2))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.q))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.q)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.qb))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.reset))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.set))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.set)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.sqbs))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic)-v(xcmp.sqs))) + abs(lv - vecmax(abs(v(vlogic)-v(xcmp.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clk)-v(xcmp.clkb))) + abs(lv - vecmax(abs(v(xcmp.clk)-v(xcmp.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clk)-v(xcmp.o1))) + abs(lv - vecmax(abs(v(xcmp.clk)-v(xcmp.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clk)-v(xcmp.o2))) + abs(lv - vecmax(abs(v(xcmp.clk)-v(xcmp.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.clk)-v(xcmp.tail))) + abs(lv - vecmax(abs(v(xcmp.clk)-v(xcmp.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.ln)-v(xcmp.tail))) + abs(lv - vecmax(abs(v(xcmp.ln)-v(xcmp.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.ln)-v(xcmp.x2))) + abs(lv - vecmax(abs(v(xcmp.ln)-v(xcmp.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.lp)-v(xcmp.tail))) + abs(lv - vecmax(abs(v(xcmp.lp)-v(xcmp.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.lp)-v(xcmp.x1))) + abs(lv - vecmax(abs(v(xcmp.lp)-v(xcmp.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o1)-v(xcmp.o2))) + abs(lv - vecmax(abs(v(xcmp.o1)-v(xcmp.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o1)-v(xcmp.set))) + abs(lv - vecmax(abs(v(xcmp.o1)-v(xcmp.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o1)-v(xcmp.x1))) + abs(lv - vecmax(abs(v(xcmp.o1)-v(xcmp.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o1)-v(xcmp.x2))) + abs(lv - vecmax(abs(v(xcmp.o1)-v(xcmp.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o2)-v(xcmp.reset))) + abs(lv - vecmax(abs(v(xcmp.o2)-v(xcmp.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o2)-v(xcmp.x1))) + abs(lv - vecmax(abs(v(xcmp.o2)-v(xcmp.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.o2)-v(xcmp.x2))) + abs(lv - vecmax(abs(v(xcmp.o2)-v(xcmp.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.q)-v(xcmp.qb))) + abs(lv - vecmax(abs(v(xcmp.q)-v(xcmp.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.q)-v(xcmp.reset))) + abs(lv - vecmax(abs(v(xcmp.q)-v(xcmp.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.q)-v(xcmp.sqbs))) + abs(lv - vecmax(abs(v(xcmp.q)-v(xcmp.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.q)-v(xcmp.sqs))) + abs(lv - vecmax(abs(v(xcmp.q)-v(xcmp.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.qb)-v(xcmp.set))) + abs(lv - vecmax(abs(v(xcmp.qb)-v(xcmp.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.qb)-v(xcmp.sqbs))) + abs(lv - vecmax(abs(v(xcmp.qb)-v(xcmp.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.qb)-v(xcmp.sqs))) + abs(lv - vecmax(abs(v(xcmp.qb)-v(xcmp.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.reset)-v(xcmp.sqs))) + abs(lv - vecmax(abs(v(xcmp.reset)-v(xcmp.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.set)-v(xcmp.sqbs))) + abs(lv - vecmax(abs(v(xcmp.set)-v(xcmp.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.tail)-v(xcmp.x1))) + abs(lv - vecmax(abs(v(xcmp.tail)-v(xcmp.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xcmp.tail)-v(xcmp.x2))) + abs(lv - vecmax(abs(v(xcmp.tail)-v(xcmp.x2)))))
let cmp_lv_max_v = lv

echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_offset_abs_mv = $&cmp_offset_abs_mv"
echo "cmp_hysteresis_mv = $&cmp_hysteresis_mv"
echo "cmp_delay_ps = $&cmp_delay_ps"
echo "cmp_ivcc_ma = $&cmp_ivcc_ma"
echo "cmp_ilogic_ua = $&cmp_ilogic_ua"
echo "cmp_lv_max_v = $&cmp_lv_max_v"
.endc
.end
