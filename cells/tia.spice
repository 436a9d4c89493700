* tia: top level of cleaneye-tia
.subckt tia in outp outn vcc gnd vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec

* bias
xbias iref vcc gnd ih_itia ib_conv ih_conv ib_buf ib_dac ib_cmp vcas bias

* input stage, its replica and the gain-stage peaking inductor
xitia in t ref lt f fb fr fbr vcc gnd ih_itia vcas itia
xlitia vcc lt inductor l=100p

* feedback loops, closed here
* Each loop runs through a zero-valued voltage source pair with a zero current source between
* them, so that the stab testbench can inject by alter without ports. They sit at the undrawn top
* level because an ideal element inside a drawn block fails LVS.
vinjm fb jm dc 0
vsensm jm f dc 0
iinjm gnd jm dc 0
vinjr fbr jr dc 0
vsensr jr fr dc 0
iinjr gnd jr dc 0

* converter with the DC balance DAC on its collectors
xconv t ref cp cn mp mn vcc gnd ih_conv ib_conv converter
xdac cp cn d0 d1 d2 d3 d4 d5 vcc vdd_logic gnd ib_dac dac

* output buffer
xbuf mp mn outp outn vcc gnd ib_buf buffer

* offset comparator
xcmp outp outn strobe_a dec_a vcc vdd_logic gnd ib_cmp comparator

* logic boundary
* The boundary buffers run between rails about 20 mV inside VDD_LOGIC and ground. The DAC
* switches kick the code lines by a fraction of a mV during data and supply ramps, and the
* comparator kicks the strobe and decision lines. Through a buffer's output stage that reached its
* inner node, which sits on a rail, and any kick put an sg13_lv device over the 1.32 V that it may
* see at the high logic supply.
xrcode vdd_logic vcode gnd rppd w=4u l=2.93u   $ 200 ohm
xrbleed vcode gcode gnd rppd w=1u l=49u   $ 12.8 kohm, 100 uA sets both drops with every line idle
xrcgnd gcode gnd gnd rppd w=4u l=2.93u   $ 200 ohm
xccode vcode gnd cap_cmim w=20u l=20u   $ 0.6 pF
xccgnd gcode gnd cap_cmim w=20u l=20u
xbc0 d0 code0 vcode gcode sg13g2_buf_1
xbc1 d1 code1 vcode gcode sg13g2_buf_1
xbc2 d2 code2 vcode gcode sg13g2_buf_1
xbc3 d3 code3 vcode gcode sg13g2_buf_1
xbc4 d4 code4 vcode gcode sg13g2_buf_1
xbc5 d5 code5 vcode gcode sg13g2_buf_1
xbs strobe_a strobe vcode gcode sg13g2_buf_2
xbd dec dec_a vcode gcode sg13g2_buf_1

* wire loads between blocks
xcw_t t gnd cparasitic c=8f        $ itia to converter, about 40 um
xcw_ref ref gnd cparasitic c=5f
xcw_cp cp gnd cparasitic c=6f      $ DAC outputs reach the converter collectors
xcw_cn cn gnd cparasitic c=6f
xcw_mp mp gnd cparasitic c=5f
xcw_mn mn gnd cparasitic c=5f
xcw_op outp gnd cparasitic c=10f   $ buffer to pad and comparator
xcw_on outn gnd cparasitic c=10f
xcw_vcode vcode gnd cparasitic c=10f   $ boundary rails to eight buffers
xcw_gcode gcode gnd cparasitic c=10f
.ends tia
