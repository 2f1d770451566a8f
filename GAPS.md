# Figures not yet met

Each row is a figure the project claims but does not meet yet, with its measured value. Its test still
runs, as a strict xfail tied to the row id: it fails the day the figure is met, and the row must go.
No release while a row holds.

| id | figure | bound | measured | where |
|---|---|---|---|---|

No row holds at present: every figure the reports claim is met by its test.
