* noise: input noise current, 10 MHz to 20 GHz output noise over the 1 GHz transimpedance
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0 ac 1

.control
op
ac lin 1 1e9 1e9
let zt_ohm = mag(v(outp) - v(outn))
noise v(outp, outn) iph dec 20 1e7 2e10 1
setplot noise2
let in_rms_ua = onoise_total / ac1.zt_ohm * 1e6
let vn_out_uv = onoise_total * 1e6
print in_rms_ua vn_out_uv
print all

* curve for the datasheet: frequency, output and input-referred noise densities
setplot noise1
set wr_singlescale
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
