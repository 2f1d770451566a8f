# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|
| G1 | Unseen point 1.75 V, 0 °C: every written table entry against direct ngspice | max(5 %, 2 ps) | worst 1.39 × allowance (inv_1 A cell_fall at 1.5 ns input, 0.5 fF: -43.9 ps vs -47.1 ps); 5 of 784 entries over, all at the slowest inputs with the lightest loads | reports/spine.md (d); tests/test_figures.py |
