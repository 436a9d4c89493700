* stab: loop gain of the input stage and its replica at the top level, by double injection
.include bench/fixture.spice
.include bench/dut.spice
.include cells/tia.spice
iph 0 pdj dc 0

* Both loops are closed inside tia through vinj (series voltage), vsens (current sense) and iinj
* (shunt current into the node between them). The analyses below give each one an AC value in turn.
.control
* main, voltage then current
alter @v.xdut.vinjm[acmag] = 1
ac dec 100 1e8 3e11
let tv = -v(xdut.f)/v(xdut.fb)
alter @v.xdut.vinjm[acmag] = 0
alter @i.xdut.iinjm[acmag] = 1
ac dec 100 1e8 3e11
let ti = -i(v.xdut.vsensm)/i(v.xdut.vinjm)

* replica, voltage then current
alter @i.xdut.iinjm[acmag] = 0
alter @v.xdut.vinjr[acmag] = 1
ac dec 100 1e8 3e11
let tv = -v(xdut.fr)/v(xdut.fbr)
alter @v.xdut.vinjr[acmag] = 0
alter @i.xdut.iinjr[acmag] = 1
ac dec 100 1e8 3e11
let ti = -i(v.xdut.vsensr)/i(v.xdut.vinjr)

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
