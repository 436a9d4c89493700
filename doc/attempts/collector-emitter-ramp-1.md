# collector_emitter_ramp, attempt 1: a kick on the converter's tail gate

Change: a 1 pF MIM capacitor from VCC to the converter's tail gate (ih_conv) in the bias block, so that the gate charges while VCC rises instead of waiting for I_H.

Run: ramp testbench, VCC first and VDD_LOGIC first, IREF at 80 ns, input stage and converter extracted, at ff_cold and ff_hot (`signoff sim`, scratch copy, then on the project).

Result: the converter's reference-side units went from 1.70 V to 1.31 V at ff_hot, and the row was met there (1.37 V, on a buffer device). 2 pF gave 1.23 V but drove the signal device's Vbc to 0.73 V forward. At ff_cold the worst device moved to the bias block's delta-Vbe stage, 1.659 V. Kept, at 1 pF.
