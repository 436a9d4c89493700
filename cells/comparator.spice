* comparator: npn preamplifier, divider level shift, StrongARM and set-reset latch
.subckt comparator inp inn strobe dec vcc vdd_logic gnd ib

* bias mirror
xmb0 ib ib gnd gnd sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 100 uA at about 1 V of Vgs, long L for matching
xmt1 tail1 ib gnd gnd sg13_hv_nmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ x2.5, 250 uA first-stage tail
xmt2 tail2 ib gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ x2, 200 uA second-stage tail
xmt3 tail3 ib gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ x2, 200 uA third-stage tail
xmt4 tail4 ib gnd gnd sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ x2, 200 uA fourth-stage tail
xcw_ib ib gnd cparasitic c=5f
xcw_tail1 tail1 gnd cparasitic c=10f
xcw_tail2 tail2 gnd cparasitic c=4f

* input isolation
xrip inp bp gnd rppd w=1u l=3.6u   $ 1 kohm keeps the 0.5 pF input off the output pads, 2 % shelf
xrin inn bn gnd rppd w=1u l=3.6u
xcw_bp bp gnd cparasitic c=15f   $ base rail along a row of 32 devices
xcw_bn bn gnd cparasitic c=15f

* first stage
* Each side is 32 separate Nx=1 instances because the kit draws one area
* factor per instance. 32 gives 0.8 mV of sigma at 100 C.
xq1p01 o1n bp tail1 gnd npn13G2 Nx=1
xq1p02 o1n bp tail1 gnd npn13G2 Nx=1
xq1p03 o1n bp tail1 gnd npn13G2 Nx=1
xq1p04 o1n bp tail1 gnd npn13G2 Nx=1
xq1p05 o1n bp tail1 gnd npn13G2 Nx=1
xq1p06 o1n bp tail1 gnd npn13G2 Nx=1
xq1p07 o1n bp tail1 gnd npn13G2 Nx=1
xq1p08 o1n bp tail1 gnd npn13G2 Nx=1
xq1p09 o1n bp tail1 gnd npn13G2 Nx=1
xq1p10 o1n bp tail1 gnd npn13G2 Nx=1
xq1p11 o1n bp tail1 gnd npn13G2 Nx=1
xq1p12 o1n bp tail1 gnd npn13G2 Nx=1
xq1p13 o1n bp tail1 gnd npn13G2 Nx=1
xq1p14 o1n bp tail1 gnd npn13G2 Nx=1
xq1p15 o1n bp tail1 gnd npn13G2 Nx=1
xq1p16 o1n bp tail1 gnd npn13G2 Nx=1
xq1p17 o1n bp tail1 gnd npn13G2 Nx=1
xq1p18 o1n bp tail1 gnd npn13G2 Nx=1
xq1p19 o1n bp tail1 gnd npn13G2 Nx=1
xq1p20 o1n bp tail1 gnd npn13G2 Nx=1
xq1p21 o1n bp tail1 gnd npn13G2 Nx=1
xq1p22 o1n bp tail1 gnd npn13G2 Nx=1
xq1p23 o1n bp tail1 gnd npn13G2 Nx=1
xq1p24 o1n bp tail1 gnd npn13G2 Nx=1
xq1p25 o1n bp tail1 gnd npn13G2 Nx=1
xq1p26 o1n bp tail1 gnd npn13G2 Nx=1
xq1p27 o1n bp tail1 gnd npn13G2 Nx=1
xq1p28 o1n bp tail1 gnd npn13G2 Nx=1
xq1p29 o1n bp tail1 gnd npn13G2 Nx=1
xq1p30 o1n bp tail1 gnd npn13G2 Nx=1
xq1p31 o1n bp tail1 gnd npn13G2 Nx=1
xq1p32 o1n bp tail1 gnd npn13G2 Nx=1
xq1n01 o1p bn tail1 gnd npn13G2 Nx=1
xq1n02 o1p bn tail1 gnd npn13G2 Nx=1
xq1n03 o1p bn tail1 gnd npn13G2 Nx=1
xq1n04 o1p bn tail1 gnd npn13G2 Nx=1
xq1n05 o1p bn tail1 gnd npn13G2 Nx=1
xq1n06 o1p bn tail1 gnd npn13G2 Nx=1
xq1n07 o1p bn tail1 gnd npn13G2 Nx=1
xq1n08 o1p bn tail1 gnd npn13G2 Nx=1
xq1n09 o1p bn tail1 gnd npn13G2 Nx=1
xq1n10 o1p bn tail1 gnd npn13G2 Nx=1
xq1n11 o1p bn tail1 gnd npn13G2 Nx=1
xq1n12 o1p bn tail1 gnd npn13G2 Nx=1
xq1n13 o1p bn tail1 gnd npn13G2 Nx=1
xq1n14 o1p bn tail1 gnd npn13G2 Nx=1
xq1n15 o1p bn tail1 gnd npn13G2 Nx=1
xq1n16 o1p bn tail1 gnd npn13G2 Nx=1
xq1n17 o1p bn tail1 gnd npn13G2 Nx=1
xq1n18 o1p bn tail1 gnd npn13G2 Nx=1
xq1n19 o1p bn tail1 gnd npn13G2 Nx=1
xq1n20 o1p bn tail1 gnd npn13G2 Nx=1
xq1n21 o1p bn tail1 gnd npn13G2 Nx=1
xq1n22 o1p bn tail1 gnd npn13G2 Nx=1
xq1n23 o1p bn tail1 gnd npn13G2 Nx=1
xq1n24 o1p bn tail1 gnd npn13G2 Nx=1
xq1n25 o1p bn tail1 gnd npn13G2 Nx=1
xq1n26 o1p bn tail1 gnd npn13G2 Nx=1
xq1n27 o1p bn tail1 gnd npn13G2 Nx=1
xq1n28 o1p bn tail1 gnd npn13G2 Nx=1
xq1n29 o1p bn tail1 gnd npn13G2 Nx=1
xq1n30 o1p bn tail1 gnd npn13G2 Nx=1
xq1n31 o1p bn tail1 gnd npn13G2 Nx=1
xq1n32 o1p bn tail1 gnd npn13G2 Nx=1
xr1p vcc o1p gnd rppd w=4u l=16u   $ 1 kohm, gain near 5 holds the Miller load on the base rail to 0.5 pF; 64 um2 for 0.3 % matching
xr1n vcc o1n gnd rppd w=4u l=16u
xcw_o1p o1p gnd cparasitic c=15f
xcw_o1n o1n gnd cparasitic c=15f

* second stage
* Eight a side, so its own offset is under 0.4 mV once divided by the first gain.
* Stages two to four swing 0.3 V at most. Each one's base can sit at VCC while
* the next collector is fully pulled down, so that swing is the largest forward
* Vbc, and a larger swing saturated the stage at the untrimmed offset.
xq2p1 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p2 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p3 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p4 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p5 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p6 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p7 o2n o1p tail2 gnd npn13G2 Nx=1
xq2p8 o2n o1p tail2 gnd npn13G2 Nx=1
xq2n1 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n2 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n3 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n4 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n5 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n6 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n7 o2p o1n tail2 gnd npn13G2 Nx=1
xq2n8 o2p o1n tail2 gnd npn13G2 Nx=1
xr2p vcc o2p gnd rppd w=2u l=11.4u   $ 1.5 kohm, 0.3 V full swing, gain near 5.5
xr2n vcc o2n gnd rppd w=2u l=11.4u
xcw_o2p o2p gnd cparasitic c=6f
xcw_o2n o2n gnd cparasitic c=6f

* third stage
xq3p1 o3n o2p tail3 gnd npn13G2 Nx=1
xq3p2 o3n o2p tail3 gnd npn13G2 Nx=1
xq3n1 o3p o2n tail3 gnd npn13G2 Nx=1
xq3n2 o3p o2n tail3 gnd npn13G2 Nx=1
xr3p vcc o3p gnd rppd w=2u l=11.4u
xr3n vcc o3n gnd rppd w=2u l=11.4u
xcw_o3p o3p gnd cparasitic c=5f
xcw_o3n o3n gnd cparasitic c=5f
xcw_tail3 tail3 gnd cparasitic c=3f

* fourth stage
* Two more stages of about 5 ahead of the divider keep the StrongARM's own
* offset, up to 50 mV at 1.08 V and 100 C, to a few tenths of a mV at the input.
xq4p1 o4n o3p tail4 gnd npn13G2 Nx=1
xq4p2 o4n o3p tail4 gnd npn13G2 Nx=1
xq4n1 o4p o3n tail4 gnd npn13G2 Nx=1
xq4n2 o4p o3n tail4 gnd npn13G2 Nx=1
xr4p vcc o4p gnd rppd w=2u l=9.5u   $ 1.25 kohm, 0.25 V swing plus 70 mV of divider current
xr4n vcc o4n gnd rppd w=2u l=9.5u
xcw_o4p o4p gnd cparasitic c=5f
xcw_o4n o4n gnd cparasitic c=5f
xcw_tail4 tail4 gnd cparasitic c=3f

* level shift
* A plain divider tracks VCC, so the latch inputs stay at 0.43 VCC (1.13 V at
* 2.625 V) with the preamplifier off, whichever supply or bias comes first.
* Its ratio error turns the 2.2 V common mode into a differential input of
* the latch, so the four resistors are large rppd (about 0.1 % each).
xrdtp o4p lp gnd rppd w=2u l=174u   $ 23 kohm top, light load on o4p
xrdbp lp gnd gnd rppd w=2u l=132u   $ 17 kohm bottom, ratio 0.43 keeps the latch inputs near 0.95 V
xrdtn o4n ln gnd rppd w=2u l=174u
xrdbn ln gnd gnd rppd w=2u l=132u
xclp lp gnd cap_cmim w=3.6u l=3.6u   $ 20 fF soaks up the latch kickback
xcln ln gnd cap_cmim w=3.6u l=3.6u
xcw_lp lp gnd cparasitic c=3f
xcw_ln ln gnd cparasitic c=3f

* latch supply
* The latch and its logic run 0.1 V below VDD_LOGIC. Their decisions kick
* nodes some tens of mV past their own rail, and on VDD_LOGIC itself that
* broke the 1.32 V that an sg13_lv device may see at the fast corners.
* The drop comes from a resistor divider, so it is there whenever VDD_LOGIC
* is, even with IREF still off.
xrl vdd_logic vlatch gnd rppd w=2u l=7.6u   $ 1 kohm
xrls vlatch gnd gnd rppd w=1u l=43u   $ 12 kohm, about 100 uA and a 0.1 V drop
xcl vlatch gnd cap_cmim w=36u l=36u   $ 2 pF holds the rail through a decision
xcw_vlatch vlatch gnd cparasitic c=10f

* internal clock
* The strobe reaches the first inverter through an RC of about 40 ps, and two
* small inverters soften the edge further. A 20 ps edge straight on the gate
* kicked clkb and the precharged latch nodes above VDD_LOGIC. The divider
* keeps the gate 10 % below the strobe's own high level, so a small dip of
* clkb under ground cannot put 1.32 V across the inverter.
xrsf strobe strobe_f gnd rppd w=1u l=7.2u   $ 2 kohm
xrsg strobe_f gnd gnd rppd w=1u l=65u   $ 18 kohm, ratio 0.9
xcsf strobe_f gnd cap_cmim w=3.6u l=3.6u   $ 20 fF
xmc1n clkb strobe_f gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ small first stage, slow edge
xmc1p clkb strobe_f vlatch vlatch sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc2n clk clkb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2p clk clkb vlatch vlatch sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ slow rising edge, less kick on o1 and o2
xcw_clkb clkb gnd cparasitic c=2f
xcw_clk clk gnd cparasitic c=4f

* StrongARM latch
xmtail tail clk gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin1 x1 lp tail gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ long L for a few mV of latch offset
xmin2 x2 ln tail gnd sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 o1 o2 x1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 o2 o1 x2 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 o1 o2 vlatch vlatch sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 o2 o1 vlatch vlatch sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1 o1 clk vlatch vlatch sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ precharge in under 1 ns, small Cgd
xmr2 o2 clk vlatch vlatch sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The source nodes need their own precharge. Left to charge through xmn1 and
* xmn2, they reached only 0.51 V of a 0.98 V rail at ss, 100 C and 1.08 V, so
* the cross-coupled pair conducted from the start of each decision and its
* mismatch was hardly divided by the input pair's gain.
xmr3 x1 clk vlatch vlatch sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ x1 to the rail in under 1 ns
xmr4 x2 clk vlatch vlatch sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcw_tail tail gnd cparasitic c=2f
xcw_x1 x1 gnd cparasitic c=2f
xcw_x2 x2 gnd cparasitic c=2f
xcw_o1 o1 gnd cparasitic c=2f
xcw_o2 o2 gnd cparasitic c=2f

* set-reset latch
* Inverters give o1 and o2 the same load whatever the latch holds. Wired
* straight to the latch gates, the held state tipped the next decision.
xmi1n set o1 gnd gnd sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ long L, slow falling edge
xmi1p set o1 vlatch vlatch sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2n reset o2 gnd gnd sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmi2p reset o2 vlatch vlatch sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Set and reset pull one side of a weak cross-coupled pair to ground. A NOR
* latch left its PMOS stack node floating, and gate edges lifted it 0.15 V
* above VDD_LOGIC at each decision.
xmss qb set gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ overrides the keeper
xmsr q reset gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkqp q qb vlatch vlatch sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ weak keeper, set and reset overcome it
xmkqn q qb gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkbp qb q vlatch vlatch sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkbn qb q gnd gnd sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output driver
xmdn dec qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdp dec qb vlatch vlatch sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcw_set set gnd cparasitic c=2f
xcw_reset reset gnd cparasitic c=2f
xcw_q q gnd cparasitic c=2f
xcw_qb qb gnd cparasitic c=2f
.ends comparator
