* bias: reference mirrors and the headroom current I_H
.subckt bias iref vcc gnd ih_itia ib_conv ih_conv ib_buf ib_dac ib_cmp vcas

* reference input, 100 uA from the bench
xmn0 iref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.4u pd=11.4u   $ diode, Vgs about 1 V
xmn1 pref iref gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=1.7e-12 ad=1.7e-12 ps=11.4u pd=11.4u   $ 1:1 into the PMOS diode

* fixed currents, 100 uA each
xmp0 pref pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u   $ diode; wide for about 0.35 V overdrive
xmp2 ib_conv pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp3 ib_buf pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmp5 ib_cmp pref vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u

* headroom current I_H = (VCC - 2 Vbe)/R_H
xrh vcc hd2 gnd rppd w=1u l=36u b=0   $ 9.4 kohm: 100 uA at tt
xqa hd2 hd2 hd1 gnd npn13G2 Nx=1      $ two diodes, same density as the mirror below
xqb hd1 hd1 gnd gnd npn13G2 Nx=1
xqc hc hd1 gnd gnd npn13G2 Nx=1       $ copy of I_H
xrd phd hc gnd rppd w=1u l=15u b=0    $ 4 kohm keeps Vce(qc) under 1.4 V at ff
* The mirror's gate line rides up with a fast VCC ramp before I_H flows, and qc then saw 1.53 V
* at ff_cold. The capacitor holds the collector back until the current arrives.
xchc hc gnd cap_cmim w=18.3u l=18.3u   $ 0.5 pF
xmph phd phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmh1 ih_itia phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmh2 ih_conv phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u
xmh3 pa phd vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=6.8e-12 ad=6.8e-12 ps=43u pd=43u   $ feeds the delta Vbe stage below

* power-up kick of the converter's tail gate
* I_H rises only in the last part of a fast VCC ramp, and it then took about 10 ns to charge the
* converter's 1 pF tail gate. Meanwhile the converter's emitters followed T and REF with almost
* no current, so its collectors sat at VCC and its devices saw 1.70 V at ff_hot. The capacitor
* from VCC charges the gate as VCC rises; at a slow ramp the mirror keeps up by itself.
xckick vcc ih_conv cap_cmim w=25.8u l=25.8u   $ 1 pF, about the gate's own capacitance

* DAC full scale, delta Vbe over R
* Counted in DAC steps at a fixed feed, the untrimmed offset grows 1.43 to 1.54 times from -10
* to 100 C, so the DAC's current must grow with it or a trim made at one end fails at the other.
* A delta Vbe over R stage fed from I_H gives about 1.36, and taking a fixed 20 uA off a
* 120 uA copy of it steepens that to 1.45 to 1.50 while the DAC keeps 100 uA at tt. No loop
* is closed, so the stage needs no start-up.
xqpa0 pa pa gnd gnd npn13G2 Nx=1   $ two units at I_H/2 each, the dense side
xqpa1 pa pa gnd gnd npn13G2 Nx=1
xqpb0 pc pa pe gnd npn13G2 Nx=1    $ eight units at 3 uA each, 16 times sparser
xqpb1 pc pa pe gnd npn13G2 Nx=1
xqpb2 pc pa pe gnd npn13G2 Nx=1
xqpb3 pc pa pe gnd npn13G2 Nx=1
xqpb4 pc pa pe gnd npn13G2 Nx=1
xqpb5 pc pa pe gnd npn13G2 Nx=1
xqpb6 pc pa pe gnd npn13G2 Nx=1
xqpb7 pc pa pe gnd npn13G2 Nx=1
xrpe pe gnd gnd rppd w=2u l=22u b=0   $ 2.9 kohm, 72 mV of delta Vbe gives 25 uA at tt
xrpc pp pc gnd rppd w=1u l=50u b=0   $ 13 kohm keeps Vce of the sparse side under 1.3 V at ff
xcpc pc gnd cap_cmim w=18.3u l=18.3u   $ 0.5 pF, holds pc back while the diode pp follows a fast VCC ramp
xmpp pp pp vcc vcc sg13_hv_pmos w=10u l=1u ng=1 as=1.7e-12 ad=1.7e-12 ps=10.8u pd=10.8u   $ diode at the other mirrors' density
xmpd ib_dac pp vcc vcc sg13_hv_pmos w=48u l=1u ng=4 as=8.2e-12 ad=8.2e-12 ps=52u pd=52u   $ 4.8 times, 120 uA at tt
xmns ib_dac iref gnd gnd sg13_hv_nmos w=2u l=1u ng=1 as=0.34e-12 ad=0.34e-12 ps=4.9u pd=4.9u   $ 0.2 of IREF taken off, 100 uA left at tt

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
xcw1 pref gnd cparasitic c=20f   $ gate line to four mirrors
xcw2 phd gnd cparasitic c=10f
xcw5 pp gnd cparasitic c=5f   $ gate line to the DAC's feed
xcw6 pa gnd cparasitic c=3f   $ base line of the delta Vbe pair
xcw3 hd1 gnd cparasitic c=3f
xcw4 vcas gnd cparasitic c=10f   $ cascode base line to the input stage
.ends bias
