* levels: operating point of the whole circuit, dark, DAC at mid code
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0

* Every operating point here needs gmin stepping, as in the stress testbench.
.option noopiter

.control
op
let supply_v = v(vcc)
let in_v = v(in)
let t_v = v(xdut.t)
let headroom_v = v(vcc) - v(xdut.t)
let tap_drop_v = v(xdut.t) - v(xdut.xitia.tap)
let q6_collector_v = v(xdut.xitia.c6)
let converter_emitter_v = v(xdut.xconv.tail)
let converter_collector_v = v(xdut.cp)
let converter_pair_collector_v = v(xdut.xconv.ca)
let converter_cascode_base_v = v(xdut.xconv.cbase)
let converter_pair_vbc_v = v(xdut.t) - v(xdut.xconv.ca)
let converter_cascode_vbc_v = v(xdut.xconv.cbase) - v(xdut.cp)
let buffer_base_v = v(xdut.mp)
let buffer_collector_v = v(xdut.xbuf.can)
let output_v = v(outp)
let supply_ma = -i(vcc) * 1e3
print supply_v in_v t_v headroom_v tap_drop_v q6_collector_v converter_emitter_v converter_collector_v
print converter_pair_collector_v converter_cascode_base_v converter_pair_vbc_v converter_cascode_vbc_v
print buffer_base_v buffer_collector_v output_v supply_ma
.endc
