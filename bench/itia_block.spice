* itia_block: transimpedance, bandwidth, input resistance and DC levels of itia

vcc vcc 0 dc {vdd}
* bias block from the bench reference, so that I_H follows the corner
iref vcc iref dc 100u
xbias iref vcc 0 ih 0 0 0 0 0 vcas bias

* photodiode, pad and bond wire
iph 0 pdj dc 0 ac 1
cj pdj 0 30f
rs pdj pda 20
cp pda 0 20f
lb pda in 200p
cin in 0 15f

* stage under test, converter input as 30 fF at T and REF
vitia vcc vcci dc 0
xitia in t ref lt f f fr fr vcci 0 ih vcas itia
xlitia vcc lt inductor l=100p
xct t 0 cparasitic c=30f
xcr ref 0 cparasitic c=30f

* second copy driven straight into IN for the input resistance
vcc2 vcc2 0 dc {vdd}
iin 0 in2 dc 0 ac 1
iref2 vcc2 iref2 dc 100u
xbias2 iref2 vcc2 0 ih2 0 0 0 0 0 vcas2 bias
xitia2 in2 t2 ref2 lt2 f2 f2 fr2 fr2 vcc2 0 ih2 vcas2 itia
xlitia2 vcc2 lt2 inductor l=100p
xct2 t2 0 cparasitic c=30f
xcr2 ref2 0 cparasitic c=30f

.control
op
let t_v = v(t)
let ref_v = v(ref)
let tap_drop_v = v(t) - v(xitia.tap)
let headroom_v = v(vcc) - v(t)

* collector-emitter and base-collector of every npn, main then replica then bias diodes
let vce = vector(9)
let vce[0] = v(xitia.c1)
let vce[1] = v(t) - v(xitia.c1)
let vce[2] = v(xitia.tap)
let vce[3] = v(f)
let vce[4] = v(xitia.c6) - v(f)
let vce[5] = v(xitia.c1r)
let vce[6] = v(ref) - v(xitia.c1r)
let vce[7] = v(xitia.tapr)
let vce[8] = v(xitia.c6r) - v(fr)
let vbc = vector(8)
let vbc[0] = v(in) - v(xitia.c1)
let vbc[1] = v(vcas) - v(t)
let vbc[2] = v(in) - v(xitia.tap)
let vbc[3] = v(in) - v(f)
let vbc[4] = v(t) - v(xitia.c6)
let vbc[5] = v(xitia.inr) - v(xitia.c1r)
let vbc[6] = v(vcas) - v(ref)
let vbc[7] = v(xitia.inr) - v(xitia.tapr)
let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)

* supply current: bench total, and the block through VCC and its inductor
let i_vcc_ma = -i(vcc)*1e3
let i_itia_ma = (l.xlitia.lcoil#branch + i(vitia))*1e3
print t_v ref_v tap_drop_v headroom_v vce_max_v vbc_max_v i_vcc_ma i_itia_ma

ac dec 100 1e8 2e11
let zt = abs(v(t))
let zdb = db(v(t))
meas ac itia_zt_ohm find zt at=1e9
meas ac zdb_1g find zdb at=1e9
meas ac zdb_max max zdb
let zdb_3 = zdb_1g - 3
meas ac bw when zdb=zdb_3 fall=last
let itia_bw_ghz = bw/1e9
let itia_peaking_db = zdb_max - zdb_1g
let rin = real(v(in2))
meas ac rin_ohm find rin at=1e9
print itia_zt_ohm itia_bw_ghz itia_peaking_db rin_ohm
.endc
.end
