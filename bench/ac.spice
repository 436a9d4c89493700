* ac: transimpedance, bandwidth, peaking and low-frequency flatness, DAC at mid code
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
.include generated/thermal_hold.spice
iph 0 pdj dc 0 ac 1

.control
op

* static transimpedance
* The DC sweep leaves the device temperatures free, so it includes self-heating, which the
* held thermal nodes keep out of the AC sweep below.
dc iph -2u 2u 2u
let swing = (v(outp) - v(outn))[2] - (v(outp) - v(outn))[0]
let zt_dc_dbohm = db(abs(swing) / 4u)
print zt_dc_dbohm

ac dec 40 1e6 2e11
let zt = db(v(outp) - v(outn))
meas ac zt_dbohm find zt at=1e9
let ztpeak = vecmax(zt)
let peaking_db = ztpeak - zt_dbohm

* bandwidth at the first falling crossing above 1 GHz
let corner = zt_dbohm - 3
meas ac bw_hz when zt=corner fall=1 from=1e9
let bw_ghz = bw_hz / 1e9

* flatness from DC to 1 GHz
meas ac zt_low_dbohm min zt from=1e6 to=1e9
* The 1 GHz point lies in the range, so a negative difference is interpolation only.
let zt_sag_db = zt_dbohm - zt_low_dbohm
if zt_sag_db < 0
  let zt_sag_db = 0
end
let zt_dc_rel_db = dc1.zt_dc_dbohm - zt_dbohm
if -zt_dc_rel_db > zt_sag_db
  let zt_sag_db = -zt_dc_rel_db
end
print bw_ghz peaking_db zt_sag_db zt_dc_rel_db

* curve for the datasheet: frequency, real and imaginary parts of OUTP - OUTN
set wr_singlescale
let zt_complex = v(outp) - v(outn)
wrdata ac.txt zt_complex
.endc
