# Buffer cascodes past the high-injection knee

The stress testbench read 7.3 mA (xbuf.xq3) and 7.5 mA (xbuf.xq4) at ff_hot, where each
cascode was one Nx=3 device. The kit's model puts the knee current ikf at 2.25 mA per emitter,
6.75 mA for three, so both ran in high injection, with a forward Vbc of about 0.19 V dark
because the outputs sit below the shared base node near VCC.

We gave each cascode a fourth emitter (Nx=4, ikf 9 mA). At ff_hot each emitter now carries
1.9 mA, the same density as the input pair below it, and the stress testbench reads 7.27 and
7.48 mA against the 9 mA knee. The base level stays at VCC because lowering it would forward
bias the input pair at ss_cold, where its Vbc is already -0.085 V. The cascodes' forward Vbc of
about 0.19 V stays, which injects nothing of note. The extra emitter area costs some output
capacitance: the buffer block's bandwidth went from 63.8 to 62.2 GHz at ss_hot and from 71.3 to
69.4 GHz at tt.
