* stab: loop gain of the input stage and its replica at the top level, by double injection
.include bench/fixture.spice
.include cells/tia.spice

* loop breaks kept apart: fm/fbm main, fr/fbr replica
xdut in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec fm fbm fr fbr tia
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd_logic}
vstrobe strobe 0 0
cdec dec 0 2f
iph 0 pdj dc 0

* main loop injection
* vsm senses the current into F. vim sits in series toward RF, and iim drives the node between them.
vim fbm jm dc 0 ac 1
vsm jm fm dc 0
iim 0 jm dc 0 ac 0

* replica loop injection
vir fbr jr dc 0 ac 0
vsr jr fr dc 0
iir 0 jr dc 0 ac 0

.control
* main, voltage then current
ac dec 100 1e8 3e11
let tv = -v(fm)/v(fbm)
alter vim acmag = 0
alter iim acmag = 1
ac dec 100 1e8 3e11
let ti = -i(vsm)/i(vim)

* replica, voltage then current
alter iim acmag = 0
alter vir acmag = 1
ac dec 100 1e8 3e11
let tv = -v(fr)/v(fbr)
alter vir acmag = 0
alter iir acmag = 1
ac dec 100 1e8 3e11
let ti = -i(vsr)/i(vir)

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
setplot ac2
let tm = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let magm = abs(tm)
let phm = 180/pi*cph(tm)
meas ac a0_1ghz find magm at=1e9
meas ac ugf when magm=1 fall=1
meas ac ph_main find phm when magm=1 fall=1
setplot ac4
let tr = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let magr = abs(tr)
let phr = 180/pi*cph(tr)
meas ac ugf_replica when magr=1 fall=1
meas ac ph_replica find phr when magr=1 fall=1

let pm_main_deg = 180 + ac2.ph_main
let pm_replica_deg = 180 + ph_replica
let pm_deg = min(pm_main_deg, pm_replica_deg)
let a0_1ghz = ac2.a0_1ghz
let ugf_ghz = ac2.ugf/1e9
let ugf_replica_ghz = ugf_replica/1e9
print pm_deg pm_main_deg pm_replica_deg a0_1ghz ugf_ghz ugf_replica_ghz
.endc
.end
