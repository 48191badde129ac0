# Parasitics test block
# Hand-written design file for the block case of tests/test_parasitics.py, a Gilbert cell at small sizes.
kit = "ihp-sg13g2"

[cell.block]
kind = "gilbert"

[cell.block.pair]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.quad]
w = 0.3
l = 0.13
instances = 2
fingers = 1

[cell.block.bleeder]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.tail]
w = 1.0
l = 1.0
fingers = 1
cascode_w = 1.0
cascode_l = 0.5
cascode_fingers = 1
reference = 1
output = 2
resistor_l = 1.0

[cell.block.load]
resistance = 1500.0
w = 2.0
units = 2
capacitance = 100.0

[cell.block.loop]
cap_w = 10.0
cap_l = 10.0

[cell.block.loop.sense]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.load]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.tail]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.sink]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.steer]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.replica]
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.block.loop.zero]
w = 1.0
units = 1
resistance = 1000.0
