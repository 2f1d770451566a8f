# A sample small enough to characterise inside a test: inv_1 alone, a 2 x 2 training grid.
# Used to kill, poison, lock and resume characterise runs; its figures are not the mission's.
kit = "sky130A"
process = "tt"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__inv_1"]
extracted_cells = []
references = { strong = { vdd = 1.8, temperature = 25.0 }, moderate = { vdd = 1.8, temperature = 25.0 }, weak = { vdd = 1.8, temperature = 25.0 } }
training_vdd = [1.8, 1.95]
training_temperature = [25.0, 125.0]
unseen = []
device_temperature = [-40.0, 25.0, 125.0]
corners = [[1.8, 25.0]]
