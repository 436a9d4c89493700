* step: OUTP - OUTN after a 100 uA photocurrent step, its creep while on and its residue after
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice

* 100 uA from 1 ns to 52 ns, 12 ps edges
* The edges are breakpoints, so the 500 ps ceiling only serves the thermal creep between them.
* A 20 ps ceiling gives the same figures within 0.1 %.
iph 0 pdj dc 0 pwl(0 0 1n 0 1.012n 100u 52n 100u 52.012n 0)

.control
save v(outp) v(outn)
tran 10p 52.5n 0 500p
let diff = v(outp) - v(outn)

meas tran dark_v avg diff from=0.5n to=1n
meas tran early_v find diff at=1.2n
meas tran high_v max diff from=1.2n to=51.2n
meas tran low_v min diff from=1.2n to=51.2n
meas tran residue_v find diff at=52.2n
let step_v = early_v - dark_v
let creep_v = high_v - early_v
if early_v - low_v > creep_v
  let creep_v = early_v - low_v
end
let step_mv = step_v * 1e3
let step_creep_pct = 100 * creep_v / abs(step_v)
let step_residue_pct = 100 * abs(residue_v - dark_v) / abs(step_v)
print step_mv step_creep_pct step_residue_pct
.endc
