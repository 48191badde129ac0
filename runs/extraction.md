# Reduced extraction of the down-converter

An iq transient on Magic's RC extraction spends most of its time evaluating MOS devices. Magic writes every finger as a device of its own, and each finger's drain, source and bulk sit on a different piece of their net, so none of them can be merged while the wiring between the pieces is kept. `vanquad/reduce.py` shorts the wiring of the nets that carry only DC and joins the pieces of the tail net that only the tail mirror reaches. The fingers that then share all four terminals are merged into one device. On the stand-in block described below this brought one iq transient from 8 to 13 minutes down to 52 to 62 s. It moved the gain by at most 0.031 dB, the phase error by at most 0.016 degree and the core current by at most 0.11 %, and it raised the LO-to-IF isolation by about 0.6 dB.

## What the reducer does

A node of Magic's netlist is named `NET` or `NET__suffix`, and every such node is a piece of NET. The reducer reads the one flat subcircuit and works in three steps.

1. Every resistor between two pieces of a net given with `--nets` is removed, and every piece is renamed to NET. A capacitor whose two ends then lie on one node is dropped. Every other capacitor is kept with its value, so the wiring capacitance is unchanged wherever no capacitor lay inside one net.
2. For a net given with `--join`, the pieces that no device reaches but a MOS whose gate lies on a collapsed net (a current source such as the tail cascode) are joined into one node, and the resistors and capacitors between them are removed. Pieces that a signal-driven device reaches, such as the RF pair's sources on the tail net, keep their wiring.
3. MOS devices of the kit with the same four nodes, model, l, w and other parameters are merged into the first of them with `m` set to their count and ad, as, pd and ps averaged. A finger that lies the other way round merges too, with its drain and source junctions exchanged. A finger whose as is zero (the kit's model then computes its own junctions) merges only with fingers of its own orientation, and a device that already has `m` other than 1 is left alone.

The fingers are repeated with `m` rather than summed into w with `ng`. At 11.4 GHz one device of 180 fingers with `ng = 180` gave 20 % less drain admittance than 180 separate fingers with the same junction totals, while `m = 180` agreed in every printed digit (DC current and AC drain and source currents, scratch decks at tt). On the stand-in at tt, merging with `ng` moved the gain by +0.045 dB and the core current by -0.12 %, and merging with `m` moved them by less than 0.0005 dB and 0.003 %.

You can run the reducer on any netlist that `signoff extract` writes:

```
python -m vanquad.reduce build/extracted/gilbert.spice build/reduced/gilbert.spice \
    --nets VSS IBIAS TG VREF IB xtail_n1 xtail_n2 bias xloop_t xloop_x xloop_y --join tail
```

It prints the resistors, capacitors, MOS devices and nodes before and after, and it stops with an error on a missing file, a line it cannot read, or a net that the netlist does not hold.

| Netlist of one gilbert cell | Resistors | Capacitors | MOS devices | Nodes |
|---|---|---|---|---|
| Magic's RC extraction | 10,008 | 464 (2207.3 fF) | 518 | 1,646 |
| reduced as above | 1,575 | 464 (2207.3 fF) | 116 | 260 |

`signoff run --only lvs,pex` on a scratch configuration that names the reduced gilbert netlist as the cell's `extracted` passed both checks (202 devices and 12 ports match, 2207 fF and 1575 resistors of wiring).

## Signing off on the reduced netlist

`make reduced` extracts the block and the Gilbert cell with Magic's own netlist and reduces them into `build/reduced/iq_downconverter.spice` and `build/reduced/gilbert.spice`, with the nets listed in `DC_NETS_CELL` and `JOINED_NETS_CELL` of the Makefile. `make signoff` and `.ci/run` run it before `signoff run`, and `signoff/iq_downconverter.toml` names the two files as the cells' `extracted` netlists through the variables `reduced_block` and `reduced_gilbert`. The step runs `signoff extract -D reduced_block= -D reduced_gilbert= ...`, which empties both variables, so that the extraction comes from Magic and not from the files being rebuilt. The reducer refuses a net name that an extraction does not hold. Magic writes the block's inner nets in lower case (`tg`, `vref`, `pd`) and its ports in upper case. The fault `polyphase_cap_cut` changes the block's layout and netlist, so its build line reads `make netlists reduced`.

In the block, the bias network's DC nets (`pd`, `rt`, `ls`, `ibi`, `ibq`, `vref`, `tg`) and the coupler common modes `rfcm` and `locm` are collapsed too. On the laid-out block at tt (one iq transient, `ngspice -b` on the reduced netlist of commit 832924a's layout, two runs at once), collapsing `rfcm` and `locm` moved the gain by less than 0.0001 dB and each IF phase by less than 0.001 degree and took the run from 77 s to 64 to 68 s. Collapsing VDD as well moved the gain by +0.127 dB and halved the time, and collapsing the four IF nets moved it by +0.119 dB, so both keep their wiring: on the block, VDD's and the IF nets' wiring lies in series with the IF load resistors.

VDD keeps its wiring, because shorting it alone raised the gain by 0.033 dB at tt, and with it the DC-net reduction reached +0.058 dB at ff_hot. The tail net keeps the wiring of every piece that the RF pair reaches, because shorting the whole tail net raised the gain by 0.10 dB.

## Measurements

The layout of the block does not exist yet, so every figure below comes from a stand-in: the block's schematic with both Gilbert cells replaced by Magic's RC extraction of `gilbert` (`signoff extract signoff/iq_downconverter.toml gilbert` at commit a01ecc9). The run folders came from `signoff sim signoff/iq_downconverter.toml iq --corner tt,ss_cold,ff_hot` with `--samples 0` for the nominal runs and `--samples 2` for sample 1 (seed 1), with the `iq_downconverter_cell` subcircuit swapped for each variant's netlist. Each run was `ngspice -b run.sp` on one core, with up to three such runs at once and other users' runs on the same 8-core machine, and the figures were taken from `run.log` with the functions of `benches/iq_post.py`. Run times varied by about 10 s with the load. The as-extracted netlist is called rc below, and every difference is the variant less rc.

### Variants at tt

| Variant | Time (s) | Gain (dB) | Phase error (deg) | Gain error (dB) | IRR (dB) | Isolation (dB) | Core current | Settle phase (deg) | Settle gain (dB) |
|---|---|---|---|---|---|---|---|---|---|
| rc, as extracted | 597 | 8.206 | -0.625 | 0.0035 | 45.26 | 84.09 | 4.7678 mA | 0.0759 | 0.0108 |
| VSS shorted | 197 | +0.016 | -0.0030 | +0.0002 | -0.04 | +0.57 | +0.023 % | +0.0063 | +0.0010 |
| VDD shorted | 560 | +0.033 | +0.0001 | -0.0001 | +0.00 | +0.27 | -0.033 % | -0.0008 | -0.0003 |
| IBIAS, TG, xtail_n1, xtail_n2 shorted | 314 | -0.001 | -0.0007 | +0.0000 | -0.01 | +0.00 | -0.012 % | -0.0004 | +0.0001 |
| all six DC nets shorted, fingers kept | 183 | +0.048 | -0.0032 | +0.0001 | -0.04 | +0.84 | -0.022 % | +0.0059 | +0.0007 |
| the same, fingers merged with m | 102 | +0.048 | -0.0033 | +0.0001 | -0.05 | +0.84 | -0.022 % | +0.0060 | +0.0007 |
| the same, fingers merged with ng | 112 | +0.092 | -0.0013 | +0.0001 | -0.02 | +0.86 | -0.141 % | -0.0024 | +0.0007 |
| six DC nets and the tail net shorted, m | 60 | +0.148 | -0.0034 | +0.0001 | -0.05 | +0.43 | -0.023 % | +0.0058 | +0.0008 |
| six DC nets and the loop's nets shorted, m | 85 | +0.050 | -0.0061 | +0.0002 | -0.08 | +0.84 | -0.019 % | +0.0131 | +0.0018 |
| as above but VDD kept | 93 | +0.017 | -0.0066 | +0.0003 | -0.09 | +0.57 | +0.014 % | +0.0138 | +0.0023 |
| as above with the tail joined (chosen) | 52 | +0.018 | -0.0069 | +0.0003 | -0.10 | +0.57 | +0.014 % | +0.0138 | +0.0023 |

The six DC nets are VSS, VDD, IBIAS, TG, xtail_n1 and xtail_n2, and the loop's nets are bias, IB, VREF, xloop_t, xloop_x and xloop_y. The chosen reduction is the command shown above.

### The chosen reduction at each corner

| Corner | rc time (s) | Reduced time (s) | Gain | Phase error | Gain error | IRR | Isolation | Core current | Settle phase | Settle gain |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 597 | 52 | +0.018 dB | -0.0069 deg | +0.0003 dB | -0.10 dB | +0.57 dB | +0.014 % | +0.0138 deg | +0.0023 dB |
| ss_cold | 471 | 56 | +0.017 dB | -0.0053 deg | +0.0011 dB | +0.20 dB | +0.65 dB | +0.061 % | +0.0107 deg | +0.0052 dB |
| ff_hot | 761 | 55 | +0.026 dB | -0.0024 deg | +0.0001 dB | +0.04 dB | +0.49 dB | +0.002 % | +0.0124 deg | +0.0010 dB |

The same reduction run alone on an idle machine at tt took 62 s, of which 44.5 s was device evaluation (`rusage all`, 5,008 time points, 1,927 equations). The reduction with VDD shorted and the tail not joined spent 62.6 s of its 81 s there, so the time follows the number of MOS devices far more than the number of resistors. At t = 1.0 minute, the architecture's 13 + 28.5 t gives about 42 minutes of CI on 2 cores, before the block's own routing is added.

### Mismatch sample 1

Merging fingers changes the number of random draws, so the reduced netlist's sample 1 is another sample than rc's sample 1 for every device of the block, the schematic part included. The effect of the reduction under mismatch was therefore measured with the fingers kept (`--keep-fingers`), which keeps every draw in its place, and merging itself was measured without mismatch above.

| Corner | rc gain | rc phase error | rc core current | Gain | Phase error | Gain error | IRR | Isolation | Core current | Settle phase |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.280 dB | -1.376 deg | 4.8321 mA | +0.021 dB | -0.0070 deg | -0.0006 dB | -0.04 dB | +0.61 dB | +0.022 % | +0.0170 deg |
| ss_cold | 9.827 dB | -0.507 deg | 4.8250 mA | +0.021 dB | -0.0157 deg | -0.0001 dB | -0.22 dB | +0.69 dB | +0.104 % | +0.0310 deg |
| ff_hot | 6.520 dB | -0.143 deg | 4.8775 mA | +0.031 dB | +0.0005 deg | -0.0010 dB | +0.22 dB | +0.46 dB | +0.005 % | +0.0093 deg |

With the fingers merged, sample 1 gave 8.206, 9.647 and 6.565 dB, phase errors of -0.912, +0.032 and +0.179 degree and 4.798, 4.787 and 4.849 mA at tt, ss_cold and ff_hot. These differ from rc's sample 1 by the draws and not by the reduction.

### Bench length and step

These runs used the reduction with VDD kept and the tail not joined, and each difference is against the same netlist at four periods and 8 ps.

| Bench | Corner | Time (s) | Gain | Phase error | IRR | Core current | Settle phase | Settle gain |
|---|---|---|---|---|---|---|---|---|
| 4 periods, 8 ps | tt | 93 | 8.223 dB | -0.631 deg | 45.17 dB | 4.7685 mA | 0.090 deg | 0.013 dB |
| 4 periods, 8 ps | ss_cold | 89 | 9.674 dB | +0.196 deg | 55.30 dB | 4.7475 mA | 0.062 deg | 0.017 dB |
| 4 periods, 8 ps | ff_hot | 87 | 6.582 dB | +0.569 deg | 46.07 dB | 4.8264 mA | 0.082 deg | 0.011 dB |
| 3 periods | tt | 74 | +0.013 dB | +0.090 deg | +1.34 dB | +0.055 % | 0.217 deg | 0.055 dB |
| 3 periods | ss_cold | 73 | +0.017 dB | +0.062 deg | -2.76 dB | -0.001 % | 0.064 deg | 0.122 dB |
| 3 periods | ff_hot | 65 | +0.011 dB | +0.082 deg | -1.16 dB | +0.070 % | 0.285 deg | 0.026 dB |
| 2.5 periods | tt | 66 | -0.009 dB | +0.162 deg | +2.55 dB | +0.074 % | 1.251 deg | 0.095 dB |
| 2.5 periods | ss_cold | 62 | -0.055 dB | +0.204 deg | -7.24 dB | -0.005 % | 1.271 deg | 0.020 dB |
| 2.5 periods | ff_hot | 57 | +0.014 dB | +0.101 deg | -1.42 dB | +0.101 % | 1.084 deg | 0.182 dB |
| 10 ps | tt | 97 | +0.025 dB | -0.002 deg | -0.02 dB | -0.001 % | 0.089 deg | 0.013 dB |
| 10 ps | ss_cold | 86 | +0.025 dB | +0.037 deg | -1.50 dB | -0.002 % | 0.062 deg | 0.017 dB |
| 10 ps | ff_hot | 73 | +0.026 dB | -0.044 deg | +0.69 dB | -0.001 % | 0.081 deg | 0.011 dB |
| 12.5 ps | tt | 60 | +0.047 dB | -0.000 deg | -0.00 dB | -0.005 % | 0.089 deg | 0.013 dB |

Three periods miss the settle rows at every corner (0.217 and 0.285 degree at tt and ff_hot, 0.122 dB at ss_cold), and 2.5 periods miss them by more than ten times, so the bench keeps four periods. A 10 ps step moved the phase error by up to 0.044 degree and the gain by 0.025 dB on top of the reduction's own 0.026 dB, and its run times could not be told from the machine's spread. A 12.5 ps step saved a third of the time but moved the gain by 0.047 dB. For scale, a 4 ps step moved the gain by -0.034 dB and `reltol = 1e-4` moved it by -0.016 dB and the phase error by +0.023 degree at tt, so the 8 ps bench carries a numerical error of a few hundredths of a dB of its own. `benches/iq.sp` is unchanged.

## Known differences

- The LO-to-IF isolation reads 0.46 to 0.69 dB higher on the reduced netlist, because VSS is shorted (+0.57 dB with VSS alone at tt). On the stand-in's mismatch samples the isolation is 54 to 59 dB against the 45 dB limit.
- On rc itself, sample 1 at ss_cold settled to 0.1315 degree, so the `iq_settle_phase` stretch row misses on an RC-extracted block with four periods, before any reduction. The reduction adds 0.01 to 0.03 degree to the settle phase. Five periods brought the settle phase to 0.026 degree at tt (chosen reduction, 70 s against 52 s) and to 0.063 degree at ss_cold sample 1 (fingers kept), and moved the phase error by +0.026 and +0.063 degree and the core current by -0.17 and -0.18 % against four periods. The bench was left at four periods.
- A merged group of fingers draws its mismatch once. The kit scales the threshold and mobility draws by the area of all `m` fingers, so these keep the spread of separate fingers, but the width and length draws (4 nm and 2 nm sigma) are not averaged over the group. A hand estimate from the kit's mismatch parameters, with about 0.1 V of overdrive, raises the offset sigma of the loop's merged VREF-side sense devices from about 9.9 to 10.0 mV and the current sigma of a merged tail mirror from about 0.1 % to 0.23 %. It was not simulated over samples.
- Joining the tail's current-source pieces moves the node that the bench prints as `tail_v` to the mirror side of the tail wiring.
