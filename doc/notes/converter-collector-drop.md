# Converter collector drop and fixed currents

The converter's collectors must sit about 0.6 H below VCC, so that the pair stays out of saturation at ss_cold and below 1.45 V Vce at ff_hot with signal. The load carries the pair current, which follows I_H, and two currents that do not: the DAC's mid-code share and the level-shift sinks. With these fixed currents flowing through the load, the drop grew only 1.4 times from ss_cold to ff_hot while H grows about twice. Once the DAC full scale was raised, Vbc at ss_cold reached about 0 V with a 150 mVpp swing at T, and Vce at ff_hot came near 1.48 V.

We fixed it by taking a fixed current (0.28 of ib) away from the I_H mirror's input. The tail then follows H minus an offset, and the offset is sized so that the tail current removed matches the fixed current added. The total load current, and with it the drop, is again close to proportional to H. The cost is a lower pair current at ss_cold, so the converter's gain there is about 1.7 against 2.26 at tt with the 46 ohm loads.

The load resistors were first rsil. Its temperature coefficient (about +0.3 %/K, 71 ohm at ss_hot for 51 ohm at tt) added a drop that I_H does not follow, so the loads are rppd, which is nearly flat in temperature.
