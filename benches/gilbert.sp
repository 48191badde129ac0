Gilbert cell conversion gain, LO isolation, current, IF common mode and headroom
* The gilbert cell carries its own routing, so no capacitance is added on its common-source nodes. The drive,
* bias, IF load and figures are in gilbert_common.inc, which the separate-cell deck gilbert_cells.sp shares.

* Cell
xg rfgp rfgn lop lon outp outn iref tg vref ib vdd 0 gilbert

.include gilbert_common.inc

.end
