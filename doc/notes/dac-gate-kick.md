# DAC switch gates above VDD_LOGIC

The stress testbench reads 1.3218 V on the DAC's bit-5 inverter (xmip5, xmin5) at ff_cold and
ff_hot, where VDD_LOGIC is 1.32 V, and the ramp testbench reads 1.3234 V on every bit's inverter
at the same corners. The switch gate lines are held at the rail by the kit buffers and the DAC's
own inverters, and the switches' gate capacitance couples the movement of their sources (the
cascode source nodes, which follow the converter collectors a little) back into them. Any kick
above a gate held at the rail breaks the 1.32 V row, however small it is, so a decoupling
capacitor alone cannot mend it. The fix needs the switch gates driven to a level below the rail.
It is not made yet, and both rows are on the pending list.
