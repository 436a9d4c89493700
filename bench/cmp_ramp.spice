* comparator: lv terminal voltages while the supplies and bias come up in either order

* VCC first (a), VDD_LOGIC first (b), bias late in both
* Supplies ramp in 100 ns, 100 ns apart, and IREF arrives 100 ns after the second.
* Strobe stays low because reset holds the trim logic until everything has settled.
vcc_a vcc_a 0 pwl(0 0 10n 0 110n {vdd})
vlogic_a vlogic_a 0 pwl(0 0 210n 0 310n {vdd_logic})
iref_a vcc_a ib_a pwl(0 0 410n 0 420n 100u)
vcc_b vcc_b 0 pwl(0 0 210n 0 310n {vdd})
vlogic_b vlogic_b 0 pwl(0 0 10n 0 110n {vdd_logic})
iref_b vcc_b ib_b pwl(0 0 410n 0 420n 100u)

* inputs on 50 ohm loads to VCC, like the outputs
rinp_a vcc_a inp_a 50
rinn_a vcc_a inn_a 50
rinp_b vcc_b inp_b 50
rinn_b vcc_b inn_b 50

* strobe held low through 50 ohm
rstrobe_a strobe_a 0 50
rstrobe_b strobe_b 0 50

xa inp_a inn_a strobe_a dec_a vcc_a vlogic_a 0 ib_a comparator
xb inp_b inn_b strobe_b dec_b vcc_b vlogic_b 0 ib_b comparator
xload_a decbuf_a dec_a vlogic_a 0 sg13g2_buf_1
xload_b decbuf_b dec_b vlogic_b 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
tran 100p 500n

* largest voltage across any two terminals of an lv device, both orders
let lv = 0
let lv = 0.5*(lv + vecmax(abs(v(dec_a))) + abs(lv - vecmax(abs(v(dec_a)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_a))) + abs(lv - vecmax(abs(v(strobe_a)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clk))) + abs(lv - vecmax(abs(v(xa.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clkb))) + abs(lv - vecmax(abs(v(xa.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.ln))) + abs(lv - vecmax(abs(v(xa.ln)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.lp))) + abs(lv - vecmax(abs(v(xa.lp)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o1))) + abs(lv - vecmax(abs(v(xa.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o2))) + abs(lv - vecmax(abs(v(xa.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.q))) + abs(lv - vecmax(abs(v(xa.q)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.qb))) + abs(lv - vecmax(abs(v(xa.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.reset))) + abs(lv - vecmax(abs(v(xa.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.set))) + abs(lv - vecmax(abs(v(xa.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.tail))) + abs(lv - vecmax(abs(v(xa.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.x1))) + abs(lv - vecmax(abs(v(xa.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.x2))) + abs(lv - vecmax(abs(v(xa.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(dec_a)-v(vlogic_a))) + abs(lv - vecmax(abs(v(dec_a)-v(vlogic_a)))))
let lv = 0.5*(lv + vecmax(abs(v(dec_a)-v(xa.qb))) + abs(lv - vecmax(abs(v(dec_a)-v(xa.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_a)-v(vlogic_a))) + abs(lv - vecmax(abs(v(strobe_a)-v(vlogic_a)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_a)-v(xa.clkb))) + abs(lv - vecmax(abs(v(strobe_a)-v(xa.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.clk))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.clkb))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.o1))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.o2))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.q))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.q)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.qb))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.reset))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.set))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.set)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.sqbs))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_a)-v(xa.sqs))) + abs(lv - vecmax(abs(v(vlogic_a)-v(xa.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clk)-v(xa.clkb))) + abs(lv - vecmax(abs(v(xa.clk)-v(xa.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clk)-v(xa.o1))) + abs(lv - vecmax(abs(v(xa.clk)-v(xa.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clk)-v(xa.o2))) + abs(lv - vecmax(abs(v(xa.clk)-v(xa.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.clk)-v(xa.tail))) + abs(lv - vecmax(abs(v(xa.clk)-v(xa.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.ln)-v(xa.tail))) + abs(lv - vecmax(abs(v(xa.ln)-v(xa.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.ln)-v(xa.x2))) + abs(lv - vecmax(abs(v(xa.ln)-v(xa.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.lp)-v(xa.tail))) + abs(lv - vecmax(abs(v(xa.lp)-v(xa.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.lp)-v(xa.x1))) + abs(lv - vecmax(abs(v(xa.lp)-v(xa.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o1)-v(xa.o2))) + abs(lv - vecmax(abs(v(xa.o1)-v(xa.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o1)-v(xa.set))) + abs(lv - vecmax(abs(v(xa.o1)-v(xa.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o1)-v(xa.x1))) + abs(lv - vecmax(abs(v(xa.o1)-v(xa.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o1)-v(xa.x2))) + abs(lv - vecmax(abs(v(xa.o1)-v(xa.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o2)-v(xa.reset))) + abs(lv - vecmax(abs(v(xa.o2)-v(xa.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o2)-v(xa.x1))) + abs(lv - vecmax(abs(v(xa.o2)-v(xa.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.o2)-v(xa.x2))) + abs(lv - vecmax(abs(v(xa.o2)-v(xa.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.q)-v(xa.qb))) + abs(lv - vecmax(abs(v(xa.q)-v(xa.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.q)-v(xa.reset))) + abs(lv - vecmax(abs(v(xa.q)-v(xa.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.q)-v(xa.sqbs))) + abs(lv - vecmax(abs(v(xa.q)-v(xa.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.q)-v(xa.sqs))) + abs(lv - vecmax(abs(v(xa.q)-v(xa.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.qb)-v(xa.set))) + abs(lv - vecmax(abs(v(xa.qb)-v(xa.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.qb)-v(xa.sqbs))) + abs(lv - vecmax(abs(v(xa.qb)-v(xa.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.qb)-v(xa.sqs))) + abs(lv - vecmax(abs(v(xa.qb)-v(xa.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.reset)-v(xa.sqs))) + abs(lv - vecmax(abs(v(xa.reset)-v(xa.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.set)-v(xa.sqbs))) + abs(lv - vecmax(abs(v(xa.set)-v(xa.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.tail)-v(xa.x1))) + abs(lv - vecmax(abs(v(xa.tail)-v(xa.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xa.tail)-v(xa.x2))) + abs(lv - vecmax(abs(v(xa.tail)-v(xa.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(dec_b))) + abs(lv - vecmax(abs(v(dec_b)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_b))) + abs(lv - vecmax(abs(v(strobe_b)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clk))) + abs(lv - vecmax(abs(v(xb.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clkb))) + abs(lv - vecmax(abs(v(xb.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.ln))) + abs(lv - vecmax(abs(v(xb.ln)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.lp))) + abs(lv - vecmax(abs(v(xb.lp)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o1))) + abs(lv - vecmax(abs(v(xb.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o2))) + abs(lv - vecmax(abs(v(xb.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.q))) + abs(lv - vecmax(abs(v(xb.q)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.qb))) + abs(lv - vecmax(abs(v(xb.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.reset))) + abs(lv - vecmax(abs(v(xb.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.set))) + abs(lv - vecmax(abs(v(xb.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.tail))) + abs(lv - vecmax(abs(v(xb.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.x1))) + abs(lv - vecmax(abs(v(xb.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.x2))) + abs(lv - vecmax(abs(v(xb.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(dec_b)-v(vlogic_b))) + abs(lv - vecmax(abs(v(dec_b)-v(vlogic_b)))))
let lv = 0.5*(lv + vecmax(abs(v(dec_b)-v(xb.qb))) + abs(lv - vecmax(abs(v(dec_b)-v(xb.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_b)-v(vlogic_b))) + abs(lv - vecmax(abs(v(strobe_b)-v(vlogic_b)))))
let lv = 0.5*(lv + vecmax(abs(v(strobe_b)-v(xb.clkb))) + abs(lv - vecmax(abs(v(strobe_b)-v(xb.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.clk))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.clk)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.clkb))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.o1))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.o2))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.q))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.q)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.qb))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.reset))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.set))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.set)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.sqbs))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(vlogic_b)-v(xb.sqs))) + abs(lv - vecmax(abs(v(vlogic_b)-v(xb.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clk)-v(xb.clkb))) + abs(lv - vecmax(abs(v(xb.clk)-v(xb.clkb)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clk)-v(xb.o1))) + abs(lv - vecmax(abs(v(xb.clk)-v(xb.o1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clk)-v(xb.o2))) + abs(lv - vecmax(abs(v(xb.clk)-v(xb.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.clk)-v(xb.tail))) + abs(lv - vecmax(abs(v(xb.clk)-v(xb.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.ln)-v(xb.tail))) + abs(lv - vecmax(abs(v(xb.ln)-v(xb.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.ln)-v(xb.x2))) + abs(lv - vecmax(abs(v(xb.ln)-v(xb.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.lp)-v(xb.tail))) + abs(lv - vecmax(abs(v(xb.lp)-v(xb.tail)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.lp)-v(xb.x1))) + abs(lv - vecmax(abs(v(xb.lp)-v(xb.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o1)-v(xb.o2))) + abs(lv - vecmax(abs(v(xb.o1)-v(xb.o2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o1)-v(xb.set))) + abs(lv - vecmax(abs(v(xb.o1)-v(xb.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o1)-v(xb.x1))) + abs(lv - vecmax(abs(v(xb.o1)-v(xb.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o1)-v(xb.x2))) + abs(lv - vecmax(abs(v(xb.o1)-v(xb.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o2)-v(xb.reset))) + abs(lv - vecmax(abs(v(xb.o2)-v(xb.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o2)-v(xb.x1))) + abs(lv - vecmax(abs(v(xb.o2)-v(xb.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.o2)-v(xb.x2))) + abs(lv - vecmax(abs(v(xb.o2)-v(xb.x2)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.q)-v(xb.qb))) + abs(lv - vecmax(abs(v(xb.q)-v(xb.qb)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.q)-v(xb.reset))) + abs(lv - vecmax(abs(v(xb.q)-v(xb.reset)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.q)-v(xb.sqbs))) + abs(lv - vecmax(abs(v(xb.q)-v(xb.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.q)-v(xb.sqs))) + abs(lv - vecmax(abs(v(xb.q)-v(xb.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.qb)-v(xb.set))) + abs(lv - vecmax(abs(v(xb.qb)-v(xb.set)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.qb)-v(xb.sqbs))) + abs(lv - vecmax(abs(v(xb.qb)-v(xb.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.qb)-v(xb.sqs))) + abs(lv - vecmax(abs(v(xb.qb)-v(xb.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.reset)-v(xb.sqs))) + abs(lv - vecmax(abs(v(xb.reset)-v(xb.sqs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.set)-v(xb.sqbs))) + abs(lv - vecmax(abs(v(xb.set)-v(xb.sqbs)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.tail)-v(xb.x1))) + abs(lv - vecmax(abs(v(xb.tail)-v(xb.x1)))))
let lv = 0.5*(lv + vecmax(abs(v(xb.tail)-v(xb.x2))) + abs(lv - vecmax(abs(v(xb.tail)-v(xb.x2)))))
let lv_ramp_max_v = lv
let latch_in_max_v = vecmax(v(xa.lp))
let latch_in_max_b = vecmax(v(xb.lp))
let latch_in_max_v = 0.5*(latch_in_max_v + latch_in_max_b + abs(latch_in_max_v - latch_in_max_b))

echo "lv_ramp_max_v = $&lv_ramp_max_v"
echo "latch_in_max_v = $&latch_in_max_v"
.endc
.end
