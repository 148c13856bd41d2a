# Six stages with mux2 A1 as an on-path pin, a21oi A2 driving a blocked nand2, and o21ai B1 under both side inputs high.
use = "show"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [
  {cell = "sg13g2_a21oi_1", pin = "A1", ties = {A2 = 1, B1 = 0}},
  {cell = "sg13g2_mux2_1", pin = "A0", ties = {A1 = 1, S = 0}},
]

[[stage]]
cell = "sg13g2_mux2_1"
pin = "A1"
ties = {A0 = 1, S = 1}
fanout = [
  {cell = "sg13g2_inv_1", pin = "A"},
]

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "A2"
ties = {A1 = 1, B1 = 0}
fanout = [
  {cell = "sg13g2_nand2_2", pin = "A", ties = {B = 0}},
  {cell = "sg13g2_xor2_1", pin = "A", ties = {B = 0}},
  {cell = "sg13g2_o21ai_1", pin = "B1", ties = {A1 = 0, A2 = 1}},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "A1"
ties = {A2 = 0, B1 = 1}
fanout = []

[[stage]]
cell = "sg13g2_a21oi_1"
pin = "B1"
ties = {A1 = 1, A2 = 0}
fanout = [
  {cell = "sg13g2_buf_8", pin = "A"},
]

[[stage]]
cell = "sg13g2_o21ai_1"
pin = "B1"
ties = {A1 = 1, A2 = 1}
fanout = []
