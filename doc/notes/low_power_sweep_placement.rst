Low-power sweep placement
=========================

The model's single-tone sweep in low power first ran 13 dB under high gain's levels, -43 to -28 dBm available at every corner. At a held-out hot corner with the high supply, ff_085C_1v98_low, its cubic term at the top step was 0.025 dB against a worst residual of 0.0074 dB, so ``lp_iip3_cubic`` read 3.33 against its bound of 4, although the model put IIP3 at -2.5 dBm, 9.5 dB over the limit. At the five sign-off corners the ratio was 5.9 to 26.9, lowest at ss_085C_1v62.

Two things set the ratio. The top step at -28 dBm sat 22 to 26 dB under the intercept, where a cubic changes the gain by only 0.02 to 0.05 dB. The weakest step, at 4.5 mV of emf, read up to 0.003 dB under the cubic through the other three, which made most of the residual.

The sweep is now placed from the mode's compression point at each corner. Two probe steps at -38 and -28 dBm give a cubic through two points, whose 1 dB compression point is taken 9.64 dB under its intercept. The top step goes 11 dB under that point, where a cubic changes the gain by about 0.075 dB, and a third step half-way between -28 dBm and the top. The fit uses all four steps. The top is kept 1 to 12 dB above the probe's -28 dBm, so a probe that reads almost no compression can't throw the sweep into the mode's compression, and the rows ``lp_iip3_sweep`` and ``lp_iip3_residual`` still judge the result.

The compression point of the fitted cubic lies 3 to 6 dB under the mode's own, which the level sweep records at -11.5 to -7.8 dBm in low power, so the distance that the bench prints is the smaller one.

==============  =========  =====================  ===========  ========  ===========  =====================
corner          top        under its compression  gain change  residual  cubic over   IIP3 before and after
                (dBm)      point (dB)             (dB)         (dB)      residual     (dBm)
==============  =========  =====================  ===========  ========  ===========  =====================
tt_027C_1v80    -25.3      10.96                  0.063        0.0010    73.6         -4.68, -4.70
ss_085C_1v62    -24.7      10.82                  0.072        0.0017    45.6         -4.13, -4.25
ss_m20C_1v62    -25.0      10.92                  0.067        0.0008    99.5         -4.38, -4.41
ff_m20C_1v98    -24.9      10.70                  0.061        0.0021    38.5         -4.29, -4.55
ff_m20C_1v62    -26.1      11.11                  0.051        0.0008    89.8         -5.50, -5.39
==============  =========  =====================  ===========  ========  ===========  =====================

At the held-out ff_085C_1v98_low the ratio is now 18.4, with the top at -23.1 dBm, 10.3 dB under the cubic's compression point, and a gain change of 0.065 dB. At ss_085C_1v98_high it is 56.0.

IIP3 moves by 0.26 dB or less at the five corners, because the fit now spans -38 dBm to the placed top instead of -43 to -28 dBm, and the mode's gain curve is not a pure cubic.

The figures come from ``signoff sim signoff/lovage_lna.toml model --at lp_pin=1`` on the extracted blocks, and from a scratch configuration with the two hot corners.
