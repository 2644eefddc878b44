Power-up bench time
===================

The power-up bench simulates a 1 us and a 10 ms supply ramp in one 10 ms transient. In a trial with the bias block and a stand-in core, a maximum step of 200 ns took 50,000 points and 19 s, at the edge of the 20 s budget for one bench run. A maximum step of 2 us cut it to about 4 s and moved the figures by less than 0.001% of their value, because the ramps are slow and the step control still resolves every fast event.

With the extracted core (303 transistors a copy, two copies in the deck) the bench took 31.8 s of CPU at tt_027C_1v80 with the 2 us step. A maximum step of 5 us brings it to 15.3 s, and the figures at tt_027C_1v80 and ff_m20C_1v62 moved in the fifth digit (settling 0.032738% to 0.032737% and 0.17734% to 0.17731%).
