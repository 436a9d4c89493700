# Current probes on the extracted input stage

With the input stage simulated from its extracted layout, the stress testbench stopped at tt
(`signoff sim signoff/tia.toml stress --corner tt`) with "no such device or model name
q.xdut.xitia.xq1a.qnpn13g2" and 19 more, one for every unit of Q1 to Q6. The extracted netlist
keeps an npn13G2's schematic name only where the device is alone on its nets, and the units of
each of these devices share all three nets. The same holds for the replica's units now that the
replica is full scale, while every node that the probes read keeps its schematic name.

The probe generator now reads the extracted netlists of the drawn blocks ahead of their
schematics (see the note on thermal holds on extracted blocks), so every unit is probed under its
extracted name. The itia block testbench reads the block's supply through its own source instead
of the follower currents.
