# Trim testbench operating point under KLU

The trim testbench ran with KLU for speed. After the cascode base generator moved into the bias
block, mismatch sample 10 at tt stopped before its transient: the operating point failed in
dynamic gmin stepping, true gmin stepping and source stepping, and the transient operating point
ended with "timestep too small" after singular-matrix warnings at an input-stage resistor node.
The same deck with the default sparse solver converged in 2.4 s.

KLU is gone from the trim testbench. What it saved is made up, and more, by a 250 ps step ceiling,
ngspice's default truncation-error tolerance (`set xtrtol=7`, which XSPICE devices otherwise cut
to 1) and operating points that go straight to gmin stepping. A nominal trim at ss_hot takes
44 s with these settings, and every one of the 50 mismatch samples converges in the CI run.
