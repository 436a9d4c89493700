* droop: transimpedance at 10 MHz against 1 GHz in transient, 40 uApp photocurrent sines, either sign
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0 sin(0 20u 10meg 0)

.control
save v(outp) v(outn)

* 10 MHz, the second period after 150 ns; the self-heating network settles within tens of ns
tran 100p 250n 0 500p
let diff = v(outp) - v(outn)
meas tran swing_lf pp diff from=150n to=250n

* 1 GHz, the last two periods
alter @iph[sin] = [ 0 20u 1g 0 ]
tran 1p 10n 0 10p
let diff = v(outp) - v(outn)
meas tran swing_hf pp diff from=8n to=10n

let zt_lf_dbohm = db(tran1.swing_lf / 40u)
let zt_hf_dbohm = db(swing_hf / 40u)
let lf_rel_db = zt_lf_dbohm - zt_hf_dbohm
let droop_db = abs(lf_rel_db)
print zt_lf_dbohm zt_hf_dbohm lf_rel_db droop_db
.endc
