# Six stages with mux2 A1 and S as on-path pins and a21oi B1 under A1 high and A2 low.
use = "choose"
load = 0.010

[[stage]]
cell = "sg13g2_nand2_2"
pin = "A"
ties = {B = 1}
fanout = [
  {cell = "sg13g2_nand2_2", pin = "A", ties = {B = 1}},
  {cell = "sg13g2_a21oi_1", pin = "A2", ties = {A1 = 1, B1 = 0}},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 1, A2 = 0}
fanout = [
  {cell = "sg13g2_o21ai_1", pin = "B1", ties = {A1 = 1, A2 = 0}},
]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "A1"
ties = {A0 = 0, S = 1}
fanout = [
  {cell = "sg13g2_inv_1", pin = "A"},
  {cell = "sg13g2_xor2_1", pin = "B", ties = {A = 1}},
  {cell = "sg13g2_o21ai_1", pin = "A1", ties = {A2 = 0, B1 = 1}},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "A2"
ties = {A1 = 0, B1 = 1}
fanout = []

[[stage]]
cell = "sg13g2_mux2_1"
pin = "S"
ties = {A0 = 0, A1 = 1}
fanout = [
  {cell = "sg13g2_a21oi_1", pin = "A1", ties = {A2 = 0, B1 = 0}},
]

[[stage]]
cell = "sg13g2_xor2_1"
pin = "B"
ties = {A = 0}
fanout = []
