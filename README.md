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
| `make pictures` | renders `doc/pictures/*.png` from the built GDS |

After you change a generator or a design file, run `make netlists` and commit `netlists/`, because the `rebuilt` check fails when the committed netlists differ from the ones just built.

## Primitives

| Cell kind | Devices | Ports | Layout |
|---|---|---|---|
| `diff_pair` | two sides A and B, each at least four repeated instances | D1 D2 G1 G2 S, and VSS (nmos) or VDD (pmos) | ABBA order in one row, shorted dummies at both ends |
| `switching_quad` | four switches M1 to M4 with crossed drains | OUTP OUTN LOP LON SA SB, and VSS or VDD | M1 M2 M3 M4 M4 M3 M2 M1 order, repeated, shorted dummies at both ends |
| `guard_ring` | none | the tie net | closed ring of Activ, implant, Cont and Metal1, sized from what it encloses |

The switches of the quad are connected as follows.

| Switch | Drain | Gate | Source |
|---|---|---|---|
| M1 | OUTP | LOP | SA |
| M2 | OUTN | LON | SA |
| M3 | OUTN | LOP | SB |
| M4 | OUTP | LON | SB |

Every device is a separate PCell instance, because the kit draws the L mismatch once per instance, and parallel devices are repeated instances rather than `m=`. The gate fingers of each instance are joined by a poly bar above the Activ and strapped in Metal1. The gate buses run in Metal2 above the row and the source and drain buses in Metal2 below it. Every source and drain strip and every gate stub runs across all the buses of its side and lands on its own with one Via1, so every strip has the same length and the same crossings. The bus order is mirror-symmetric (S D1 D2 S below the pair, SA OUTP OUTN SB below the quad, G1 G2 and LOP LON above), and a tie bus shields each end, so that the wiring of one side of a pair is the mirror image of the other's. The dummies have gate, drain and source on the tie net through the tie buses, which land on the ring at both sides.

Each matched primitive carries its own guard ring, a p+ ring in the substrate around nmos and an n+ ring with its n-well around pmos, so every bulk is tied inside the cell. A lone ring is not listed for sign-off, because LVS refuses a cell whose schematic holds no device. The ring is signed off inside every cell that carries it, the p+ ring in the nmos cells and the n+ ring in `diff_pair_pmos` and `switching_quad_pmos`.

![diff_pair](doc/pictures/diff_pair.png)

`diff_pair`, 48 um / 0.13 um per side in four instances of four 3 um fingers, with its bus rows and p+ ring.

![switching_quad](doc/pictures/switching_quad.png)

`switching_quad`, 12 um / 0.13 um per switch in two instances of two 3 um fingers.

![diff_pair_pmos](doc/pictures/diff_pair_pmos.png)

`diff_pair_pmos`, the pmos variant in its n-well with an n+ ring and the VDD tie.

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

The finger width is `w / (instances * fingers)`. It must be at least 0.15 um, on the 5 nm grid, and a multiple of 10 nm below 0.3 um, because the kit's PCell draws a narrower finger without contacts. A missing, unknown, mistyped or out-of-range parameter stops the build with the file, the cell and the key in the message.

`design/iq_downconverter.toml` holds the down-converter's cells at the plan's starting sizes. `design/variants.toml` holds each primitive at its smallest size, at an odd finger count, at a large size and in pmos, so that sizes and device types the down-converter does not use are signed off too.

## Sign-off

`signoff/iq_downconverter.toml` lists every cell with `parasitics = "rc"` and includes the locked limits. It holds the fault `switch_missized_layout` (`tests/faults/switch_missized_layout.patch`), which draws one quad switch at half width in the layout only and must be caught by lvs. The figures of the latest run, with the command and commit that made them, are in `runs/primitives.md`.

The down-converter's rows stay open until the block and its benches exist. `signoff/pending` lists them with everything else that is not built yet.
