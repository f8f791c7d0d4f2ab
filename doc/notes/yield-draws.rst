Yield draws of the conveyor parameters
======================================

Failure: ``make yield`` on 2026-12-25, the first run with the passives cell, gave a bandpass Q sigma of
0.553 in the model's 10,000 samples and 7,463 of them within 4.4 to 5.6, against a sigma of 0.144 and
9,988 held before. The model's closed form, solved on the 200 parameter sets that ``model_spread``
measured, gave a bandpass Q sigma of 0.093 with every set held, so the draws and not the runs made the
spread.

Cause: the estimate drew each conveyor's 13 parameters from a normal distribution with the covariance of
their raw values, and factored that covariance by its eigenvalues. The parameters span some 24 decades
(the Y capacitances near 5e-14 F with spreads of 1e-16 F, the follower's pole near 3e7 Hz with a spread
of 2e5 Hz), and the eigenvectors of such a matrix carry rounding errors of the largest entries into the
smallest directions. a1 and a2 of one conveyor follow each other to 1e-4 (their correlation is 1.000 to
three places), and the draws spread a1 - a2 about twice as wide as the runs; the bandpass at Q 5 turns
that into Q. The draws before the passives cell came in were wider than the runs too (0.144 against
the same closed form's figure, which was not taken then).

Fix: ``conveyor_spread`` returns the covariance of each parameter's relative deviation from its mean, as
``passive_spread`` already did, and the draws scale the mean by one plus a relative draw. The same run's
records then gave a bandpass Q sigma of 0.097, beside 0.093 from the 200 parameter sets, a lowpass Q
sigma of 0.0103 beside 0.0101, and every bandpass sample held. ``tests/test_yield.py`` holds a case of
a1 and a2 that follow each other to 1e-4 beside a pole of 3e7 Hz, which the raw covariance drew at
twice the runs' spread.

What stays open: the model's lowpass Q sigma (0.0103) is 0.75 times that of the 40 transistor samples
of lp_mismatch (0.0137), 2.2 standard errors of a 40-sample sigma apart. The closed form on the measured
parameter sets gives the same 0.0101, so the gap lies in what the model leaves out, such as the
mismatch of the bias and of the buffers, and not in the draws. It was not broken down further.
