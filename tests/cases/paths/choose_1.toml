# Eight stages through every cell but buf_8, with a21oi B1 under both side inputs low and the xor2 pins in both senses.
use = "choose"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [
  {cell = "sg13g2_nand2_2", pin = "A", ties = {B = 1}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_nand2_2"
pin = "A"
ties = {B = 1}
fanout = [
  {cell = "sg13g2_a21oi_1", pin = "A1", ties = {A2 = 1, B1 = 0}},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 0, A2 = 0}
fanout = [
  {cell = "sg13g2_xor2_1", pin = "B", ties = {A = 0}},
  {cell = "sg13g2_mux2_1", pin = "S", ties = {A0 = 0, A1 = 1}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "A1"
ties = {A2 = 0, B1 = 1}
fanout = []

[[stage]]
cell = "sg13g2_xor2_1"
pin = "A"
ties = {B = 0}
fanout = [
  {cell = "sg13g2_o21ai_1", pin = "B1", ties = {A1 = 0, A2 = 0}},
]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "A0"
ties = {A1 = 1, S = 0}
fanout = [
  {cell = "sg13g2_buf_8", pin = "A"},
  {cell = "sg13g2_nand2_2", pin = "B", ties = {A = 1}},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "A2"
ties = {A1 = 1, B1 = 0}
fanout = [
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
ties = {A = 1}
fanout = []
