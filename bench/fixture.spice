* fixture: photodiode and bond wire, output pads and loads, supplies, reference

* ramp settings; the defaults hold every supply at its level from t = 0
.param t_vcc=0 t_logic=0 t_iref=0 t_ramp=1n t_vcc_rise=1n
.param vcc_start=1 logic_start=1 iref_start=1

* supplies
vcc vcc 0 dc {vcc_start*vdd} pwl(0 {vcc_start*vdd} {t_vcc+1p} {vcc_start*vdd} {t_vcc+t_vcc_rise} {vdd})
vlogic vdd_logic 0 dc {logic_start*vdd_logic} pwl(0 {logic_start*vdd_logic} {t_logic+1p} {logic_start*vdd_logic} {t_logic+t_ramp} {vdd_logic})

* reference current, sunk by the bias block's NMOS diode
iref vcc iref dc {iref_start*100u} pwl(0 {iref_start*100u} {t_iref+1p} {iref_start*100u} {t_iref+t_ramp} 100u)

* photodiode (Cj, Rs), pad (Cp), bond wire (Lb) and input pad (Cin)
cj pdj 0 30f
rs pdj pda 20
cp pda 0 20f
lb pda in 200p
cin in 0 15f

* far-end terminations, 50 ohm per side to VCC with 100 fF of pad; their noise belongs to the next stage
rlp outp vcc 50 noisy=0
rln outn vcc 50 noisy=0
cpadp outp 0 100f
cpadn outn 0 100f
