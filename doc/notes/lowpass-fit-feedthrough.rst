Lowpass fit with q5 high
========================

The notch bench fits the lowpass of the same q5 state to find the f0 at which the notch is read. With
q5 high the fit of a biquad with one extra pole left 8% rms residual and gave no figure.

Cause: with q5 high the lowpass passband gain is R4/R3 = 0.141, and feedthrough near -45 dB turns the
phase above 2 MHz, which no all-pole model follows.

Fix: the fit carries one real zero as well as the extra pole. With q5 low the f0 moved by 0.08%; with
q5 high the residual fell to 1.3%. A fitted zero below f0 is rejected, so a bandpass is not taken for
a lowpass.

This fit still leaves 1.8 to 2.3% rms residual with q5 high and puts the q-5 pole pair about 0.3% away
from the bandpass peak at tt, slow and fast (the notch runs of the sign-off run of 2026-12-25), so the
notch testbench fits its lowpass with a model of its own (the q-5 pole pair note). The lowpass, modes,
trim and model testbenches fit q5 low responses, where this fit leaves under 0.5% residual. The broad
pair at Q 0.707 is less well pinned there: the notch's fit of three zeros and four poles puts it 0.5,
0.8 and 1.1% lower at slow, tt and fast in the same runs.
