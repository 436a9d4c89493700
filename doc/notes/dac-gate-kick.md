# DAC switch gates above VDD_LOGIC

The stress testbench read 1.3218 V on the DAC's bit-5 inverter (xmip5, xmin5) at ff_cold and
ff_hot, where VDD_LOGIC is 1.32 V, and the ramp testbench read 1.3234 V on every bit's inverter
at the same corners. The switch gate lines were held at the rail by the kit buffers and the DAC's
own inverters, and the switches' gate capacitance couples the movement of their sources (the
cascode source nodes, which follow the converter collectors a little) back into them. Any kick
above a line held at the rail breaks the 1.32 V row, however small it is, so a decoupling
capacitor alone cannot mend it.

Every gate line now has 50 kΩ to a node at half VDD_LOGIC, so the drivers hold a high line some
tens of mV below the rail and a low line as far above ground. With that, no DAC device is the
worst any more. The stress testbench at ff_hot now reads 1.32025 V on the kit buffers at the
logic boundary (xbc0 to xbc5). Their internal node (net1) sits at VDD_LOGIC while the code bit is
low, and the same kicks on the code line reach it through the gate-drain capacitance of the
buffer's output stage. The DAC cannot hold that node off the rail. The fix needs the line the
buffers drive to stay still, for example a DAC-local inverter between each code line and its
switches, or the boundary buffers on a supply below VDD_LOGIC like the comparator's latch.

The boundary buffers (the six code buffers, the strobe buffer and the decision buffer) now run
between two rails made from VDD_LOGIC by a 200 Ω, 12.8 kΩ, 200 Ω divider, each held by 0.6 pF,
about 20 mV inside VDD_LOGIC and ground. A rail on the high side alone was not enough: the inner
node of a buffer whose input is high sat on ground, and a kick below ground put 1.32024 V between
its gate and drain at ff_hot. With both rails moved in, the stress testbench reads 1.2986 V at
ff_hot, and the ramp testbench 1.3026 V at ff_cold and 1.2998 V at ff_hot (schematic, with the
input stage extracted).
