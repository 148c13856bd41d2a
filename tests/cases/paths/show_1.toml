# Eight stages through nand2_2, o21ai_1, xor2_1, a21oi_1 and mux2_1, with mux2 S in its inverting state and the xor2 pins in both senses.
use = "show"
load = 0.010

[[stage]]
cell = "sg13g2_nand2_2"
pin = "A"
ties = {B = 1}
fanout = [
  {cell = "sg13g2_inv_1", pin = "A"},
  {cell = "sg13g2_xor2_1", pin = "A", ties = {B = 1}},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "A2"
ties = {A1 = 0, B1 = 1}
fanout = [
  {cell = "sg13g2_a21oi_1", pin = "B1", ties = {A1 = 0, A2 = 0}},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
ties = {A = 0}
fanout = [
  {cell = "sg13g2_mux2_1", pin = "A1", ties = {A0 = 1, S = 1}},
  {cell = "sg13g2_nand2_2", pin = "B", ties = {A = 1}},
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 0, A2 = 1}
fanout = []

[[stage]]
cell = "sg13g2_mux2_1"
pin = "S"
ties = {A0 = 1, A1 = 0}
fanout = [
  {cell = "sg13g2_o21ai_1", pin = "A1", ties = {A2 = 1, B1 = 1}},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "A"
ties = {B = 0}
fanout = [
  {cell = "sg13g2_buf_8", pin = "A"},
  {cell = "sg13g2_a21oi_1", pin = "A2", ties = {A1 = 1, B1 = 0}},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
ties = {A1 = 1, A2 = 0}
fanout = [
  {cell = "sg13g2_mux2_1", pin = "S", ties = {A0 = 0, A1 = 1}},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "A"
ties = {B = 1}
fanout = []
