# An xor2 with B tied high between two inverters, for the walker's handling of a tied-off state.
use = "case"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = []

[[stage]]
cell = "sg13g2_xor2_1"
pin = "A"
ties = {B = 1}
fanout = []

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = []
