# Parasitics test cells
# Hand-written design file for the cases of tests/test_parasitics.py; every cell is the smallest pair.
kit = "ihp-sg13g2"

[cell.pair_budget]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.pair_over_first]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.pair_over_last]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.fragments]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.floating]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.garbled_value]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.garbled_line]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.garbled_element]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.no_capacitors]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.missing]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1

[cell.bare_pair]
kind = "diff_pair"
model = "sg13_lv_nmos"
w = 0.6
l = 0.13
instances = 4
fingers = 1
