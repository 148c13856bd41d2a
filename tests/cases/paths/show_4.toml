# Five stages that end in buf_8 driving 0.2 pF, with mux2 S in its following state.
use = "show"
load = 0.200

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [
  {cell = "sg13g2_inv_1", pin = "A"},
  {cell = "sg13g2_nand2_2", pin = "B", ties = {A = 1}},
]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "S"
ties = {A0 = 0, A1 = 1}
fanout = [
  {cell = "sg13g2_xor2_1", pin = "B", ties = {A = 1}},
  {cell = "sg13g2_a21oi_1", pin = "A2", ties = {A1 = 0, B1 = 0}},
  {cell = "sg13g2_o21ai_1", pin = "A1", ties = {A2 = 0, B1 = 1}},
]

[[stage]]
cell = "sg13g2_nand2_2"
pin = "A"
ties = {B = 1}
fanout = [
  {cell = "sg13g2_mux2_1", pin = "S", ties = {A0 = 1, A1 = 0}},
]

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = []

[[stage]]
cell = "sg13g2_buf_8"
pin = "A"
fanout = []
