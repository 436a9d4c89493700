* buffer: cascode CML output stage with 50 ohm back terminations

.subckt buffer inp inn outp outn vcc gnd ib

* back terminations
* The terminations and the emitter resistor carry the whole tail of a side when the output
* switches fully, about 6.5 mA at ff_hot, against 0.3 mA a contact of rsil.
xrtp vcc outp gnd rsil w=10u l=71.7u   $ 50 ohm, 29 contacts a head
xrtn vcc outn gnd rsil w=10u l=71.7u

* cascodes
* The shared base sits about 0.25 V below VCC, so that the pair below keeps less of the supply.
* A pair device's power follows its signal current times its Vce, and through the device's
* thermal time constant (6.1 ns for Nx=2 as ngspice runs it) that power lifts the gain below
* some tens of MHz.
xq3 outn cbase can gnd npn13G2 Nx=4   $ 1.9 mA per emitter at ff_hot, under the 9 mA knee
xq4 outp cbase cbn gnd npn13G2 Nx=4
xrcb vcc cbase gnd rppd w=1u l=3.48u   $ 1.1 k
xmcb cbase ib gnd gnd sg13_hv_nmos w=5.12u l=0.45u ng=1 as=1.5p ad=1.5p ps=11u pd=11u   $ 2x ref, about 0.23 mA
xccb cbase gnd cap_cmim w=20u l=20u   $ 600 fF, AC ground for the bases

* input pair, four units a side
* Eight emitters a side at 0.8 mA each rather than four at 1.6 mA halve the thermal resistance
* that each side's signal power works into.
xq1a can inp ea gnd npn13G2 Nx=2
xq1b can inp ea gnd npn13G2 Nx=2
xq1c can inp ea gnd npn13G2 Nx=2
xq1d can inp ea gnd npn13G2 Nx=2
xq2a cbn inn eb gnd npn13G2 Nx=2
xq2b cbn inn eb gnd npn13G2 Nx=2
xq2c cbn inn eb gnd npn13G2 Nx=2
xq2d cbn inn eb gnd npn13G2 Nx=2

* emitter degeneration
* The resistor sits between the emitters and carries no DC, so the tails keep
* their Vds at ss_cold. The tails' drain capacitance adds a zero near the pad pole.
xre ea eb gnd rsil w=8u l=53.1u   $ 47 ohm, sets the gain near 0.7, 23 contacts a head

* split tails
xmta ea ib gnd gnd sg13_hv_nmos w=192u l=0.45u ng=16 as=47p ad=46p ps=41u pd=8u   $ 62x ref, Vds 0.35 V at ss_cold
xmtb eb ib gnd gnd sg13_hv_nmos w=192u l=0.45u ng=16 as=47p ad=46p ps=41u pd=8u

* tail reference
* The resistor drops the diode's Vds to the tails' own, so the ratio holds at low Vds.
xmr dr ib gnd gnd sg13_hv_nmos w=2.56u l=0.45u ng=1 as=0.74p ad=0.74p ps=5.7u pd=5.7u   $ 1/62.5 of a tail
xrr ib dr gnd rppd w=2u l=50u   $ 6.5 k, 0.65 V at 100 uA
xcg ib gnd cap_cmim w=10u l=10u   $ 150 fF, quiets the tail gates

* wire loads
xcw_ea ea gnd cparasitic c=8f   $ pair emitters to tail
xcw_eb eb gnd cparasitic c=8f
xcw_can can gnd cparasitic c=5f   $ pair to cascode, short
xcw_cbn cbn gnd cparasitic c=5f
xcw_outp outp gnd cparasitic c=15f   $ cascode to pad, wide metal
xcw_outn outn gnd cparasitic c=15f
xcw_cbase cbase gnd cparasitic c=4f

.ends buffer
