# The sample of the planted fault 'one transistor's length doubled' (tests/test_faults.py): tiny's grid
# (tests/cases/tiny.toml, whose comment says why each node is where the three-region fit takes it) and its
# references, with nand2_1, the cell the fault hurts, beside inv_1. Its build folder starts from a copy of the
# tiny build (tests/tiny.py), so the device sweeps and inv_1's arcs come from that cache and only nand2_1's arcs
# run, once unpatched (the control) and once with the fault. It is written and checked at a training node, where a
# written entry is the measured one: 0.76 V, -10 C, the grid's node nearest the fault's case (0.75 V, 30 C).
kit = "sky130A"
process = "tt"
library = "sky130_fd_sc_hd"
cells = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
extracted_cells = []
references = { strong = { vdd = 1.8, temperature = -10.0 }, moderate = { vdd = 0.68, temperature = -25.0 }, weak = { vdd = 0.4, temperature = -40.0 } }
training_vdd = [0.4, 0.425, 0.45, 0.6, 0.68, 0.76, 0.84, 1.2, 1.8]
training_temperature = [-40.0, -25.0, -10.0]
unseen = []
checked_nodes = [[0.76, -10.0]]
device_temperature = [-40.0, -25.0, -10.0]
corners = [[0.76, -10.0]]
