# Thermal time constant of npn13G2 in ngspice

The kit's model card gives the unit npn13G2 (Nx=1) rth = 11.35 K/mW and cth = 0.43 pJ/K, which
makes 4.87 ns, and the first estimates of the self-heating tail used that figure. ngspice does not
simulate it. Its VBIC setup raises any cth below 1 pJ/K to 1 pJ/K whenever rth is given, so a unit
device runs with 1 pJ/K and a time constant of 11.35 ns. The devices with Nx=2 (cth 0.83 pJ/K in
the card) are raised as well and give 6.1 ns, while Nx=4 keeps its 1.6 pJ/K and 5.2 ns.

We saw it first as a mismatch. A step of collector voltage on a lone unit at 0.1 K of heating
settles its thermal node with 11.4 ns (Nx=2 6.1 ns, Nx=4 5.25 ns), and `showmod` prints cth as
1e-12 once the circuit is set up, against 4.29e-13 before. A 100 uA photocurrent step on the whole
chain at tt, devices free to heat, creeps from 43.4 mV to 52.0 mV, and one exponential fits that
creep with 10.9 ns over 40 ns (10.5 ns over the first 16 ns). The chain's shelf therefore comes
almost all from unit devices.

The model takes its thermal time constant from the simulator at run time. The model testbench
places one unit npn13G2 beside the chain and reads rth × cth of its model after setup, which is
11.35 ns at every corner. Typing in 4.9 ns would have made the model's slow tail settle more than
twice as fast as the transistors'.

The creep of a long run scales the same way. With a 21.6 % shelf, 72 identical bits (2.88 ns)
creep by 21.6 % × (1 − e^(−2.88/11.35)) = 4.8 % of the step, not the 9.7 % that 4.87 ns gives,
and the tail takes about 50 ns rather than 20 ns to fall below 1 %.
