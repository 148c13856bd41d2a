# Five stages that end in buf_8 driving 0.2 pF, with o21ai B1 and a21oi B1 under one side input high.
use = "choose"
load = 0.200

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [
  {cell = "sg13g2_mux2_1", pin = "S", ties = {A0 = 1, A1 = 0}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
ties = {A1 = 1, A2 = 0}
fanout = [
  {cell = "sg13g2_nand2_2", pin = "B", ties = {A = 1}},
  {cell = "sg13g2_xor2_1", pin = "A", ties = {B = 0}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 0, A2 = 1}
fanout = [
  {cell = "sg13g2_buf_8", pin = "A"},
]

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = []

[[stage]]
cell = "sg13g2_buf_8"
pin = "A"
fanout = []
