* bias: reference mirrors and the headroom current I_H
.subckt bias iref vcc gnd ib_itia ih_itia ib_conv ih_conv ib_buf ib_dac ib_cmp vcas

* reference input, 100 uA from the bench
xmn0 iref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.4u pd=11.4u   $ diode, Vgs about 1 V
xmn1 pref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.4u pd=11.4u   $ 1:1 into the PMOS diode

* fixed currents, 100 uA each
xmp0 pref pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u   $ diode; wide for about 0.35 V overdrive
xmp1 ib_itia pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp2 ib_conv pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp3 ib_buf pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp4 ib_dac pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp5 ib_cmp pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u

* headroom current I_H = (VCC - 2 Vbe)/R_H
xrh vcc hd2 gnd rppd w=1u l=36u b=0   $ 9.4 kohm: 100 uA at tt
xqa hd2 hd2 hd1 gnd npn13G2 Nx=1      $ two diodes, same density as the mirror below
xqb hd1 hd1 gnd gnd npn13G2 Nx=1
xqc hc hd1 gnd gnd npn13G2 Nx=1       $ copy of I_H
xrd phd hc gnd rppd w=1u l=15u b=0    $ 4 kohm keeps Vce(qc) under 1.4 V at ff
xmph phd phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmh1 ih_itia phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmh2 ih_conv phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u

* cascode base of the input stage, two diodes and 20 mV above them
* A resistor from VCC feeds the diodes, so their current follows the headroom as I_H does, and
* the base tracks VCC within about 1.3 ns while the supply ramps. Fed from the I_H mirror, the
* base lagged VCC by 2.5 ns and the common-emitter half alone rang near 48 GHz meanwhile.
xrcf vcc vcas gnd rppd w=2u l=16.8u   $ 2.2 k, 400 uA at tt
xrcas vcas d1 gnd rppd w=4u l=0.63u   $ 50 ohm, evens Vbc of Q1 and Q2
xd1 d1 d1 d2 gnd npn13G2 Nx=4   $ four times the area for four times the current
xd2 d2 d2 gnd gnd npn13G2 Nx=4
xccas vcas gnd cap_cmim w=20u l=20u   $ 600 fF

* wire loads
xcw1 pref gnd cparasitic c=20f   $ gate line to six mirrors
xcw2 phd gnd cparasitic c=10f
xcw3 hd1 gnd cparasitic c=3f
xcw4 vcas gnd cparasitic c=10f   $ cascode base line to the input stage
.ends bias
