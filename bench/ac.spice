* ac: transimpedance, bandwidth, peaking, low-frequency flatness and group delay, DAC at mid code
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
let zt_dc_rel_db = dc1.zt_dc_dbohm - zt_dbohm

* peaking, the held sweep's peak or the self-heated DC slope, whichever is higher
let ac_peaking_db = vecmax(zt) - zt_dbohm
let peaking_db = ac_peaking_db
if zt_dc_rel_db > peaking_db
  let peaking_db = zt_dc_rel_db
end

* bandwidth at the first falling crossing above 1 GHz
let corner = zt_dbohm - 3
meas ac bw_hz when zt=corner fall=1 from=1e9
let bw_ghz = bw_hz / 1e9

* flatness from DC to 1 GHz, either sign
meas ac zt_high_dbohm max zt from=1e6 to=1e9
meas ac zt_low_dbohm min zt from=1e6 to=1e9
let zt_flat_db = zt_high_dbohm - zt_dbohm
if zt_dbohm - zt_low_dbohm > zt_flat_db
  let zt_flat_db = zt_dbohm - zt_low_dbohm
end
if abs(zt_dc_rel_db) > zt_flat_db
  let zt_flat_db = abs(zt_dc_rel_db)
end

* group delay from 0.1 to 15 GHz, half its spread
let phase = cph(v(outp) - v(outn))
let delay_ps = -deriv(phase) / (2 * pi) * 1e12
meas ac delay_max_ps max delay_ps from=1e8 to=15e9
meas ac delay_min_ps min delay_ps from=1e8 to=15e9
let gd_spread_ps = (delay_max_ps - delay_min_ps) / 2
print bw_ghz peaking_db ac_peaking_db zt_dc_rel_db zt_flat_db gd_spread_ps

* curve for the datasheet: frequency, real and imaginary parts of OUTP - OUTN
set wr_singlescale
let zt_complex = v(outp) - v(outn)
wrdata ac.txt zt_complex
.endc
