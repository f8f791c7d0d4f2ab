# Damaged inputs

Each file here is a lowpass AC file in the wrdata layout that has exactly one flaw, and each must make
`python3 -m biquad.post lp` exit non-zero without printing a figure. The files are written by
`make_cases.py` beside them (`python3 -m tests.cases.make_cases`, from the project root), which starts
from an analytic lowpass at 1 MHz and Q 0.7071 that passes, and damages it. A test checks that the
files still match the script.

| File | Flaw |
|---|---|
| lp_cut_midline.txt | cut inside the last number of the last line, with no final newline |
| lp_cut_short.txt | ends cleanly at 1 MHz, short of the 3 MHz that the fit needs |
| lp_header_columns.txt | the header names four columns over lines of five |
| lp_text_field.txt | a number with the letter O in its exponent |
| lp_nan_field.txt | a field of `-nan` |

## Sign-off values

`values_two_orders.csv` is hand-written in the layout of the sign-off tool's `values.csv`. Its corners
carry unequal figures, so the README table's choice of the worst corner is tested in both orders (the
test swaps two of them).

`values_datasheet.csv` is hand-written in the same layout. It holds rows at the three corners, a row at
tt alone and the mismatch row with its sample statistic, for the key parameters table of the datasheet.
