# DAC range with the reduced converter load

At 1.4 mA full scale the DAC gave 68 mV of range (1.08 mV a code) at the outputs. The converter load had been cut from 65 to 40 ohm for bandwidth, and the level shift passes 0.87 of the signal at DC, so each unit of current moves the outputs about half as much as first planned. The unit current is now 37.5 uA (2.4 mA full scale), which gives about 113 mV of range and 1.8 mV a code at tt. The converter's tail takes the extra mid-code share into account (see the note on the collector drop).
