Power-up bench time
===================

The power-up bench simulates a 1 us and a 10 ms supply ramp in one 10 ms transient. In a trial with the bias block and a stand-in core, a maximum step of 200 ns took 50,000 points and 19 s, at the edge of the 20 s budget for one bench run. A maximum step of 2 us cut it to about 4 s and moved the figures by less than 0.001% of their value, because the ramps are slow and the step control still resolves every fast event.
