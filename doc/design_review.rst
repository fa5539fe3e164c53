Second review of the plan: cases
================================

Cases found by reading the plan and the specification, each checked here by the shortest run that shows
it. Each case that held for the plan is kept, in the project's own words, with what answers it.

1. The CFOA stability bench left out the lowest-current X-Y loops
-----------------------------------------------------------------

The plan broke the X-Y loop of K2, M1I, M2I and M3I only, whose peak X currents are 19 to 43 uA. The
scale k follows each instance's peak X current (model/sizing.py: F3 7 uA, F2 and M3Q 8 uA), so F2, F3,
K1, K3 and the Q-path mains get smaller X stages, while the loop's compensation and the gate load on X do
not shrink in proportion: their output pole can sit lower and their margin below the mains'. A row that
printed the mains' worst could pass with one of these below 45 degrees.

Answer: benches/cfoa_loop.sp breaks the X-Y loop of every distinct combination of k, R_X and Z outputs
attached to X (eleven loops, F2, F3, K1, K3 and M1Q to M3Q among them) and the W loop on 2 pF, prints
each, and prints the worst as the row cfoa_phase_margin.

2. Input noise divided by the peak gain under-reads the 1 to 3 MHz figure
-------------------------------------------------------------------------

"Output noise / wanted gain" did not say where to divide. Dividing the integrated output noise by the
0 dB peak gain ignores that the wanted gain is 2.6 dB down at 1 MHz and 5 dB down at 3 MHz while noise
entering at the inner nodes is not; the figure then reads about 10 % low.

Answer: the figure is defined, in measure/noise.py and in the README, as the square root of the
integral over 1 to 3 MHz of 2 S_out(f)^2 / \|H_w(f)\|^2, the density divided by the wanted gain at each
frequency. benches/noise.sp writes the output density and the wanted gain on the same grid;
tests/test_measure.py checks the referral on a case whose gain varies with frequency, where the
peak-gain division gives a figure more than 10 % lower.
