Gilbert cell from its six separate cells
* The six cells are wired as in the gilbert cell's schematic, inside a bench subcircuit with the cell's ports, and
* 25 fF on each common-source node stands for the routing. With the drive, bias, IF load and figures of the gilbert
* bench, this deck sets the separate extracted cells beside the extracted gilbert cell.

* Cell from its parts
.subckt gilbert_cells RFP RFN LOP LON IFP IFN IBIAS TG VREF IB VDD VSS
xpair SA SB RFP RFN TAIL VSS diff_pair
xquad IFP IFN LOP LON SA SB VSS switching_quad
xbleeder SA SB BIAS VDD bleeder
xtail IBIAS TG TAIL VSS tail_mirror
xload IFP IFN VDD VSS if_load
xloop IFP IFN VREF IB BIAS VDD VSS bleeder_loop
csa SA VSS 25f
csb SB VSS 25f
.ends gilbert_cells

xg rfgp rfgn lop lon outp outn iref tg vref ib vdd 0 gilbert_cells

.include gilbert_common.inc

.end
