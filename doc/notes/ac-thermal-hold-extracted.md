# Thermal holds in the ac testbench on extracted blocks

With the input stage and the converter both simulated from their extracted layout, the ac
testbench fails at every corner that was run (`signoff sim signoff/tia.toml ac` at tt and ss_hot).
ngspice reports a singular matrix at nodes such as xdut.xconv.xq1d.t, gives up on the operating
point and reaches no figure. The run at tt spends 3 min 54 s before it stops.

The hold capacitors in generated/thermal_hold.spice name the thermal node of every npn13G2 by its
schematic instance (xdut.xconv.xq1a.t). The extracted netlist merges units that share all their
nets and renames them (x52 and so on), so each such capacitor makes a new node of its own with
nothing else on it, which has no DC path. Devices alone on their nets keep their names (xqfp,
xr1) and are held as intended. The stress testbench's current probes meet the same renaming (see
the note on current probes on the extracted input stage).

The generator in tools/thermal_hold.py must take its npn list from the netlist that is simulated,
or hold every npn13G2 that the extracted cells contain. A hand run of the same decks, with holds on
the instances of the extracted itia and converter, gives 52.84 dBohm, 23.55 GHz and 1.16 dB of
peaking at tt, and 51.42 dBohm, 18.26 GHz and 1.07 dB at ss_hot. That hand run is not a sign-off
figure.

The Makefile now runs `signoff extract` on each drawn block and gives its extracted netlist to the
generators ahead of the schematics, so generated/thermal_hold.spice and the stress testbench's probes
name the devices as the simulated netlist does (xdut.xitia.X57 and so on). With that the ac
testbench at tt gave 52.85 dBohm, 23.54 GHz and 1.16 dB with both blocks extracted.
