* stress: device voltages and currents, dark and with 0.5 mApp PRBS7, at codes 100000, 000000 and 111111
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
.include generated/prbs7_stress.spice
xdata 0 pdj prbs7_stress

* Every operating point here needs gmin stepping, so the direct Newton attempt is skipped.
.option noopiter

.control
op
let in_v = v(in)
let t_v = v(xdut.t)
let headroom_v = v(vcc) - v(xdut.t)
let tap_drop_v = v(xdut.t) - v(xdut.xitia.tap)
let q6_collector_v = v(xdut.xitia.c6)
let converter_emitter_v = v(xdut.xconv.tail)
let converter_collector_v = v(xdut.cp)
let buffer_base_v = v(xdut.mp)
let buffer_collector_v = v(xdut.xbuf.can)
let output_v = v(outp)
let supply_ma = -i(vcc) * 1e3
let code_high = v(vdd_logic)
print in_v t_v headroom_v tap_drop_v q6_collector_v converter_emitter_v converter_collector_v buffer_base_v buffer_collector_v output_v supply_ma
.endc
.include generated/probes_currents.spice

* The step ceiling follows the 12 ps data edges and the chain's 20 to 37 GHz response, which
* settle within about 25 ps. The PWL corners are breakpoints, so every edge starts on a step.
.control
tran 1p 6.5n 0 5p
.endc
.include generated/probes_stress.spice
.include generated/probes_resistors.spice

.control
let vce_mid_v = vce_max_v
let vbc_mid_v = vbc_max_v
let lv_mid_v = lv_max_v
let res_mid = res_ratio_max
let conv_vce_mid_v = vecmax(v(xdut.cp) - v(xdut.xconv.tail))
if vecmax(v(xdut.cn) - v(xdut.xconv.tail)) > conv_vce_mid_v
  let conv_vce_mid_v = vecmax(v(xdut.cn) - v(xdut.xconv.tail))
end
let conv_vbc_mid_v = vecmax(v(xdut.t) - v(xdut.cp))
if vecmax(v(xdut.xconv.reff) - v(xdut.cn)) > conv_vbc_mid_v
  let conv_vbc_mid_v = vecmax(v(xdut.xconv.reff) - v(xdut.cn))
end
alter vcode5 dc = 0
tran 1p 6.5n 0 5p
.endc
.include generated/probes_stress.spice
.include generated/probes_resistors.spice

.control
let vce_low_v = vce_max_v
let vbc_low_v = vbc_max_v
let lv_low_v = lv_max_v
let res_low = res_ratio_max
let conv_vce_low_v = vecmax(v(xdut.cp) - v(xdut.xconv.tail))
if vecmax(v(xdut.cn) - v(xdut.xconv.tail)) > conv_vce_low_v
  let conv_vce_low_v = vecmax(v(xdut.cn) - v(xdut.xconv.tail))
end
let conv_vbc_low_v = vecmax(v(xdut.t) - v(xdut.cp))
if vecmax(v(xdut.xconv.reff) - v(xdut.cn)) > conv_vbc_low_v
  let conv_vbc_low_v = vecmax(v(xdut.xconv.reff) - v(xdut.cn))
end
alter vcode0 dc = op1.code_high
alter vcode1 dc = op1.code_high
alter vcode2 dc = op1.code_high
alter vcode3 dc = op1.code_high
alter vcode4 dc = op1.code_high
alter vcode5 dc = op1.code_high
tran 1p 6.5n 0 5p
.endc
.include generated/probes_stress.spice
.include generated/probes_resistors.spice

* worst over the three codes, and the converter pair's own extremes at each
.control
let vce_high_v = vce_max_v
let vbc_high_v = vbc_max_v
let lv_high_v = lv_max_v
let res_high = res_ratio_max
let conv_vce_high_v = vecmax(v(xdut.cp) - v(xdut.xconv.tail))
if vecmax(v(xdut.cn) - v(xdut.xconv.tail)) > conv_vce_high_v
  let conv_vce_high_v = vecmax(v(xdut.cn) - v(xdut.xconv.tail))
end
let conv_vbc_high_v = vecmax(v(xdut.t) - v(xdut.cp))
if vecmax(v(xdut.xconv.reff) - v(xdut.cn)) > conv_vbc_high_v
  let conv_vbc_high_v = vecmax(v(xdut.xconv.reff) - v(xdut.cn))
end
let conv_vce_mid_v = tran1.conv_vce_mid_v
let conv_vbc_mid_v = tran1.conv_vbc_mid_v
let conv_vce_low_v = tran2.conv_vce_low_v
let conv_vbc_low_v = tran2.conv_vbc_low_v
let vce_mid_v = tran1.vce_mid_v
let vbc_mid_v = tran1.vbc_mid_v
let lv_mid_v = tran1.lv_mid_v
let vce_low_v = tran2.vce_low_v
let vbc_low_v = tran2.vbc_low_v
let lv_low_v = tran2.lv_low_v
let res_mid = tran1.res_mid
let res_low = tran2.res_low
let res_ratio_max = max(res_mid, max(res_low, res_high))
let vce_max_v = vce_mid_v
let vbc_max_v = vbc_mid_v
let lv_max_v = lv_mid_v
if vce_low_v > vce_max_v
  let vce_max_v = vce_low_v
end
if vce_high_v > vce_max_v
  let vce_max_v = vce_high_v
end
if vbc_low_v > vbc_max_v
  let vbc_max_v = vbc_low_v
end
if vbc_high_v > vbc_max_v
  let vbc_max_v = vbc_high_v
end
if lv_low_v > lv_max_v
  let lv_max_v = lv_low_v
end
if lv_high_v > lv_max_v
  let lv_max_v = lv_high_v
end
print vce_mid_v vce_low_v vce_high_v vbc_mid_v vbc_low_v vbc_high_v lv_mid_v lv_low_v lv_high_v
print conv_vce_mid_v conv_vce_low_v conv_vce_high_v conv_vbc_mid_v conv_vbc_low_v conv_vbc_high_v
print vce_max_v vbc_max_v lv_max_v res_ratio_max
.endc
