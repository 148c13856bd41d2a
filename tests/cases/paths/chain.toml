# The six-stage chain of issues 12 and 13: inverters and nand2_2 on either pin, every stage output also driving two unloaded inv_1.
use = "case"
load = 0.010

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_nand2_2"
pin = "A"
ties = {B = 1}
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_nand2_2"
pin = "B"
ties = {A = 1}
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]

[[stage]]
cell = "sg13g2_inv_1"
pin = "A"
fanout = [{cell = "sg13g2_inv_1", pin = "A"}, {cell = "sg13g2_inv_1", pin = "A"}]
