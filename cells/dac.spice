* dac: 6-bit current steering into the converter collectors, half-LSB offset

.subckt dac cp cn d0 d1 d2 d3 d4 d5 vcc vdd_logic gnd ib

* bias stack
* ib sets both the unit gate (gu) and, one Vgs higher, the cascode gate at the ib pin
* itself. The cascodes cap every lv terminal below that level whichever supply rises first.
xmtop ib ib gu gnd sg13_hv_nmos w=40u l=0.45u ng=4 as=12p ad=9.6p ps=30u pd=4u   $ wide, near threshold, puts ib near 1.8 V
xmref gu gu gnd gnd sg13_hv_nmos w=27.4u l=1u ng=4 as=8.2p ad=6.6p ps=21u pd=4u   $ 2.67 units, 100 uA
xcgu gu gnd cap_cmim w=18u l=18u   $ 0.5 pF, holds the unit gates
xcib ib gnd cap_cmim w=14u l=14u   $ 0.3 pF, holds the cascode gates

* cascodes
xmcp cp ib hp gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=9.0p ad=7.7p ps=20u pd=2u   $ narrow to spare the collector node, 2.4 mA at full code
xmcn cn ib hn gnd sg13_hv_nmos w=32u l=0.45u ng=4 as=9.0p ad=7.7p ps=20u pd=2u

* fixed units
* One unit on hp and two on hn balance the outputs at code 32, half an LSB
* from the 31/32 midpoint, and keep both cascodes on at the end codes.
xmfp0 hp gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u   $ unit sink, 37.5 uA, L=1u for matching
xmfn0 hn gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmfn1 hn gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* gate line bias
* Every switch gate line is pulled toward mid-supply through 50 kohm, so the kit
* buffers and the inverters that drive it hold it some tens of mV inside both
* rails. A line held right at VDD_LOGIC or ground has no margin to the 1.32 V
* that an sg13_lv device may see, and the switches' gate capacitance kicks it
* by a few mV whenever the cascode sources move (data, supply ramps).
xrgt vdd_logic gmid gnd rppd w=1u l=36u   $ 10 kohm
xrgb gmid gnd gnd rppd w=1u l=36u         $ 10 kohm, gmid at half VDD_LOGIC
xcgm gmid gnd cap_cmim w=18u l=18u        $ 0.5 pF, holds gmid against the line currents

* bit 0
xrg0 d0 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn0 d0b gmid gnd rppd w=0.5u l=95u
xmip0 d0b d0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin0 d0b d0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp0 hp d0 b0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ 1 um per unit, Vgs 0.6 V
xmsn0 hn d0b b0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmu0_0 b0 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* bit 1
xrg1 d1 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn1 d1b gmid gnd rppd w=0.5u l=95u
xmip1 d1b d1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin1 d1b d1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp1 hp d1 b1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmsn1 hn d1b b1 gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmu1_0 b1 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu1_1 b1 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* bit 2
xrg2 d2 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn2 d2b gmid gnd rppd w=0.5u l=95u
xmip2 d2b d2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin2 d2b d2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp2 hp d2 b2 gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmsn2 hn d2b b2 gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xmu2_0 b2 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu2_1 b2 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu2_2 b2 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu2_3 b2 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* bit 3
xrg3 d3 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn3 d3b gmid gnd rppd w=0.5u l=95u
xmip3 d3b d3 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin3 d3b d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp3 hp d3 b3 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.92p ps=9.16u pd=0.96u
xmsn3 hn d3b b3 gnd sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.92p ps=9.16u pd=0.96u
xmu3_0 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_1 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_2 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_3 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_4 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_5 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_6 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu3_7 b3 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* bit 4
xrg4 d4 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn4 d4b gmid gnd rppd w=0.5u l=95u
xmip4 d4b d4 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin4 d4b d4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp4 hp d4 b4 gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.84p ps=10.1u pd=1.92u
xmsn4 hn d4b b4 gnd sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.84p ps=10.1u pd=1.92u
xmu4_0 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_1 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_2 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_3 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_4 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_5 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_6 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_7 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_8 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_9 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_10 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_11 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_12 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_13 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_14 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu4_15 b4 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* bit 5
xrg5 d5 gmid gnd rppd w=0.5u l=95u   $ 50 kohm
xrgn5 d5b gmid gnd rppd w=0.5u l=95u
xmip5 d5b d5 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u   $ minimum inverter
xmin5 d5b d5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xmsp5 hp d5 b5 gnd sg13_lv_nmos w=32u l=0.13u ng=8 as=8.08p ad=7.68p ps=12u pd=3.84u
xmsn5 hn d5b b5 gnd sg13_lv_nmos w=32u l=0.13u ng=8 as=8.08p ad=7.68p ps=12u pd=3.84u
xmu5_0 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_1 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_2 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_3 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_4 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_5 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_6 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_7 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_8 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_9 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_10 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_11 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_12 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_13 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_14 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_15 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_16 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_17 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_18 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_19 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_20 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_21 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_22 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_23 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_24 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_25 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_26 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_27 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_28 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_29 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_30 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u
xmu5_31 b5 gu gnd gnd sg13_hv_nmos w=10.3u l=1u ng=2 as=3.0p ad=2.5p ps=12u pd=1u

* wire loads
xcw_hp hp gnd cparasitic c=15f   $ switch drains across the array
xcw_hn hn gnd cparasitic c=15f
xcw_gu gu gnd cparasitic c=20f   $ unit gate line
xcw_b0 b0 gnd cparasitic c=2f
xcw_b1 b1 gnd cparasitic c=4f
xcw_b2 b2 gnd cparasitic c=6f
xcw_b3 b3 gnd cparasitic c=8f
xcw_b4 b4 gnd cparasitic c=10f
xcw_b5 b5 gnd cparasitic c=12f

.ends dac
