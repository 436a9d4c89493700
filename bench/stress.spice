* stress: device voltages and currents, dark and with 0.5 mApp PRBS7
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
.include bench/prbs7_stress.spice
xdata 0 pdj prbs7_stress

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
print in_v t_v headroom_v tap_drop_v q6_collector_v converter_emitter_v converter_collector_v buffer_base_v buffer_collector_v output_v supply_ma
.endc
.include bench/probes_currents.spice

.control
tran 1p 6.5n
.endc
.include bench/probes_stress.spice
