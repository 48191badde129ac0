# vanquad

vanquad is a Python library of matched layout primitives for the 1.2 V `sg13_lv_nmos` and `sg13_lv_pmos` devices of IHP SG13G2. Each primitive draws its cell with `klayout.db` and the kit's SG13_dev PCells, and writes its SPICE subcircuit from the same parameters, so that the layout and the netlist cannot drift apart. The library is being built toward an I/Q down-converter for a 5.7 GHz receiver (two double-balanced Gilbert cells and a two-stage LO polyphase), whose specification is in `signoff/iq_downconverter.limits.toml`.

## Set-up

You need a machine with the IHP SG13G2 kit under `PDK_ROOT` (the folder that holds `ihp-sg13g2`), Python 3.11 or newer, KLayout, Magic, netgen and ngspice, and the `signoff` command on the PATH. Two commands do the rest:

```
make          # sets up .venv, draws every cell and runs signoff run on the default design
make test     # the unit tests, with pytest
```

`signoff` is the project's sign-off tool and is not part of this repository. It runs the kit's KLayout DRC deck (main and extra rules), LVS with Magic and netgen, RC extraction, the benches and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. CI (`bash .ci/run`) accepts `SIGNOFF OPEN` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

| Command | What it does |
|---|---|
| `make` | creates `.venv`, draws every cell and runs `signoff run signoff/iq_downconverter.toml` |
| `make test` | the pytest suite in `tests/` |
| `make views` | draws `build/gds/*.gds` and `build/netlists/*.spice` from the design files |
| `make netlists` | copies the built netlists to `netlists/`, the committed views that sign-off compares with the build |
| `make rules` | checks the project's own layout rules on every built cell (see Layout rules) |
| `make pictures` | renders `doc/pictures/*.png` from the built GDS |
| `make reduced` | extracts the down-converter and the Gilbert cell and shorts the wiring of their DC nets into `build/reduced/`, which `make signoff` and CI sign off on (see `runs/extraction.md`) |
| `make loop-search` | sizes the common-mode loop with `python -m vanquad.loop_search` into `runs/loop_search.csv` and `runs/loop_chosen.csv` (see `runs/loop.md`) |
| `make parasitics` | after a `signoff run`, writes `runs/parasitics.md`, the wiring capacitance of every port net of every signed-off cell (see Wiring parasitics) |

After you change a generator or a design file, run `make netlists` and commit `netlists/`, because the `rebuilt` check fails when the committed netlists differ from the ones just built.

## Primitives

| Cell kind | Devices | Ports | Layout |
|---|---|---|---|
| `diff_pair` | two sides A and B, each at least four repeated instances | D1 D2 G1 G2 S, and VSS (nmos) or VDD (pmos) | ABBA order in one row, shorted dummies at both ends |
| `switching_quad` | four switches M1 to M4 with crossed drains | OUTP OUTN LOP LON SA SB, and VSS or VDD | M1 M2 M3 M4 M4 M3 M2 M1 order, repeated, shorted dummies at both ends |
| `bleeder` | two pmos current sources A and B on one gate, each at least four repeated instances | OUTA OUTB BIAS VDD | ABBA order in one row in an n-well with an n+ ring, shorted dummies at both ends |
| `tail_mirror` | self-biased low-voltage cascode mirror in nmos, reference side included, with an rppd bias resistor | IREF B OUT VSS | mirror row and cascode row, each a common-centroid palindrome with dummies, in one p+ ring with a contacted p+ rung between the rows |
| `if_load` | two rppd loads, each of repeated units in series, and a cap_cmim from each output to VSS | OUTP OUTN VDD VSS | units in ABBA and BAAB order in one row with dummies on VSS at both ends, capacitors mirrored on either side, p+ ring |
| `polyphase` | N RC-CR stages of rppd and cap_cmim, the resistor of phase k from input k to output k and the capacitor from input k+1 to output k | IN1 to IN4, OUT1 to OUT4, VSS | a pinwheel, each phase the previous one turned 90 degrees about the centre, so that the four phases see equal wiring, in a p+ ring |
| `coupler` | a cap_cmim from each input to its output, and an rppd resistor of repeated units in series from each output to CM | INP INN OUTP OUTN CM VSS | the P half on the left and its mirror image on the right, with the capacitors outside the resistor row, the outputs at the row's outer ends and CM in its middle, dummies at both ends, p+ ring |
| `resistor` | one string of equal rppd units in series from PLUS to MINUS, with an optional tap | PLUS MINUS VSS, or PLUS TAP MINUS VSS | one row with dummies at both ends, the part with fewer units spread in mirrored pairs so that both parts share a centroid, p+ ring |
| `guard_ring` | none | the tie net | closed ring of Activ, implant, Cont and Metal1, sized from what it encloses |

The switches of the quad are connected as follows.

| Switch | Drain | Gate | Source |
|---|---|---|---|
| M1 | OUTP | LOP | SA |
| M2 | OUTN | LON | SA |
| M3 | OUTN | LOP | SB |
| M4 | OUTP | LON | SB |

Every device is a separate PCell instance, because the kit draws the L mismatch once per instance, and parallel devices are repeated instances rather than `m=`. The gate fingers of each instance are joined by a poly bar above the Activ and strapped in Metal1. The gate buses run in Metal2 above the row, and every gate stub runs across all of them and lands on its own bus with one Via1. The gate bus order is G1 G2 above the pair and LOP LON above the quad, with a tie bus at each end as a shield.

Where the fingers are tall enough, the source and drain buses run in Metal2 straight across the Activ, and each strip of the PCell lands on its bus through a Via1 on a small Metal1 pad. No Metal1 then runs beside the drains and sources outside the devices, which keeps the wiring capacitance off the RF current path. The stack is D1 S D2 over the pair, with a tie bus at each end, SB OUTN OUTP SA over the quad, and OUTA OUTB between two VDD buses over the bleeder. A tie bus below the row mirrors the first gate-side shield, so that the top and bottom buses of the stack see alike, and the quad's dummies are strapped down to the ring in Metal1. Narrower fingers (the small and odd-sized variants) keep the older scheme, with source and drain buses below the row and every strip running across all of them.

The order of the instances is common-centroid in blocks that alternate with their image: ABBA and BAAB for the pair, and M1 M2 M3 M4 M4 M3 M2 M1 and M4 M3 M2 M1 M1 M2 M3 M4 for the quad. With four instances per side or per switch, the two row ends then hold one device of each side, so that neither side alone sits beside the dummies. A quad with two instances per switch must be a palindrome with M1 at both ends, and its stack is lifted 160 nm toward the gate bars, which gives the SB bus as much coupling as the SA sources get from the dummies. The dummies have gate, drain and source on the tie net, and every tie bus lands on the ring at both sides.

Each matched primitive carries its own guard ring, a p+ ring in the substrate around nmos and an n+ ring with its n-well around pmos, so every bulk is tied inside the cell. A lone ring is not listed for sign-off, because LVS refuses a cell whose schematic holds no device. The ring is signed off inside every cell that carries it, the p+ ring in the nmos cells and the n+ ring in `diff_pair_pmos` and `switching_quad_pmos`.

![diff_pair](doc/pictures/diff_pair.png)

`diff_pair`, 48 um / 0.13 um per side in four instances of four 3 um fingers, with the D1 S D2 stack over the row, the gate buses above and the p+ ring.

![switching_quad](doc/pictures/switching_quad.png)

`switching_quad`, 12 um / 0.13 um per switch in two instances of two 3 um fingers.

![diff_pair_pmos](doc/pictures/diff_pair_pmos.png)

`diff_pair_pmos`, the pmos variant in its n-well with an n+ ring and the VDD tie.

![if_load](doc/pictures/if_load.png)

`if_load`, 2 kohm per side in two rppd units with a 0.5 pF cap_cmim from each output to VSS.

![bleeder_loop](doc/pictures/bleeder_loop.png)

`bleeder_loop`, the common-mode loop of one Gilbert cell, with its six diff_pair children, the zero resistor and the compensation capacitor.

![polyphase](doc/pictures/polyphase.png)

`polyphase`, two stages as a pinwheel, the first stage in the outer band and the outputs on the inner buses.

![rf_coupler](doc/pictures/rf_coupler.png)

`rf_coupler`, a 40 um by 40 um cap_cmim per pin and 20 kohm per side in two rppd units, with INP and INN on the Metal5 tabs at the outer sides.

![vref_divider](doc/pictures/vref_divider.png)

`vref_divider`, 15 rppd units of 14 kohm tapped after four, with the bus of every node above or below the row.

![bleeder](doc/pictures/bleeder.png)

`bleeder`, 24 um / 0.13 um per side in six instances of two 2 um fingers, in its n-well with an n+ ring.

![tail_mirror](doc/pictures/tail_mirror.png)

`tail_mirror`, 46 output units of four 8 um fingers and two reference units of one, with the cascode row above the mirror row and the rppd bias resistor at the top right. The ring's top and bottom sides stand 48 um apart, so a contacted p+ rung across the ring between the rows keeps every part of the 24 um cascodes within the 20 um of a substrate tie that the kit's rule LU.b allows.

The pictures are made by `make pictures` (`python -m vanquad.picture`) from the built GDS, with the kit's layer colours.

## Design files

The sizes live in TOML design files, one `[cell.NAME]` table for each cell, with its `kind` and its parameters.

| Parameter | Meaning |
|---|---|
| `model` | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `w` | total gate width of one side (pair) or one switch (quad), in um |
| `l` | gate length in um, at least 0.13 |
| `instances` | instances per side or per switch, even, at least 4 for the pair and 2 for the quad |
| `fingers` | gates per instance |
| `dummies`, `dummy_fingers` | dummy instances at each end and their gates, 1 by default |

The tail mirror takes its own parameters.

| Parameter | Meaning |
|---|---|
| `w`, `l`, `fingers` | one mirror output unit: total gate width, gate length and gates, in um |
| `cascode_w`, `cascode_l`, `cascode_fingers` | one cascode output unit |
| `reference`, `output` | units in the reference side and in the output side |
| `reference_fingers` | gates of one mirror reference unit, `fingers` by default |
| `reference_cascode_fingers` | gates of one cascode reference unit, `cascode_fingers` by default |
| `dummies` | dummy units at each end of each row, drawn as output units, 1 by default |
| `resistance` or `resistor_l` | the rppd bias resistor, as a typical value in ohm or as a length in um, with `resistor_w` (1 um by default) |

Every finger of a row has the same width, `w / fingers` in the mirror row and `cascode_w / cascode_fingers` in the cascode row, so that the reference units and the output units run at one current density. The drawn ratio is `output * fingers / (reference * reference_fingers)`. Both rows must copy the reference by the same ratio, so `fingers / reference_fingers` must equal `cascode_fingers / reference_cascode_fingers`, and a design that breaks this is refused. The reference units are spread over the row as a palindrome, so their centroid and that of the output units both lie in the middle. At the down-converter's sizes the two reference units stand near the quarter points of each row.

The rppd length follows from the kit's typical sheet resistance of 260 ohm per square, 35 ohm um at each contact end and 6 nm of extra width. The resistor runs from IREF, the cascode gates, to B, the mirror gates, and drops IREF times R between them, which sets the mirror's drain voltage. B is a port, so that two mirrors can share one reference. The down-converter joins the IREF and B of its two Gilbert cells, so that their four reference units and their two resistors in parallel form one reference for 50 uA, which both tails copy. One cell on its own takes 25 uA, and its 5000 ohm drops the same 125 mV. B is labelled on the mirror's gate bus at its left riser, away from the reference current's path. The bench figures at the down-converter's sizes are in `runs/primitives.md`.

The IF load takes its own parameters.

| Parameter | Meaning |
|---|---|
| `resistance` or `unit_l` | one side as a typical value in ohm, or the length of one rppd unit in um |
| `w` | rppd width in um, at least 0.5 |
| `units` | rppd units in series on each side, even, at least 2 |
| `dummies` | dummy units at each end of the row, 1 by default |
| `capacitance`, or `cap_w` and `cap_l` | each cap_cmim as a typical value in fF, drawn square, or as its sides in um, from 6 to 75 um |

The cap_cmim side follows from the kit's typical 1.5 fF per um2 and 0.04 fF per um of perimeter. Its bench (`benches/if_load.sp`) prints each side's resistance at 1 mA, their mismatch, and the impedance of one output at the IF and at the LO frequency, and `runs/primitives.md` gives the figures.

The coupler takes its own parameters.

| Parameter | Meaning |
|---|---|
| `resistance` or `unit_l` | the resistor from one output to CM as a typical value in ohm, or the length of one rppd unit in um, from 0.5 to 1000 um |
| `w` | rppd width in um, from 0.5 to 1000 |
| `units` | rppd units in series on each side, at least 1 |
| `dummies` | dummy units at each end of the row, 1 by default |
| `capacitance`, or `cap_w` and `cap_l` | each cap_cmim as a typical value in fF, drawn square, or as its sides in um, from 3.5 to 75 um |

Each cap_cmim has its bottom plate on the input and its top plate on the output. The kit's cmim PCell draws the bottom plate in Metal5, nearer the substrate and reaching 0.6 um past the MIM on every side, so the bottom plate carries the larger capacitance to substrate. It is put on the input, which the source drives, and the top plate on the output, the gate node that the signal must reach. The netlist names the top plate first (`XCP OUTP INP cap_cmim`), as the kit's model and LVS do. INP and INN are labelled on Metal5 tabs at the outer sides of the cell, OUTP and OUTN on their Metal2 buses next to the centre, and CM and VSS at x = 0. The cell is drawn as its P half and the mirror image of that half, so the P and N sides see the same wiring.

In the RC extraction of `rf_coupler` by `signoff run signoff/iq_downconverter.toml --only drc,lvs,pex` at commit daf2446, INP has 17.6 fF of wiring capacitance to VSS and OUTP 7.1 fF, which includes the OUTP bus and landing. `python -m vanquad.parasitics signoff/iq_downconverter.toml --out build/parasitics.md` on that run gives INP and INN 20.57 fF each and OUTP and OUTN 11.15 fF each in all, with no difference between the sides.

The resistor takes its own parameters.

| Parameter | Meaning |
|---|---|
| `resistance` or `unit_l` | one unit as a typical value in ohm, or its length in um, from 0.5 to 1000 um |
| `w` | rppd width in um, from 0.5 to 1000 |
| `units` | rppd units in series from PLUS to MINUS, at least 1 |
| `tap` | units between PLUS and TAP, from 1 to `units` - 1, or 0 (the default) for no tap and no TAP port |
| `dummies` | dummy units at each end of the row, 1 by default |

Every unit is drawn alike, so TAP divides the string in the ratio of unit counts at every corner, and the voltage from TAP to MINUS is (`units` - `tap`) / `units` of the voltage across the string. The part with fewer units is spread over the row in pairs mirrored about its centre, with the centre unit when its count is odd, so that both parts share a centroid and a linear gradient across the row leaves the ratio alone. Only an odd part in an even row stays off, by half a unit pitch at its centre unit. `vref_divider` (PLUS on VDD and MINUS on VSS) gives VREF = 11/15 of VDD, 0.792 V at 1.08 V. On its schematic, `python -m pytest tests/test_resistor.py -k corner -s` at commit daf2446 prints TAP / PLUS = 0.733333 at tt, ss_cold and ff_hot, while the string moves from 190.03 kohm at ff_hot to 227.41 kohm at ss_cold.

The finger width is `w / (instances * fingers)`. It must be at least 0.15 um, on the 5 nm grid, and a multiple of 10 nm below 0.3 um, because the kit's PCell draws a narrower finger without contacts. A missing, unknown, mistyped or out-of-range parameter stops the build with the file, the cell and the key in the message.

`design/iq_downconverter.toml` holds the down-converter's cells at the plan's starting sizes. `design/variants.toml` holds each primitive at its smallest size, at an odd finger count, at a large size and in pmos, so that sizes and device types the down-converter does not use are signed off too.

## Blocks

A block places primitive cells as its children, routes between them in Metal3 and Metal4, and writes one netlist file that holds its own subcircuit followed by each child subcircuit once. Each child is given as a nested table of its primitive's parameters, `[cell.NAME.ROLE]`, and the block sets the device type of each role itself. Child cells are named `NAME_ROLE`, and every child instance carries its instance name as property 1, so the layout rules name a device through its instance (`SP/A_1`). Every child keeps its own guard ring.

`bleeder_loop` is the common-mode loop of one Gilbert cell, with the ports OUTP OUTN VREF IB BIAS VDD VSS. Two nmos pairs sense the IF outputs on their gates against VREF and share one tail T. A pmos mirror turns their difference into a voltage on X, which drives the gates of a pmos steer. The steer sources current into BIAS against an nmos sink, which copies the tail's current from IB, and a diode-connected pmos replica of the bleeders takes the difference. The replica's gate is BIAS, which drives the bleeder gates. A cap_cmim from Z to VSS behind the rppd resistor from X to Z compensates the loop.

| Role | Instances | Type | D1 | D2 | G1 | G2 | S |
|---|---|---|---|---|---|---|---|
| `sense` | XSP, XSN | nmos | X | Y | OUTP, OUTN | VREF | T |
| `load` | XLD | pmos | Y | X | Y | Y | VDD |
| `tail` | XTM | nmos | IB | T | IB | IB | VSS |
| `sink` | XSK | nmos | BIAS | BIAS | IB | IB | VSS |
| `steer` | XST | pmos | BIAS | BIAS | X | X | VDD |
| `replica` | XRP | pmos | BIAS | BIAS | BIAS | BIAS | VDD |

| Role | Instance | Type | PLUS | MINUS |
|---|---|---|---|---|
| `zero` | XRZ | resistor | X | Z |

The `zero` role takes the resistor's own parameters (`w`, `units` and `resistance` or `unit_l`). `cap_w` and `cap_l` size the cap_cmim XCC from Z (top plate) to VSS. Each side must be at least 1.14 um, and the area must lie between 1.3 and 5625 um2.

The sense pairs stand in the middle row, the second a mirror image of the first, so that OUTP and OUTN are routed as mirror images. The load and the replica stand above them and the steer above the replica, and the tail mirror and the sink below. Metal4 tracks in the gap between the two columns carry Y, T and X, and below the sense pairs a short jog carries IB from the tail mirror to the sink's gates. The capacitor stands right of the BIAS track with the resistor on it, fed from the steer's gate bus.

`gilbert` is one double-balanced Gilbert cell of the down-converter. Its ports are listed below in their netlist order.

| Port | Use |
|---|---|
| RFP, RFN | RF input, the pair's gates |
| LOP, LON | LO input, the quad's gates |
| IFP, IFN | IF output |
| IBIAS | tail reference current in, 25 uA for one cell, the cascode gates of the tail mirror |
| TG | the tail mirror's gate line B, which the down-converter joins to the other cell's TG |
| VREF | IF common-mode target of the loop |
| IB | bias current of the loop's tail, 6 uA |
| VDD, VSS | supply and ground |

RFP, RFN, LOP and LON are the gates themselves, because the down-converter sets the RF common mode through resistors behind its coupling capacitors and the LO common mode through the polyphase's resistors. With the IBIAS and TG of both cells joined, the I and Q cells stay identical and share one tail reference of four units, so that no 50 uA reference is copied.

| Instance | Cell | Connections |
|---|---|---|
| XPAIR | diff_pair | D1=SA, D2=SB, G1=RFP, G2=RFN, S=TAIL |
| XQUAD | switching_quad | OUTP=IFP, OUTN=IFN, LOP, LON, SA, SB |
| XBLEEDER | bleeder | OUTA=SA, OUTB=SB, BIAS |
| XTAIL | tail_mirror | IREF=IBIAS, B=TG, OUT=TAIL |
| XLOAD | if_load | OUTP=IFP, OUTN=IFN |
| XLOOP | bleeder_loop | OUTP=IFP, OUTN=IFN, VREF, IB, BIAS |

The pair stands upside down directly under the quad, so that its drain buses face the quad's source buses, and short vertical Metal3 straps join D1 to SA and D2 to SB at places mirrored about the cell's axis. The bleeder stands beside the pair, with its drains on the pair's drain buses through two short links that are mirror images of each other about the source bus. The IF load and the loop stand above on the same axis, so that the IF routes are mirror images, and the tail mirror below. The routes that carry mA (VDD, VSS, TAIL and the SA and SB links) are wide plates and bars up to TopMetal1 with cut arrays at every layer change, in groups of a few cuts 0.29 um apart, because Magic's extraction merges a continuous row of cuts into one contact at its middle. The VDD pin stands on the Metal4 spine beside the bleeder, the VSS pin on the Metal4 pad over the tail mirror, and IBIAS and TG on Metal3 over the tail mirror's own pins. The tail mirror sets the cell's width. A role of a block may name another cell of the same design file instead of giving a table (`pair = "diff_pair"`), so that the down-converter's cells are sized in one place.

![gilbert](doc/pictures/gilbert.png)

`gilbert`, with the tail mirror at the bottom, the pair and quad above it with the bleeder beside them, then the IF load and the loop.

`iq_downconverter` is the I/Q down-converter: two `gilbert` cells on one RF input, their quads driven in quadrature by the two-stage LO polyphase, and the bias network that makes every bias from IBIAS and VDD. Its ports are pins on the cell's edge.

| Port | Direction | Pin | Use |
|---|---|---|---|
| RFP, RFN | input | Metal5, bottom edge | RF, AC-coupled on chip by 40 um by 40 um cap_cmim |
| LOP, LON | input | Metal5, top edge | LO, AC-coupled on chip by 40 um by 40 um cap_cmim into the polyphase inputs |
| IFIP, IFIN | output | TopMetal2, left edge | I-channel IF |
| IFQP, IFQN | output | TopMetal2, right edge | Q-channel IF |
| IBIAS | input | TopMetal1, bottom edge | 50 uA reference into the block |
| VDD | supply | TopMetal1 rail along the top edge | 1.08 V for every binding row |
| VSS | supply | TopMetal2 rail across the tails, left edge | ground |

The I cell takes the polyphase's OUT1 and OUT3 and the Q cell OUT4 and OUT2, so IFIP-IFIN leads IFQP-IFQN by 90 degrees for RF above LO. Both cells share RFGP and RFGN behind the RF coupler, VREF, and their IBIAS and TG, so that the two reference units in each cell's tail mirror form one reference of four units that both tails copy.

| Instance | Cell | Connections |
|---|---|---|
| XI, XQ | gilbert | RFP=RFGP, RFN=RFGN, LOP and LON from the polyphase, IBIAS, TG, VREF, IB=IBI or IBQ |
| XPOLY | polyphase | IN1=IN2=LOCP, IN3=IN4=LOCN, OUT1=LOIP, OUT2=LOQN, OUT3=LOIN, OUT4=LOQP |
| XRFC | coupler | RFP and RFN to RFGP and RFGN, CM=RFCM, 20 kohm per side |
| XLOC | coupler | LOP and LON to LOCP and LOCN, CM=LOCM, 20 kohm per side |
| XVR | resistor | VDD to VSS, VREF at the tap, 11/15 of VDD (0.792 V) from 400 kohm |
| XRFF, XRFREP, XRFR | resistor, diff_pair, resistor | RF replica: 85 kohm from VDD to RFCM, a pair slice of four 0.15 um fingers per side as one diode from RFCM to RT, 215 kohm from RT to VSS |
| XSINK | tail_mirror | one tail unit without reference units on IBIAS and TG, sinking 12.5 uA from PD |
| XMD | diff_pair (pmos) | the mirror diode on PD, 32 gates of 1 um / 1 um |
| XIBS | diff_pair (pmos) | IB of the I and Q loops, 16 gates each, about 6.3 uA |
| XLOF, XLOREP, XLOR | diff_pair (pmos), diff_pair, resistor | LO replica: 8 pmos gates feed LOCM, a quad slice of four 0.15 um fingers per side as one diode from LOCM to LS, 260 kohm from LS to VSS |

![iq_downconverter](doc/pictures/iq_downconverter.png)

`iq_downconverter`, 640 um by 377 um, with the I cell on the left and the Q cell on the right, the polyphase between them, the RF coupler and the sink below the tails and the LO coupler with the bias rows above.

On its reduced RC extraction, over six mismatch samples at each of tt, ss_cold and ff_hot (`signoff sim signoff/iq_downconverter.toml iq` on commit 64a454e, `runs/iq.md`), the block gives the figures below. The rows that miss stay in `signoff/pending` with their reasons.

| Row | Limit | Extracted block, 18 samples | Verdict |
|---|---|---|---|
| conversion gain | at least 5.0 dB | 4.22 to 6.98 dB, 4.22 to 4.29 dB at ff_hot | missed at ff_hot |
| I/Q phase error | at most 2.0 deg | 0.11 to 0.94 deg | met |
| I/Q gain error | at most 0.3 dB | 0.001 to 0.091 dB | met |
| image rejection | at least 35.0 dB | 40.8 to 50.2 dB | met |
| LO-to-IF isolation | at least 45.0 dB | 56.2 to 69.5 dB | met |
| core current | at most 5.0 mA | 4.626 to 4.779 mA | met |

The two cells are mirror images about the block's axis, with their IF loads and loops facing it, and the polyphase stands on that axis at the quads' height. Each polyphase output climbs to TopMetal1, runs vertically in TopMetal1 to a lane of its own, horizontally in TopMetal2 to its quad gate's column and down again, so the four routes use the same layers and cross one another only on different metals. The polyphase's top plate straps leave OUT1 and OUT2 free to rise and OUT3 and OUT4 to fall, and the lanes are set so that all four routes are 185.3 um long. The rising lanes run between the IF load capacitors and the loop capacitors, and the falling ones below the gates, so that no LO lane passes over an IF capacitor. The RF lines continue the pairs' gate buses in Metal3, straight from the I pair to the Q pair, and the RF trunk meets them on the axis, RFGN in Metal4 under RFGP in Metal5, so the two cells' RF branches are mirror images. The trunk comes up between the tails from the RF coupler below them. The LO coupler feeds the polyphase from above, LOCP in Metal4 to IN1 and IN2 and LOCN in Metal5 round the left to IN4 and IN3.

The tail current reaches VSS through a TopMetal2 rail across both tails, which lands on each tail mirror's Metal3 VSS plane at both of its ends through full via arrays, with the VSS pin at the rail's left end. VDD comes down from a TopMetal1 rail along the top edge onto each cell's VDD spine and onto the bias rows. The bias network shares no route with the LO: the pmos mirror, the IB source and the LO feed stand left of the LO coupler, the replicas and the resistors right of it, and the sink beside the RF coupler, with PD, TG, RFCM, VREF, IBI and IBQ in Metal3 to Metal5 round the sides and along the top. Every other ring joins VSS through Metal1 bridges.

The RF common mode comes from a pair slice between two rppd from VDD. The pair's Vgs rises with the threshold, so the tail node sits lowest at ss_cold (0.20 V), where the quads leave the pair least room, and highest at ff_hot (0.30 V), where the tail mirror needs it. The tail mirror's least output voltage moves only from 0.20 to 0.24 V over the corners, so the plan's replica of a tail unit, whose Vgs follows the threshold, was dropped for the second rppd. The LO feed runs out of headroom just below VDD, so the LO common mode sits at 1.03 V at tt and 1.05 V at ss_cold, and the quad slice lowers it to 1.00 V at ff_hot, where the quad threshold is lowest. The bias network draws about 33 uA from VDD with both IB currents. `runs/iq.md` gives the figures at each corner.

## Benches

Each bench is an ngspice deck in `benches/` that signoff runs at tt, ss_cold and ff_hot on the RC-extracted cells, and whose figures are judged by the stretch rows of `signoff/iq_downconverter.toml`.

| Bench | What it measures |
|---|---|
| `tail_mirror` | IOUT over IREF at 25 uA, one cell's share, and the least output voltage of the tail mirror, with B on its own node |
| `if_load` | each load side's resistance at 1 mA, their mismatch, and one output's impedance at the IF and the LO frequency |
| `gilbert` | the extracted Gilbert cell: conversion gain, LO-to-IF isolation, supply current, IF common mode against VREF, and the least Vds - 2 ID / gm of every device (through `benches/gilbert_headroom.py`) |
| `bleeder_loop` | the common-mode loop's DC gain, unity-gain frequency and phase margin, broken at the replica gate by voltage injection, its common-mode error over six samples at each corner with its sigma, and the least headroom of the loop's devices |
| `polyphase` | the LO amplitude at the quad gates, the I/Q gain and phase error at the LO frequency, and the image rejection they would allow, with the LO through `source_resistance` and two quads and 18 fF of routing on the outputs |
| `iq` | the down-converter's six binding figures, its settling, and the least headroom of its bias network and tail mirrors (through `benches/iq_post.py`) |

The bleeder_loop bench finds its operating point by a 2 us transient (`optran`), because Newton's iteration fails on some mismatch samples at ss_cold, and gmin and source stepping then find a false state far from VREF. `python -m vanquad.loop_search` sizes the loop over a fixed draw of trials with that bench, and `python -m vanquad.loop_offset FOLDER` estimates the loop's input-referred offset from a schematic run folder and the kit's mismatch parameters. `python -m vanquad.phase_split` splits the block's I/Q phase spread by the cells' common-mode errors, which the iq bench prints, and measures the gilbert cell's IF phase against its common mode. `runs/loop.md` gives their figures.

`benches/irr_direct.sp` is a cross-check that `tests/test_irr_direct.py` runs at tt on the schematic: two gilbert cells with their IBIAS and TG joined on one 50 uA source, as in the down-converter, an ideal four-phase LO 3 degrees off quadrature and an ideal quarter-period line on the Q output give the image rejection directly, which must agree with `vanquad/iq.py` within 1 dB. `runs/polyphase.md` gives its figures and those of the polyphase bench.

The gilbert bench drives the RF and the LO through `source_resistance` on each pin, with 0.5 V peak differential of LO at the quad gates. IBIAS (25 uA, with TG on its own node), IB (6 uA), VREF (0.79 V) and the RF and LO common modes come from ideal sources and kit-device replicas in the bench, which stand for the block's bias generator. Its sources, load and control block are in `benches/gilbert_common.inc`, which `benches/gilbert_cells.sp` shares. That deck runs the six separate cells with 25 fF more on each common-source node, for the comparison with the cell's own routing, and is run from a scratch configuration rather than in CI. Both benches run ngspice with KLU and 1 Tohm from every node to ground, because the tail mirror's RC view stalled the default solver. `runs/gilbert.md` gives the sizes, the figures at each corner and the levers tried.

The iq bench (`benches/iq.sp`) drives the down-converter as the specification sets: the RF and the LO each as two opposite phases behind `source_resistance` on each pin, `if_load_resistance` across each IF pair with `if_load_capacitance` from each pin, and IBIAS from an ideal 50 uA source on a supply of its own, so that the current from VDD is the core current. It runs four IF periods (40 ns) at an 8 ps step from the operating point and takes Fourier sums over the last two periods. `benches/iq_post.py` turns the I and Q phasors of the last period into the phase error, the gain error and the IRR with `vanquad/iq.py`, fails when Q leads I, and prints how far the phase error and the gain moved from the period before (`settle_phase_deg`, `settle_gain_db`), which stretch rows hold to 0.1 degree and 0.05 dB at every corner and sample. It also gives the least Vds - 2 ID / gm of the bias network and of the tail mirrors. At an 8 ps step the linear interpolation of the waveform reads a 5.6 or 5.7 GHz tone about 0.8 % low, so the gain reads about 0.07 dB high, while the isolation, a ratio of two tones at the LO frequency, is unaffected.

`tests/test_iq_bench.py` runs the deck and its post script on a stand-in block with known tones. `tests/test_iq_block.py` holds the block's cross-checks at tt on the schematic: the gain against the gilbert bench at the block's own gate amplitude and common modes, the core current against the cells' currents from the gilbert bench and the bias network's, the Q cell's LO pins exchanged (which must fail the sense), the direct IRR of `benches/irr_direct_block.sp` against the computed one, and the Q cell's bleeders drawn 5 % wide (design review R16).

## Image rejection

`vanquad/iq.py` holds the error-sequence analysis of the HEMT Gilbert mixer report, section (A) 2. From the I-to-Q amplitude ratio r and the departure t of the I-to-Q phase from +90 degrees, the image lands on the wanted IF with the weight E_r = (1 - r e^(jt)) / (1 + r e^(jt)), and IRR = 1 / |E_r|^2. `iq.from_phasors(i, q)` takes the two IF phasors and gives the ratio, the signed phase error, the IRR, and the gain and phase errors as the locked rows define them. The phase is signed against +90 degrees, so IFIP-IFIN leading IFQP-IFQN by 90 degrees is no error and Q leading I is an error of 180 degrees. An exact match has no finite IRR and is printed as `unbounded`. `python -m vanquad.iq LOG` prints `irr_db` from the figures a bench printed, and fails on a missing or garbled figure.

With the polyphase's connection OUT2 lags OUT1, so the I quad takes LOP from OUT1 and LON from OUT3, and the Q quad LOP from OUT4 and LON from OUT2.

## Layout rules

`make rules` (`python -m vanquad.rules`) checks three rules of the project's own on every cell that `make views` built, prints one line for each violation and exits non-zero on any violation or any input it cannot read.

| Rule | What it requires |
|---|---|
| guard ring | every MOS device (gate poly over Activ) lies inside a closed ring of the right tap type, p+ in the substrate around nmos and n+ in the n-well around pmos, and the ring is wired to a port |
| matched devices | the devices of each matched group that the primitive declares (the pair's two sides, the quad's four switches, the bleeder's two sides, the tail mirror's mirror units and cascode units, each row's reference units apart from its output units where their gates differ) have equal W, L and ng, in the netlist and in the layout alike |
| latch-up | every part of the N+Activ outside NWell lies within 20 um of a p+ substrate tie, the kit's rule LU.b, with N+Activ, PWell and the tie derived and the 20 um reached as the kit's KLayout deck does; the deck passes a whole Activ polygon once any part of it is in reach, so its drc passes a cell that this rule fails |

Every device instance in the GDS carries its netlist name as the instance property 1, so the matched-device rule measures each instance in the layout by name. A violation line names the cell, the rule and the devices, for example `switching_quad: matched: group 1, layout: M1_1 has W = 3 um but M2_1 has W = 6 um`.

## Wiring parasitics

`make parasitics` (`python -m vanquad.parasitics`) reads the RC-extracted netlists that the last `signoff run` left in `build/signoff/iq_downconverter/netlists/`. For each port net it sums every wiring capacitor between that net and another net, and it gives each matched pair that the primitive declares (D1 and D2, G1 and G2, OUTP and OUTN, LOP and LON, SA and SB, OUTA and OUTB) with its difference in % of the larger side. A budget or a matched pair may also name an internal net of a block (SA and SB of gilbert), which the report finds in the extraction whatever its case, since Magic writes a block's internal nets in lower case. The budgets are in `design/wiring_budgets.toml`.

| Budget | Limit |
|---|---|
| D1 and D2 of diff_pair | at most 15 fF each |
| SA and SB of switching_quad | at most 10 fF each |
| SA and SB of gilbert, the quad's common-source nodes with the pair drains, the bleeder drains and the routing | at most 38 fF each, 6.2 fF over the cells' own share |
| every matched pair of every cell | within 2 % |

The command also drives D1 of diff_pair with an AC source in ngspice, on the extracted netlist with its devices removed and every other port grounded, and fails when the simulated capacitance differs from the summed one by more than 5 %. It exits non-zero on a missed budget or pair, unless `signoff/pending` holds a row `vanquad:miss:wiring:CELL:NET` or `vanquad:miss:wiring:CELL:FIRST/SECOND` for it, and also on a pending row that names no miss. CI runs it after `signoff run`.

## Sign-off

`signoff/iq_downconverter.toml` lists every cell with `parasitics = "rc"` and includes the locked limits. The tail mirror's bench (`benches/tail_mirror.sp`) prints its current ratio and its least output voltage at each corner as stretch rows. The configuration holds five planted faults, each a patch in `tests/cases/faults/` that signoff applies to a copy of the project.

| Fault | What the patch does | Caught by |
|---|---|---|
| `switch_missized_layout` | draws quad switch M1_1 at half width in the layout only | lvs on switching_quad |
| `switch_missized` | sizes M1_1 at half width in the primitive, so that layout and netlist agree | the matched-device rule of `make rules` |
| `guard_ring_deleted` | erases the p+ ring of the RF pair from the layout | the guard-ring rule of `make rules` |
| `bleeder_ring_deleted` | erases the n+ tap of the bleeder's ring, so that its n-well has no tie | the kit's latch-up rule LU.a in drc on bleeder |
| `polyphase_cap_cut` | leaves phase 1's second-stage capacitor of the polyphase out of both the layout and the netlist | the image_rejection row of the specification (`spec:image_rejection`) on the block's reduced extraction |

A design-level mis-size of one switch moves no binding row by more than a good design's margin, which is why `switch_missized` is caught by a rule and not by the specification. The ring faults also fail lvs and drc on their own cells (an untied substrate or well, and LU.b for the pair), and each entry names the check that is meant to catch it.

The figures of the latest run, with the command and commit that made them, are in `runs/primitives.md`.

The down-converter is listed as a `[[cell]]` with its layout, and signoff judges its six binding rows on the reduced RC extraction of `make reduced`, over six mismatch samples at each corner. Stretch rows print the iq bench's settling and the headroom of the bias network and the tail mirrors under the same 18 samples. `signoff/pending` lists the open rows, with what holds each, and everything else that is not built yet. The block's figures are in `runs/iq.md`.
