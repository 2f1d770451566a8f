# A sample small enough to characterise inside a test: inv_1 alone, on the smallest grid the three-region fit
# takes with some room (fit/cells.py: more nodes than coefficients times three temperatures, per region and
# device). Three temperatures, and at each of them, for both the nfet pull-down and the hvt pfet pull-up:
# three weak supplies (under the pfet's weak/moderate boundary at -10 C), four moderate ones (between the nfet's
# weak/moderate boundary at -40 C and its moderate/strong one at -10 C) and two strong ones (above the pfet's
# moderate/strong boundary at -40 C, as fit/regions.py places them; 1.2 V lies within 0.2 V below the
# lowest shipped supply, where the input transitions only the shipped supplies write are first trained). Every
# reference is a grid node: 27 (V, T) points, 2,088 table entries (7 input transitions x 8 loads below 1.08 V,
# 19 x 8 above; each a first run, and again alone for each edge it timed too coarsely).
# Used to kill, poison, lock and resume characterise runs and as the model the writer tests read; its figures
# are not the mission's.
kit = "sky130A"
process = "tt"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__inv_1"]
extracted_cells = []
references = { strong = { vdd = 1.8, temperature = -10.0 }, moderate = { vdd = 0.68, temperature = -25.0 }, weak = { vdd = 0.4, temperature = -40.0 } }
training_vdd = [0.4, 0.425, 0.45, 0.6, 0.68, 0.76, 0.84, 1.2, 1.8]
training_temperature = [-40.0, -25.0, -10.0]
unseen = []
device_temperature = [-40.0, -25.0, -10.0]
corners = [[1.8, -10.0]]
