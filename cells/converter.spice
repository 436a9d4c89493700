* converter: single-ended to differential npn pair with level shift

.subckt converter t ref cp cn outp outn vcc gnd ih ib

* reference filter, tau 1.6 ns
* The reference side's base current crosses the resistor, and it grows with the tail current
* when hot. A small resistor keeps that drop, and its drift between trim and use, under 1 mV.
xrf ref reff gnd rppd w=10u l=3.2u   $ 100 ohm
xcfa reff gnd cap_cmim w=51.6u l=51.6u   $ 4 x 4 pF, corner near 100 MHz
xcfb reff gnd cap_cmim w=51.6u l=51.6u
xcfc reff gnd cap_cmim w=51.6u l=51.6u
xcfd reff gnd cap_cmim w=51.6u l=51.6u

* loads
* The shared resistor adds common-mode drop only, so the collectors sit about
* 0.67 H below VCC while the differential load stays at 37 ohm.
xrcm vcc top gnd rppd w=20u l=2.93u   $ 42 ohm shared, rppd for its flat temperature coefficient
xrlp top cp gnd rppd w=10u l=1.255u   $ 37 ohm, gain against the collector pole
xrln top cn gnd rppd w=10u l=1.255u

* pair, T side leads to cp through its cascodes
* Eight one-emitter units a side, each its own instance for matching and for the kit's drawable
* cell. No external degeneration. Self-heating lifts a unit's gain below about 15 MHz by roughly
* dVbe/dT times rth times Vce, so the pair keeps only about 0.55 V of Vce and the cascodes above
* take the rest of the collector drop. Half the current density per unit doubles its re against
* the same thermal term.
xq1a ca t tail gnd npn13G2 Nx=1   $ 0.31 mA per unit at tt
xq1b ca t tail gnd npn13G2 Nx=1
xq1c ca t tail gnd npn13G2 Nx=1
xq1d ca t tail gnd npn13G2 Nx=1
xq1e ca t tail gnd npn13G2 Nx=1
xq1f ca t tail gnd npn13G2 Nx=1
xq1g ca t tail gnd npn13G2 Nx=1
xq1h ca t tail gnd npn13G2 Nx=1
xq2a cb reff tail gnd npn13G2 Nx=1
xq2b cb reff tail gnd npn13G2 Nx=1
xq2c cb reff tail gnd npn13G2 Nx=1
xq2d cb reff tail gnd npn13G2 Nx=1
xq2e cb reff tail gnd npn13G2 Nx=1
xq2f cb reff tail gnd npn13G2 Nx=1
xq2g cb reff tail gnd npn13G2 Nx=1
xq2h cb reff tail gnd npn13G2 Nx=1

* cascodes, four units a side
xq3a cp cbase ca gnd npn13G2 Nx=1
xq3b cp cbase ca gnd npn13G2 Nx=1
xq3c cp cbase ca gnd npn13G2 Nx=1
xq3d cp cbase ca gnd npn13G2 Nx=1
xq4a cn cbase cb gnd npn13G2 Nx=1
xq4b cn cbase cb gnd npn13G2 Nx=1
xq4c cn cbase cb gnd npn13G2 Nx=1
xq4d cn cbase cb gnd npn13G2 Nx=1

* cascode base, a Vbe multiplier of about 1.7 standing on the tail
* The base sits 1.7 Vbe above the pair's emitters, so the pair's Vce is about 0.7 Vbe and its
* forward Vbc about 0.3 Vbe at every corner, and the base follows T's common mode. At ss_cold the
* headroom is too small for the multiplier, which then starves and leaves the base about 0.08 V
* below VCC, still inside the pair's Vbc budget. Its current (up to about 0.8 mA at ff_hot) comes
* out of the pair's tail.
* A diode from the base line to the multiplier's collector keeps the multiplier at about 0.7 Vbe
* of Vce. With its collector on the base line it saw the whole 1.7 Vbe, 1.51 V at ss_cold with
* 2.625 V and 1.56 V while VCC ramped at ff_cold.
xrcb vcc cbase gnd rppd w=1u l=1.6u   $ 0.6 k
xqd cbase cbase mc gnd npn13G2 Nx=1
xqm mc bm tail gnd npn13G2 Nx=1
xrma cbase bm gnd rppd w=1u l=32u   $ 8.4 k
xrmb bm tail gnd rppd w=1u l=46u   $ 11.9 k
xccb cbase gnd cap_cmim w=20u l=20u   $ 600 fF, AC ground for the bases

* tail, mirror of the headroom current less a fixed part
* The fixed part taken from ih matches the DAC's mid-code share and the divider
* currents, so the whole load current, and with it the collector drop, stays
* proportional to the headroom.
xmih ih ih gnd gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u   $ unit, 70 uA at tt
xmt tail ih gnd gnd sg13_hv_nmos w=405u l=0.5u ng=20 as=97p ad=97p ps=60u pd=10u   $ 81 units, 5 mA at tt
xmsub ih ib gnd gnd sg13_hv_nmos w=1.12u l=0.5u ng=1 as=0.32p ad=0.32p ps=2.8u pd=2.8u   $ 0.28 of ib, 28 uA
xcih ih gnd cap_cmim w=10u l=10u   $ 150 fF, quiets the tail gate

* level shift, about 0.7 V
* The shifted node sits on a divider from the collector to a follower's emitter. Both ends carry
* the signal, so the shift passes DC, where a resistor into a sink kept only 0.72 of it at ss_hot.
* The followers' collectors sit on the shared load node, a load drop below VCC, to keep their Vce
* under 1.5 V. Their current is fixed by the sinks, so that node carries no signal from them.
xqfp top cp ep gnd npn13G2 Nx=1   $ follower, about 0.38 mA
xqfn top cn en gnd npn13G2 Nx=1
xrsp cp outp gnd rppd w=2u l=11.4u   $ 1.5 k, upper leg
xrsn cn outn gnd rppd w=2u l=11.4u
xrdp outp ep gnd rppd w=2u l=3.5u   $ 520 ohm, lower leg
xrdn outn en gnd rppd w=2u l=3.5u
xcsp cp outp cap_cmim w=36.5u l=36.5u   $ 2 pF, carries the shift above the follower's band
xcsn cn outn cap_cmim w=36.5u l=36.5u

* follower sinks from ib
xmib ib ib gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u   $ unit, 100 uA
xmsp ep ib gnd gnd sg13_hv_nmos w=32u l=0.5u ng=4 as=9.6p ad=7.7p ps=40u pd=2u   $ 8x, 0.8 mA
xmsn en ib gnd gnd sg13_hv_nmos w=32u l=0.5u ng=4 as=9.6p ad=7.7p ps=40u pd=2u
xcib ib gnd cap_cmim w=10u l=10u   $ 150 fF

.ends converter
