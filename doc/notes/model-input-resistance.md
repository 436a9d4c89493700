# Input resistance of the model's photodiode network

The model takes the photodiode and bond-wire network from equation (1) of the InP reference, which treats the input stage's input impedance as a constant R_in. In the first cut of the model bench R_in was the real part of the simulated input impedance at 1 GHz, 18.8 ohm at tt. The model's bandwidth then came out 25.2 GHz against the transistors' 23.9 GHz (5.6 % high), and its current transfer ratio peaked later and higher than the simulated one.

The assumption of equation (1) does not hold for this stage. The same AC run gives a stage input impedance of 18.8 + 1.8j ohm at 1 GHz, 40.9 + 13.4j ohm at 15 GHz and 53.7 - 12.0j ohm at 25 GHz at tt, so the reference's condition (imaginary part under 25 % of R_in, R_in within 30 % over the band) is missed. With 18.8 ohm the network's peaking sits well above the band edge, which puts 1.27 of current gain at 25 GHz where the transistors have 0.96.

R_in is now the value for which equation (1) comes closest, in least squares, to the simulated I_in / I_d between 1 and 40 GHz (47 ohm at tt). That gave 22.6 GHz against 23.9 GHz, 5.3 % low. A single R_in cannot follow a resonance that the stage's own impedance shapes, so the model stays a few percent low at every corner: 3.3 % to 6.2 % in the CI run named in the README, with the chain's AC run at code 100000 as the ac testbench has it. The first runs above took the AC run at code 000000, which moved the figures by a few tenths of a percent. The row allows 10 %.

The model bench has since refitted R_in with the input stage to the chain's single-bit pulse and AC shape (see the note on the model's eye), which puts it near 19 ohm at every corner and the bandwidth within 1.3 %.
