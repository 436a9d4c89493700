* converter: single-ended to differential npn pair with level shift

.subckt converter t ref cp cn outp outn vcc gnd ih ib

* reference filter, tau 1.6 ns
xrf ref reff gnd rppd w=4u l=12u   $ 800 ohm, wide for low excess noise
xcf reff gnd cap_cmim w=36.5u l=36.5u   $ 2 pF, corner near 100 MHz

* loads
* The shared resistor adds common-mode drop only, so the collectors sit about
* 0.6 H below VCC while the differential load stays at 46 ohm.
xrcm vcc top gnd rppd w=20u l=2.05u   $ 30 ohm shared, rppd for its flat temperature coefficient
xrlp top cp gnd rppd w=10u l=1.56u   $ 46 ohm, gain against the collector pole
xrln top cn gnd rppd w=10u l=1.56u

* pair, T side leads to cp
* No external degeneration. The units' own emitter resistance (14 ohm each)
* with re sets the gain near 2.2 on the 46 ohm load.
xq1a cp t tail gnd npn13G2 Nx=2   $ 1.25 mA per unit at tt, well below the knee
xq1b cp t tail gnd npn13G2 Nx=2
xq2a cn reff tail gnd npn13G2 Nx=2
xq2b cn reff tail gnd npn13G2 Nx=2

* tail, mirror of the headroom current less a fixed part
* The fixed part taken from ih matches the DAC's mid-code share and the shift
* sinks, so the whole load current, and with it the collector drop, stays
* proportional to the headroom.
xmih ih ih gnd gnd sg13_hv_nmos w=5u l=0.5u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u   $ unit, 70 uA at tt
xmt tail ih gnd gnd sg13_hv_nmos w=405u l=0.5u ng=20 as=97p ad=97p ps=60u pd=10u   $ 81 units, 5 mA at tt
xmsub ih ib gnd gnd sg13_hv_nmos w=1.12u l=0.5u ng=1 as=0.32p ad=0.32p ps=2.8u pd=2.8u   $ 0.28 of ib, 28 uA
xcih ih gnd cap_cmim w=10u l=10u   $ 150 fF, quiets the tail gate

* level shift, about 0.7 V at 0.45 mA
* The capacitors bypass the shift resistors, so the shift costs no bandwidth.
xrsp cp outp gnd rppd w=2u l=11.4u   $ 1.5 k
xrsn cn outn gnd rppd w=2u l=11.4u
xcsp cp outp cap_cmim w=36.5u l=36.5u   $ 2 pF, 50x the buffer input
xcsn cn outn cap_cmim w=36.5u l=36.5u

* shift sinks from ib
* A series resistor hides each sink's drain capacitance from the shifted node.
xmib ib ib gnd gnd sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u   $ unit, 100 uA
xmsp sp ib gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 as=7.7p ad=4.8p ps=22u pd=1u   $ 5x, 0.5 mA
xmsn sn ib gnd gnd sg13_hv_nmos w=20u l=0.5u ng=2 as=7.7p ad=4.8p ps=22u pd=1u
xrip outp sp gnd rppd w=1u l=3.8u   $ 1 k
xrin outn sn gnd rppd w=1u l=3.8u
xcib ib gnd cap_cmim w=10u l=10u   $ 150 fF

* wire loads
xcw_cp cp gnd cparasitic c=8f   $ collectors to DAC and shift, 40 um
xcw_cn cn gnd cparasitic c=8f
xcw_outp outp gnd cparasitic c=6f   $ shifted outputs to buffer, 30 um
xcw_outn outn gnd cparasitic c=6f
xcw_top top gnd cparasitic c=5f
xcw_tail tail gnd cparasitic c=8f
xcw_reff reff gnd cparasitic c=3f

.ends converter
