# Seven stages with a21oi B1 under both side inputs low, o21ai B1 under A1 low and A2 high, and mux2 A0 under its select.
use = "show"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [
  {cell = "sg13g2_o21ai_1", pin = "B1", ties = {A1 = 1, A2 = 1}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "A1"
ties = {A2 = 1, B1 = 0}
fanout = [
  {cell = "sg13g2_nand2_2", pin = "A", ties = {B = 1}},
]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "A0"
ties = {A1 = 0, S = 0}
fanout = [
  {cell = "sg13g2_xor2_1", pin = "B", ties = {A = 0}},
  {cell = "sg13g2_buf_8", pin = "A"},
  {cell = "sg13g2_a21oi_1", pin = "B1", ties = {A1 = 1, A2 = 1}},
]

[[stage]]
cell = "sg13g2_nand2_2"
pin = "B"
ties = {A = 1}
fanout = []

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
ties = {A1 = 0, A2 = 1}
fanout = [
  {cell = "sg13g2_mux2_1", pin = "A0", ties = {A1 = 1, S = 0}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 0, A2 = 0}
fanout = [
  {cell = "sg13g2_o21ai_1", pin = "A2", ties = {A1 = 0, B1 = 1}},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
ties = {A = 1}
fanout = []
