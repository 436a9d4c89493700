* ac: transimpedance, bandwidth and peaking at the operating point, DAC at mid code
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0 ac 1

.control
op
ac dec 40 1e8 2e11
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=1e9
let ztpeak = vecmax(zt)
let peaking_db = ztpeak - zt_dbohm
let corner = zt_dbohm - 3
meas ac bw_hz when zt=corner fall=last
let bw_ghz = bw_hz / 1e9
print bw_ghz peaking_db
.endc
