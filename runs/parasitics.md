Made by `python -m vanquad.parasitics signoff/iq_downconverter.toml --out runs/parasitics.md` at commit 30d4a30, reading `build/signoff/iq_downconverter/netlists`, from signoff 1.6c run `iq_downconverter` with verdict FAIL.

# Wiring parasitics

Each net's total is the sum of every extracted wiring capacitor with one terminal on a piece of the net and the other on a different net. A capacitor between two pieces of the same net carries no signal current, so it is left out of the total and shown apart as self. Every port net is listed, and an internal net where a budget or matched pair names it. A matched pair's difference is given in % of the larger side.

## diff_pair

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/diff_pair.spice`, which holds 60 wiring capacitors of 48.71 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 12.92 | 0.00 | 15.00 | met |
| D2 | 12.91 | 0.00 | 15.00 | met |
| G1 | 13.50 | 0.00 |  |  |
| G2 | 13.52 | 0.00 |  |  |
| S | 20.02 | 0.00 |  |  |
| VSS | 24.55 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 0.26 | 0.64 | 0.05 | 8.57 | 3.40 |
| D2 | 0.26 |  | 0.04 | 0.62 | 8.57 | 3.41 |
| G1 | 0.64 | 0.04 |  | 4.44 | 0.48 | 7.90 |
| G2 | 0.05 | 0.62 | 4.44 |  | 0.48 | 7.93 |
| S | 8.57 | 8.57 | 0.48 | 0.48 |  | 1.92 |
| VSS | 3.40 | 3.41 | 7.90 | 7.93 | 1.92 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 12.92 | 12.91 | 0.14 | 2.00 | within |
| G1 / G2 | 13.50 | 13.52 | 0.17 | 2.00 | within |

## switching_quad

Kind `switching_quad` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/switching_quad.spice`, which holds 84 wiring capacitors of 29.19 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 6.65 | 0.00 |  |  |
| OUTN | 6.66 | 0.00 |  |  |
| LOP | 9.07 | 0.00 |  |  |
| LON | 8.92 | 0.00 |  |  |
| SA | 6.80 | 0.00 | 10.00 | met |
| SB | 6.71 | 0.00 | 10.00 | met |
| VSS | 13.57 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | LOP | LON | SA | SB | VSS |
|---|---|---|---|---|---|---|---|
| OUTP |  | 1.64 | 0.17 | 0.17 | 2.98 | 1.47 | 0.23 |
| OUTN | 1.64 |  | 0.17 | 0.17 | 1.48 | 2.97 | 0.23 |
| LOP | 0.17 | 0.17 |  | 3.36 | 0.10 | 0.14 | 5.14 |
| LON | 0.17 | 0.17 | 3.36 |  | 0.09 | 0.14 | 4.99 |
| SA | 2.98 | 1.48 | 0.10 | 0.09 |  | 0.58 | 1.57 |
| SB | 1.47 | 2.97 | 0.14 | 0.14 | 0.58 |  | 1.41 |
| VSS | 0.23 | 0.23 | 5.14 | 4.99 | 1.57 | 1.41 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 6.65 | 6.66 | 0.09 | 2.00 | within |
| LOP / LON | 9.07 | 8.92 | 1.62 | 2.00 | within |
| SA / SB | 6.80 | 6.71 | 1.42 | 2.00 | within |

## bleeder

Kind `bleeder` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/bleeder.spice`, which holds 38 wiring capacitors of 36.59 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTA | 12.06 | 0.00 |  |  |
| OUTB | 12.05 | 0.00 |  |  |
| BIAS | 14.76 | 0.00 |  |  |
| VDD | 31.44 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTA | OUTB | BIAS | VDD | untied_substrate |
|---|---|---|---|---|---|
| OUTA |  | 4.18 | 0.43 | 7.44 | 0.01 |
| OUTB | 4.18 |  | 0.42 | 7.45 | 0.01 |
| BIAS | 0.43 | 0.42 |  | 13.81 | 0.10 |
| VDD | 7.44 | 7.45 | 13.81 |  | 2.74 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTA / OUTB | 12.06 | 12.05 | 0.09 | 2.00 | within |

## tail_mirror

Kind `tail_mirror` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/tail_mirror.spice`, which holds 69 wiring capacitors of 1715.63 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IREF | 499.33 | 0.00 |  |  |
| B | 550.38 | 0.00 |  |  |
| OUT | 468.94 | 0.00 |  |  |
| VSS | 1003.67 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IREF | B | OUT | VSS | n1 | n2 | net_132_695_35_18 |
|---|---|---|---|---|---|---|---|
| IREF |  | 1.13 | 92.63 | 315.85 | 1.02 | 88.63 | 0.07 |
| B | 1.13 |  | 37.37 | 404.23 | 50.16 | 57.42 | 0.07 |
| OUT | 92.63 | 37.37 |  | 56.09 | 3.81 | 279.05 |  |
| VSS | 315.85 | 404.23 | 56.09 |  | 66.43 | 157.19 | 3.88 |

The cell declares no matched nets.

## if_load

Kind `if_load` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/if_load.spice`, which holds 55 wiring capacitors of 47.26 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 11.72 | 0.00 |  |  |
| OUTN | 11.70 | 0.00 |  |  |
| VDD | 14.60 | 0.00 |  |  |
| VSS | 32.72 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | VDD | VSS | net_0_5_0 | net_3_5_0 | net_6_5_0 | net_n2_5_0 | net_n2_5_7_445 | net_n5_5_0 | net_n5_5_7_445 | net_n8_5_0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OUTP |  | 0.38 | 4.85 | 6.37 |  | 0.08 |  |  |  | 0.01 | 0.01 | 0.02 |
| OUTN | 0.38 |  | 4.94 | 6.25 | 0.08 | 0.01 | 0.02 |  | 0.01 |  |  |  |
| VDD | 4.85 | 4.94 |  | 4.38 | 0.04 | 0.04 | 0.04 | 0.12 | 0.01 | 0.12 | 0.01 | 0.04 |
| VSS | 6.37 | 6.25 | 4.38 |  | 1.75 | 1.76 | 2.05 | 1.75 | 2.49 | 1.76 | 2.13 | 2.05 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 11.72 | 11.70 | 0.21 | 2.00 | within |

## bleeder_loop

Kind `bleeder_loop` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/bleeder_loop.spice`, which holds 145 wiring capacitors of 201.47 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 7.00 | 0.00 |  |  |
| OUTN | 7.00 | 0.00 |  |  |
| VREF | 14.02 | 0.00 |  |  |
| IB | 25.11 | 0.00 |  |  |
| BIAS | 41.27 | 0.00 |  |  |
| VDD | 55.22 | 0.00 |  |  |
| VSS | 105.57 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | VREF | IB | BIAS | VDD | VSS | t | x | y |
|---|---|---|---|---|---|---|---|---|---|---|
| OUTP |  | 0.01 | 2.88 |  |  | 0.01 | 4.04 | 0.03 | 0.02 | 0.02 |
| OUTN | 0.01 |  | 2.88 |  | 0.02 | 0.01 | 4.03 | 0.03 | 0.04 | 0.00 |
| VREF | 2.88 | 2.88 |  |  | 0.00 | 0.01 | 7.95 | 0.09 | 0.10 | 0.11 |
| IB |  |  |  |  | 0.01 |  | 21.36 | 3.74 | 0.00 |  |
| BIAS |  | 0.02 | 0.00 | 0.01 |  | 22.10 | 18.71 | 0.04 | 0.35 | 0.04 |
| VDD | 0.01 | 0.01 | 0.01 |  | 22.10 |  | 4.61 |  | 7.52 | 20.95 |
| VSS | 4.04 | 4.03 | 7.95 | 21.36 | 18.71 | 4.61 |  | 21.59 | 19.47 | 3.80 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 7.00 | 7.00 | 0.03 | 2.00 | within |

## gilbert

Kind `gilbert` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/gilbert.spice`, which holds 464 wiring capacitors of 2207.26 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| RFP | 13.96 | 0.00 |  |  |
| RFN | 13.94 | 0.00 |  |  |
| LOP | 9.21 | 0.00 |  |  |
| LON | 9.08 | 0.00 |  |  |
| IFP | 34.00 | 0.00 |  |  |
| IFN | 34.11 | 0.00 |  |  |
| IBIAS | 501.32 | 0.00 |  |  |
| TG | 553.67 | 0.00 |  |  |
| VREF | 14.03 | 0.00 |  |  |
| IB | 25.23 | 0.00 |  |  |
| VDD | 121.82 | 0.00 |  |  |
| VSS | 1258.16 | 0.00 |  |  |
| SA (internal) | 35.08 | 0.00 | 38.00 | met |
| SB (internal) | 34.90 | 0.00 | 38.00 | met |

Split to each other net, in fF:

| Net | RFP | RFN | LOP | LON | IFP | IFN | IBIAS | TG | VREF | IB | VDD | VSS | SA | SB | bias | net_0_5_38_86 | net_132_695_n47_99 | net_3_5_38_86 | net_6_5_38_86 | net_n2_5_38_86 | net_n2_5_46_305 | net_n5_5_38_86 | net_n5_5_46_305 | net_n8_5_38_86 | tail | xloop_t | xloop_x | xloop_y | xtail_n1 | xtail_n2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| RFP |  | 4.46 |  |  |  |  |  | 0.00 |  |  | 0.01 | 7.98 | 0.67 | 0.06 |  |  |  |  |  |  |  |  |  |  | 0.79 |  |  |  |  |  |
| RFN | 4.46 |  |  |  |  |  |  | 0.00 |  |  | 0.01 | 8.01 | 0.07 | 0.62 |  |  |  |  |  |  |  |  |  |  | 0.76 |  |  |  |  |  |
| LOP |  |  |  | 3.38 | 0.17 | 0.18 |  |  |  |  | 0.03 | 5.20 | 0.10 | 0.15 |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |
| LON |  |  | 3.38 |  | 0.17 | 0.17 |  |  |  |  | 0.04 | 5.06 | 0.10 | 0.15 |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |
| IFP |  |  | 0.17 | 0.17 |  | 2.05 |  |  | 2.88 | 0.15 | 5.53 | 18.05 | 2.99 | 1.58 |  |  |  | 0.08 |  | 0.00 | 0.02 | 0.03 | 0.03 | 0.07 | 0.03 | 0.10 | 0.03 | 0.03 |  |  |
| IFN |  |  | 0.18 | 0.17 | 2.05 |  |  |  | 2.88 |  | 5.02 | 18.58 | 1.49 | 3.04 | 0.23 | 0.08 |  | 0.03 | 0.07 |  | 0.03 |  | 0.02 |  | 0.01 | 0.05 | 0.15 | 0.01 |  |  |
| IBIAS |  |  |  |  |  |  |  | 1.13 |  |  |  | 315.87 |  |  |  |  | 0.07 |  |  |  |  |  |  |  | 94.59 |  |  |  | 1.02 | 88.63 |
| TG | 0.00 | 0.00 |  |  |  |  | 1.13 |  |  |  | 0.01 | 404.25 |  |  |  |  | 0.07 |  |  |  |  |  |  |  | 40.63 |  |  |  | 50.16 | 57.42 |
| VREF |  |  |  |  | 2.88 | 2.88 |  |  |  |  | 0.01 | 7.95 |  |  | 0.00 |  |  |  |  |  |  |  |  |  |  | 0.09 | 0.10 | 0.11 |  |  |
| IB |  |  |  |  | 0.15 |  |  |  |  |  |  | 21.33 |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  | 3.74 | 0.00 |  |  |  |
| VDD | 0.01 | 0.01 | 0.03 | 0.04 | 5.53 | 5.02 |  | 0.01 | 0.01 |  |  | 24.56 | 8.10 | 8.12 | 41.39 | 0.04 |  | 0.04 | 0.04 | 0.12 | 0.01 | 0.12 | 0.01 | 0.04 | 0.03 |  | 7.52 | 21.01 |  |  |
| VSS | 7.98 | 8.01 | 5.20 | 5.06 | 18.05 | 18.58 | 315.87 | 404.25 | 7.95 | 21.33 | 24.56 |  | 5.90 | 5.75 | 26.76 | 1.75 | 3.88 | 1.76 | 2.05 | 1.75 | 2.44 | 1.76 | 2.13 | 2.05 | 94.89 | 21.60 | 19.43 | 3.80 | 66.44 | 157.19 |
| SA | 0.67 | 0.07 | 0.10 | 0.10 | 2.99 | 1.49 |  |  |  |  | 8.10 | 5.90 |  | 5.73 | 0.44 |  |  |  |  |  |  |  |  |  | 9.50 |  |  |  |  |  |
| SB | 0.06 | 0.62 | 0.15 | 0.15 | 1.58 | 3.04 |  |  |  |  | 8.12 | 5.75 | 5.73 |  | 0.42 |  |  |  |  |  |  |  |  |  | 9.28 |  |  |  |  |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| IFP / IFN | 34.00 | 34.11 | 0.33 | 2.00 | within |
| LOP / LON | 9.21 | 9.08 | 1.47 | 2.00 | within |
| RFP / RFN | 13.96 | 13.94 | 0.09 | 2.00 | within |
| SA / SB | 35.08 | 34.90 | 0.53 | 2.00 | within |

## polyphase

Kind `polyphase` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/polyphase.spice`, which holds 154 wiring capacitors of 139.87 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IN1 | 12.30 | 0.00 |  |  |
| IN2 | 12.30 | 0.00 |  |  |
| IN3 | 12.30 | 0.00 |  |  |
| IN4 | 12.30 | 0.00 |  |  |
| OUT1 | 6.18 | 0.00 |  |  |
| OUT2 | 6.18 | 0.00 |  |  |
| OUT3 | 6.18 | 0.00 |  |  |
| OUT4 | 6.18 | 0.00 |  |  |
| VSS | 119.33 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IN1 | IN2 | IN3 | IN4 | OUT1 | OUT2 | OUT3 | OUT4 | VSS | n1_1 | n1_2 | n1_3 | n1_4 | net_0_5_17_25 | net_0_5_5_285 | net_0_5_n12_73 | net_0_5_n21_61 | net_17_25_0_5 | net_17_25_n2_5 | net_5_285_0_5 | net_5_285_n2_5 | net_n12_73_0_5 | net_n12_73_n2_5 | net_n21_61_0_5 | net_n21_61_n2_5 | net_n2_5_17_25 | net_n2_5_5_285 | net_n2_5_n12_73 | net_n2_5_n21_61 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IN1 |  | 0.13 |  | 0.13 |  |  |  |  | 10.24 | 0.06 |  |  | 1.55 |  |  |  | 0.09 |  |  |  |  |  |  |  |  |  |  |  | 0.10 |
| IN2 | 0.13 |  | 0.13 |  |  |  |  |  | 10.24 | 1.55 | 0.06 |  |  |  |  |  |  | 0.09 | 0.10 |  |  |  |  |  |  |  |  |  |  |
| IN3 |  | 0.13 |  | 0.13 |  |  |  |  | 10.24 |  | 1.55 | 0.06 |  | 0.10 |  |  |  |  |  |  |  |  |  |  |  | 0.09 |  |  |  |
| IN4 | 0.13 |  | 0.13 |  |  |  |  |  | 10.24 |  |  | 1.55 | 0.06 |  |  |  |  |  |  |  |  |  |  | 0.10 | 0.09 |  |  |  |  |
| OUT1 |  |  |  |  |  | 0.17 | 0.05 | 0.17 | 3.78 | 0.04 | 1.33 |  |  |  |  | 0.16 |  |  |  | 0.10 | 0.24 |  |  |  |  |  |  | 0.13 |  |
| OUT2 |  |  |  |  | 0.17 |  | 0.17 | 0.05 | 3.78 |  | 0.04 | 1.33 |  |  | 0.24 |  |  |  |  | 0.16 | 0.13 |  |  |  |  |  | 0.10 |  |  |
| OUT3 |  |  |  |  | 0.05 | 0.17 |  | 0.17 | 3.78 |  |  | 0.04 | 1.33 |  | 0.13 |  |  |  |  |  |  | 0.24 | 0.10 |  |  |  | 0.16 |  |  |
| OUT4 |  |  |  |  | 0.17 | 0.05 | 0.17 |  | 3.78 | 1.33 |  |  | 0.04 |  |  | 0.10 |  |  |  |  |  | 0.13 | 0.16 |  |  |  |  | 0.24 |  |
| VSS | 10.24 | 10.24 | 10.24 | 10.24 | 3.78 | 3.78 | 3.78 | 3.78 |  | 9.93 | 9.93 | 9.93 | 9.93 | 1.09 | 1.86 | 1.86 | 1.09 | 1.09 | 1.09 | 1.86 | 1.86 | 1.86 | 1.86 | 1.09 | 1.09 | 1.09 | 1.86 | 1.86 | 1.09 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUT1 / OUT3 | 6.18 | 6.18 | 0.00 | 2.00 | within |
| OUT2 / OUT4 | 6.18 | 6.18 | 0.00 | 2.00 | within |
| OUT1 / OUT2 | 6.18 | 6.18 | 0.00 | 2.00 | within |

## diff_pair_small

Kind `diff_pair` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/diff_pair_small.spice`, which holds 57 wiring capacitors of 33.71 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 9.37 | 0.00 |  |  |
| D2 | 9.37 | 0.00 |  |  |
| G1 | 6.76 | 0.00 |  |  |
| G2 | 6.78 | 0.00 |  |  |
| S | 18.34 | 0.00 |  |  |
| VSS | 16.80 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 2.27 | 0.02 | 0.00 | 5.99 | 1.08 |
| D2 | 2.27 |  | 0.00 | 0.02 | 5.68 | 1.39 |
| G1 | 0.02 | 0.00 |  | 2.87 | 0.03 | 3.85 |
| G2 | 0.00 | 0.02 | 2.87 |  | 0.02 | 3.86 |
| S | 5.99 | 5.68 | 0.03 | 0.02 |  | 6.62 |
| VSS | 1.08 | 1.39 | 3.85 | 3.86 | 6.62 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 9.37 | 9.37 | 0.03 | 2.00 | within |
| G1 / G2 | 6.76 | 6.78 | 0.16 | 2.00 | within |

## diff_pair_odd

Kind `diff_pair` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/diff_pair_odd.spice`, which holds 60 wiring capacitors of 104.13 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 30.06 | 0.00 |  |  |
| D2 | 30.06 | 0.00 |  |  |
| G1 | 20.08 | 0.00 |  |  |
| G2 | 20.01 | 0.00 |  |  |
| S | 58.96 | 0.00 |  |  |
| VSS | 49.08 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 6.73 | 0.62 | 0.01 | 19.16 | 3.53 |
| D2 | 6.73 |  | 0.01 | 0.62 | 19.52 | 3.18 |
| G1 | 0.62 | 0.01 |  | 7.09 | 0.64 | 11.72 |
| G2 | 0.01 | 0.62 | 7.09 |  | 0.63 | 11.65 |
| S | 19.16 | 19.52 | 0.64 | 0.63 |  | 19.01 |
| VSS | 3.53 | 3.18 | 11.72 | 11.65 | 19.01 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 30.06 | 30.06 | 0.02 | 2.00 | within |
| G1 / G2 | 20.08 | 20.01 | 0.33 | 2.00 | within |

## diff_pair_large

Kind `diff_pair` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/diff_pair_large.spice`, which holds 60 wiring capacitors of 94.11 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 25.15 | 0.00 |  |  |
| D2 | 25.11 | 0.00 |  |  |
| G1 | 26.09 | 0.00 |  |  |
| G2 | 26.13 | 0.00 |  |  |
| S | 39.02 | 0.00 |  |  |
| VSS | 46.71 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 0.52 | 1.28 | 0.10 | 16.85 | 6.40 |
| D2 | 0.52 |  | 0.08 | 1.24 | 16.85 | 6.42 |
| G1 | 1.28 | 0.08 |  | 8.56 | 0.96 | 15.21 |
| G2 | 0.10 | 1.24 | 8.56 |  | 0.96 | 15.27 |
| S | 16.85 | 16.85 | 0.96 | 0.96 |  | 3.41 |
| VSS | 6.40 | 6.42 | 15.21 | 15.27 | 3.41 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 25.15 | 25.11 | 0.14 | 2.00 | within |
| G1 / G2 | 26.09 | 26.13 | 0.17 | 2.00 | within |

## diff_pair_pmos

Kind `diff_pair` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/diff_pair_pmos.spice`, which holds 78 wiring capacitors of 33.51 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 7.71 | 0.00 |  |  |
| D2 | 7.71 | 0.00 |  |  |
| G1 | 8.92 | 0.00 |  |  |
| G2 | 8.93 | 0.00 |  |  |
| S | 11.88 | 0.00 |  |  |
| VDD | 19.21 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VDD | untied_substrate |
|---|---|---|---|---|---|---|---|
| D1 |  | 0.13 | 0.32 | 0.02 | 4.88 | 2.35 | 0.01 |
| D2 | 0.13 |  | 0.02 | 0.31 | 4.88 | 2.35 | 0.01 |
| G1 | 0.32 | 0.02 |  | 3.28 | 0.17 | 5.08 | 0.05 |
| G2 | 0.02 | 0.31 | 3.28 |  | 0.17 | 5.10 | 0.05 |
| S | 4.88 | 4.88 | 0.17 | 0.17 |  | 1.79 |  |
| VDD | 2.35 | 2.35 | 5.08 | 5.10 | 1.79 |  | 2.55 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 7.71 | 7.71 | 0.09 | 2.00 | within |
| G1 / G2 | 8.92 | 8.93 | 0.16 | 2.00 | within |

## switching_quad_small

Kind `switching_quad` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/switching_quad_small.spice`, which holds 78 wiring capacitors of 34.02 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 9.37 | 0.00 |  |  |
| OUTN | 9.37 | 0.00 |  |  |
| LOP | 6.97 | 0.00 |  |  |
| LON | 6.78 | 0.00 |  |  |
| SA | 9.37 | 0.00 |  |  |
| SB | 9.38 | 0.00 |  |  |
| VSS | 16.80 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | LOP | LON | SA | SB | VSS |
|---|---|---|---|---|---|---|---|
| OUTP |  | 2.27 | 0.01 | 0.01 | 3.72 | 1.96 | 1.39 |
| OUTN | 2.27 |  | 0.01 | 0.01 | 1.96 | 4.03 | 1.09 |
| LOP | 0.01 | 0.01 |  | 2.97 | 0.01 | 0.01 | 3.95 |
| LON | 0.01 | 0.01 | 2.97 |  | 0.01 | 0.01 | 3.76 |
| SA | 3.72 | 1.96 | 0.01 | 0.01 |  | 0.20 | 3.45 |
| SB | 1.96 | 4.03 | 0.01 | 0.01 | 0.20 |  | 3.16 |
| VSS | 1.39 | 1.09 | 3.95 | 3.76 | 3.45 | 3.16 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 9.37 | 9.37 | 0.03 | 2.00 | within |
| LOP / LON | 6.97 | 6.78 | 2.86 | 2.00 | **past** |
| SA / SB | 9.37 | 9.38 | 0.13 | 2.00 | within |

## switching_quad_odd

Kind `switching_quad` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/switching_quad_odd.spice`, which holds 84 wiring capacitors of 125.47 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 40.10 | 0.00 |  |  |
| OUTN | 40.10 | 0.00 |  |  |
| LOP | 20.37 | 0.00 |  |  |
| LON | 20.42 | 0.00 |  |  |
| SA | 40.10 | 0.00 |  |  |
| SB | 40.13 | 0.00 |  |  |
| VSS | 49.71 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | LOP | LON | SA | SB | VSS |
|---|---|---|---|---|---|---|---|
| OUTP |  | 6.78 | 0.29 | 0.28 | 17.39 | 11.68 | 3.68 |
| OUTN | 6.78 |  | 0.28 | 0.28 | 11.68 | 17.72 | 3.37 |
| LOP | 0.29 | 0.28 |  | 7.50 | 0.29 | 0.28 | 11.73 |
| LON | 0.28 | 0.28 | 7.50 |  | 0.29 | 0.28 | 11.78 |
| SA | 17.39 | 11.68 | 0.29 | 0.29 |  | 0.73 | 9.72 |
| SB | 11.68 | 17.72 | 0.28 | 0.28 | 0.73 |  | 9.44 |
| VSS | 3.68 | 3.37 | 11.73 | 11.78 | 9.72 | 9.44 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 40.10 | 40.10 | 0.02 | 2.00 | within |
| LOP / LON | 20.37 | 20.42 | 0.21 | 2.00 | within |
| SA / SB | 40.10 | 40.13 | 0.08 | 2.00 | within |

## switching_quad_pmos

Kind `switching_quad` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/switching_quad_pmos.spice`, which holds 110 wiring capacitors of 32.09 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 6.71 | 0.00 |  |  |
| OUTN | 6.71 | 0.00 |  |  |
| LOP | 9.07 | 0.00 |  |  |
| LON | 8.92 | 0.00 |  |  |
| SA | 6.87 | 0.00 |  |  |
| SB | 6.78 | 0.00 |  |  |
| VDD | 16.34 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | LOP | LON | SA | SB | VDD | untied_substrate |
|---|---|---|---|---|---|---|---|---|
| OUTP |  | 1.64 | 0.17 | 0.17 | 2.98 | 1.47 | 0.27 | 0.01 |
| OUTN | 1.64 |  | 0.17 | 0.17 | 1.48 | 2.97 | 0.27 | 0.01 |
| LOP | 0.17 | 0.17 |  | 3.36 | 0.10 | 0.14 | 5.09 | 0.05 |
| LON | 0.17 | 0.17 | 3.36 |  | 0.09 | 0.14 | 4.95 | 0.05 |
| SA | 2.98 | 1.48 | 0.10 | 0.09 |  | 0.58 | 1.64 | 0.01 |
| SB | 1.47 | 2.97 | 0.14 | 0.14 | 0.58 |  | 1.47 | 0.01 |
| VDD | 0.27 | 0.27 | 5.09 | 4.95 | 1.64 | 1.47 |  | 2.65 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 6.71 | 6.71 | 0.08 | 2.00 | within |
| LOP / LON | 9.07 | 8.92 | 1.62 | 2.00 | within |
| SA / SB | 6.87 | 6.78 | 1.38 | 2.00 | within |

## if_load_small

Kind `if_load` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/if_load_small.spice`, which holds 47 wiring capacitors of 18.99 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 6.09 | 0.00 |  |  |
| OUTN | 6.10 | 0.00 |  |  |
| VDD | 8.15 | 0.00 |  |  |
| VSS | 11.43 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | VDD | VSS | net_0_5_0 | net_2_0 | net_3_5_0 | net_n1_0 | net_n1_0_5 | net_n2_5_0 | net_n2_5_0_5 | net_n4_0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OUTP |  | 0.36 | 2.56 | 3.15 |  | 0.01 |  |  |  |  | 0.02 |  |
| OUTN | 0.36 |  | 2.74 | 2.97 | 0.01 |  |  |  | 0.02 |  | 0.00 |  |
| VDD | 2.56 | 2.74 |  | 2.60 | 0.00 | 0.00 | 0.00 | 0.01 | 0.03 | 0.01 | 0.19 | 0.00 |
| VSS | 3.15 | 2.97 | 2.60 |  | 0.05 | 0.05 | 0.08 | 0.05 | 1.25 | 0.05 | 1.11 | 0.08 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 6.09 | 6.10 | 0.12 | 2.00 | within |

## if_load_large

Kind `if_load` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/if_load_large.spice`, which holds 155 wiring capacitors of 280.71 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTP | 29.77 | 0.00 |  |  |
| OUTN | 29.77 | 0.00 |  |  |
| VDD | 62.23 | 0.00 |  |  |
| VSS | 133.93 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTP | OUTN | VDD | VSS | net_0_5_0 | net_0_5_n0_43 | net_10_5_0 | net_10_5_7_435 | net_15_5_0 | net_15_5_7_435 | net_20_5_0 | net_25_5_0 | net_30_5_0 | net_35_5_0 | net_5_5_0 | net_5_5_n0_43 | net_n14_5_0 | net_n14_5_n0_43 | net_n19_5_0 | net_n19_5_n0_43 | net_n24_5_0 | net_n24_5_7_435 | net_n29_5_0 | net_n29_5_7_435 | net_n34_5_0 | net_n39_5_0 | net_n4_5_0 | net_n4_5_7_435 | net_n9_5_0 | net_n9_5_7_435 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| OUTP |  | 0.37 | 18.57 | 8.99 |  | 0.40 |  | 0.02 |  |  |  | 0.16 |  |  |  | 0.40 |  | 0.46 |  | 0.40 |  |  |  |  |  |  |  |  |  |  |
| OUTN | 0.37 |  | 18.57 | 8.92 |  | 0.40 |  |  |  | 0.02 | 0.16 |  |  |  |  | 0.49 |  | 0.45 |  | 0.40 |  |  |  |  |  |  |  |  |  |  |
| VDD | 18.57 | 18.57 |  | 11.54 |  | 1.01 |  |  |  |  |  |  |  |  |  | 9.94 |  | 1.14 |  | 1.12 | 0.16 | 0.02 | 0.16 | 0.02 |  |  |  |  |  |  |
| VSS | 8.99 | 8.92 | 11.54 |  | 3.04 | 5.14 | 3.04 | 4.72 | 3.04 | 8.25 | 3.04 | 3.04 | 3.36 | 3.47 | 3.04 | 5.13 | 3.04 | 6.40 | 3.04 | 5.16 | 3.04 | 4.54 | 3.04 | 5.87 | 3.36 | 3.47 | 3.04 | 4.53 | 3.04 | 4.56 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTP / OUTN | 29.77 | 29.77 | 0.01 | 2.00 | within |

## polyphase_one

Kind `polyphase` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/polyphase_one.spice`, which holds 50 wiring capacitors of 43.01 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IN1 | 6.91 | 0.00 |  |  |
| IN2 | 6.91 | 0.00 |  |  |
| IN3 | 6.91 | 0.00 |  |  |
| IN4 | 6.91 | 0.00 |  |  |
| OUT1 | 5.77 | 0.00 |  |  |
| OUT2 | 5.77 | 0.00 |  |  |
| OUT3 | 5.77 | 0.00 |  |  |
| OUT4 | 5.77 | 0.00 |  |  |
| VSS | 33.99 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IN1 | IN2 | IN3 | IN4 | OUT1 | OUT2 | OUT3 | OUT4 | VSS | net_6_18_n0_5 | net_n0_5_6_18 | net_n0_5_n7_455 | net_n7_455_n0_5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IN1 |  | 0.16 |  | 0.16 | 0.07 |  | 0.07 | 1.54 | 4.88 |  |  | 0.03 | 0.00 |
| IN2 | 0.16 |  | 0.16 |  | 1.54 | 0.07 |  | 0.07 | 4.88 | 0.03 |  | 0.00 |  |
| IN3 |  | 0.16 |  | 0.16 | 0.07 | 1.54 | 0.07 |  | 4.88 | 0.00 | 0.03 |  |  |
| IN4 | 0.16 |  | 0.16 |  |  | 0.07 | 1.54 | 0.07 | 4.88 |  | 0.00 |  | 0.03 |
| OUT1 | 0.07 | 1.54 | 0.07 |  |  | 0.30 | 0.05 | 0.30 | 3.39 | 0.03 |  | 0.03 |  |
| OUT2 |  | 0.07 | 1.54 | 0.07 | 0.30 |  | 0.30 | 0.05 | 3.39 | 0.03 | 0.03 |  |  |
| OUT3 | 0.07 |  | 0.07 | 1.54 | 0.05 | 0.30 |  | 0.30 | 3.39 |  | 0.03 |  | 0.03 |
| OUT4 | 1.54 | 0.07 |  | 0.07 | 0.30 | 0.05 | 0.30 |  | 3.39 |  |  | 0.03 | 0.03 |
| VSS | 4.88 | 4.88 | 4.88 | 4.88 | 3.39 | 3.39 | 3.39 | 3.39 |  | 0.23 | 0.23 | 0.23 | 0.23 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUT1 / OUT3 | 5.77 | 5.77 | 0.00 | 2.00 | within |
| OUT2 / OUT4 | 5.77 | 5.77 | 0.00 | 2.00 | within |
| OUT1 / OUT2 | 5.77 | 5.77 | 0.00 | 2.00 | within |

## polyphase_three

Kind `polyphase` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/polyphase_three.spice`, which holds 267 wiring capacitors of 250.03 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IN1 | 16.11 | 0.00 |  |  |
| IN2 | 16.11 | 0.00 |  |  |
| IN3 | 16.11 | 0.00 |  |  |
| IN4 | 16.11 | 0.00 |  |  |
| OUT1 | 6.06 | 0.00 |  |  |
| OUT2 | 6.06 | 0.00 |  |  |
| OUT3 | 6.06 | 0.00 |  |  |
| OUT4 | 6.06 | 0.00 |  |  |
| VSS | 217.22 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IN1 | IN2 | IN3 | IN4 | OUT1 | OUT2 | OUT3 | OUT4 | VSS | n1_1 | n1_2 | n1_3 | n1_4 | n2_1 | n2_2 | n2_3 | n2_4 | net_0_5_5_28 | net_0_5_n14_27 | net_19_53_n0_5 | net_26_06_2_5 | net_26_06_n1_5 | net_26_06_n5_5 | net_2_5_26_06 | net_2_5_n34_46 | net_5_28_0_5 | net_5_28_n2_5 | net_n0_5_19_53 | net_n0_5_n20_805 | net_n14_27_0_5 | net_n14_27_n2_5 | net_n1_5_26_06 | net_n1_5_n34_46 | net_n20_805_n0_5 | net_n2_5_5_28 | net_n2_5_n14_27 | net_n34_46_2_5 | net_n34_46_n1_5 | net_n34_46_n5_5 | net_n5_5_26_06 | net_n5_5_n34_46 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| IN1 |  | 0.11 |  | 0.11 |  |  |  |  | 13.63 | 0.03 |  |  | 1.64 |  |  |  |  |  |  |  |  |  |  |  | 0.19 |  |  |  |  |  |  |  | 0.19 |  |  |  |  |  |  |  | 0.23 |
| IN2 | 0.11 |  | 0.11 |  |  |  |  |  | 13.63 | 1.64 | 0.03 |  |  |  |  |  |  |  |  |  | 0.19 | 0.19 | 0.23 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| IN3 |  | 0.11 |  | 0.11 |  |  |  |  | 13.63 |  | 1.64 | 0.03 |  |  |  |  |  |  |  |  |  |  |  | 0.23 |  |  |  |  |  |  |  | 0.19 |  |  |  |  |  |  |  | 0.19 |  |
| IN4 | 0.11 |  | 0.11 |  |  |  |  |  | 13.63 |  |  | 1.64 | 0.03 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.23 | 0.19 | 0.19 |  |  |
| OUT1 |  |  |  |  |  | 0.17 | 0.05 | 0.17 | 3.84 |  |  |  |  | 0.00 | 1.16 |  |  |  | 0.14 |  |  |  |  |  |  | 0.11 | 0.28 |  |  |  |  |  |  |  |  | 0.13 |  |  |  |  |  |
| OUT2 |  |  |  |  | 0.17 |  | 0.17 | 0.05 | 3.84 |  |  |  |  |  | 0.00 | 1.16 |  | 0.28 |  |  |  |  |  |  |  | 0.14 | 0.13 |  |  |  |  |  |  |  | 0.11 |  |  |  |  |  |  |
| OUT3 |  |  |  |  | 0.05 | 0.17 |  | 0.17 | 3.84 |  |  |  |  |  |  | 0.00 | 1.16 | 0.13 |  |  |  |  |  |  |  |  |  |  |  | 0.28 | 0.11 |  |  |  | 0.14 |  |  |  |  |  |  |
| OUT4 |  |  |  |  | 0.17 | 0.05 | 0.17 |  | 3.84 |  |  |  |  | 1.16 |  |  | 0.00 |  | 0.11 |  |  |  |  |  |  |  |  |  |  | 0.13 | 0.14 |  |  |  |  | 0.28 |  |  |  |  |  |
| VSS | 13.63 | 13.63 | 13.63 | 13.63 | 3.84 | 3.84 | 3.84 | 3.84 |  | 14.55 | 14.55 | 14.55 | 14.55 | 9.22 | 9.22 | 9.22 | 9.22 | 2.24 | 2.24 | 0.23 | 2.83 | 2.70 | 2.83 | 2.83 | 2.83 | 2.24 | 2.24 | 0.23 | 0.23 | 2.24 | 2.24 | 2.70 | 2.70 | 0.23 | 2.24 | 2.24 | 2.83 | 2.70 | 2.83 | 2.83 | 2.83 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUT1 / OUT3 | 6.06 | 6.06 | 0.00 | 2.00 | within |
| OUT2 / OUT4 | 6.06 | 6.06 | 0.00 | 2.00 | within |
| OUT1 / OUT2 | 6.06 | 6.06 | 0.00 | 2.00 | within |

## rf_coupler

Kind `coupler` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/rf_coupler.spice`, which holds 53 wiring capacitors of 100.02 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| INP | 20.57 | 0.00 |  |  |
| INN | 20.57 | 0.00 |  |  |
| OUTP | 11.15 | 0.00 |  |  |
| OUTN | 11.15 | 0.00 |  |  |
| CM | 3.84 | 0.00 |  |  |
| VSS | 88.66 | 0.00 |  |  |

Split to each other net, in fF:

| Net | INP | INN | OUTP | OUTN | CM | VSS | net_0_5_0 | net_0_5_38_42 | net_2_5_0 | net_4_5_0 | net_n1_5_0 | net_n3_5_0 | net_n3_5_38_42 | net_n5_5_0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INP |  |  | 2.76 |  | 0.01 | 17.56 |  |  |  |  | 0.04 | 0.06 |  | 0.13 |
| INN |  |  |  | 2.76 | 0.01 | 17.56 | 0.04 |  | 0.06 | 0.13 |  |  |  |  |
| OUTP | 2.76 |  |  | 0.06 | 1.01 | 7.07 |  |  |  |  | 0.02 | 0.13 |  | 0.10 |
| OUTN |  | 2.76 | 0.06 |  | 1.01 | 7.07 | 0.02 |  | 0.13 | 0.10 |  |  |  |  |
| CM | 0.01 | 0.01 | 1.01 | 1.01 |  | 1.72 | 0.04 |  |  |  | 0.04 |  |  |  |
| VSS | 17.56 | 17.56 | 7.07 | 7.07 | 1.72 |  | 5.65 | 1.24 | 5.65 | 6.29 | 5.65 | 5.65 | 1.24 | 6.29 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| INP / INN | 20.57 | 20.57 | 0.00 | 2.00 | within |
| OUTP / OUTN | 11.15 | 11.15 | 0.00 | 2.00 | within |

## lo_coupler

Kind `coupler` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/lo_coupler.spice`, which holds 53 wiring capacitors of 100.02 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| INP | 20.57 | 0.00 |  |  |
| INN | 20.57 | 0.00 |  |  |
| OUTP | 11.15 | 0.00 |  |  |
| OUTN | 11.15 | 0.00 |  |  |
| CM | 3.84 | 0.00 |  |  |
| VSS | 88.66 | 0.00 |  |  |

Split to each other net, in fF:

| Net | INP | INN | OUTP | OUTN | CM | VSS | net_0_5_0 | net_0_5_38_42 | net_2_5_0 | net_4_5_0 | net_n1_5_0 | net_n3_5_0 | net_n3_5_38_42 | net_n5_5_0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INP |  |  | 2.76 |  | 0.01 | 17.56 |  |  |  |  | 0.04 | 0.06 |  | 0.13 |
| INN |  |  |  | 2.76 | 0.01 | 17.56 | 0.04 |  | 0.06 | 0.13 |  |  |  |  |
| OUTP | 2.76 |  |  | 0.06 | 1.01 | 7.07 |  |  |  |  | 0.02 | 0.13 |  | 0.10 |
| OUTN |  | 2.76 | 0.06 |  | 1.01 | 7.07 | 0.02 |  | 0.13 | 0.10 |  |  |  |  |
| CM | 0.01 | 0.01 | 1.01 | 1.01 |  | 1.72 | 0.04 |  |  |  | 0.04 |  |  |  |
| VSS | 17.56 | 17.56 | 7.07 | 7.07 | 1.72 |  | 5.65 | 1.24 | 5.65 | 6.29 | 5.65 | 5.65 | 1.24 | 6.29 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| INP / INN | 20.57 | 20.57 | 0.00 | 2.00 | within |
| OUTP / OUTN | 11.15 | 11.15 | 0.00 | 2.00 | within |

## vref_divider

Kind `resistor` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/vref_divider.spice`, which holds 176 wiring capacitors of 412.43 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 9.56 | 0.00 |  |  |
| TAP | 14.32 | 0.00 |  |  |
| MINUS | 9.69 | 0.00 |  |  |
| VSS | 307.27 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | TAP | MINUS | VSS | net_11_5_0 | net_13_5_0 | net_15_5_0 | net_1_5_0 | net_1_5_103_04 | net_3_5_0 | net_3_5_103_04 | net_5_5_0 | net_5_5_n0_43 | net_7_5_0 | net_7_5_103_04 | net_9_5_0 | net_9_5_n0_43 | net_n0_5_0 | net_n0_5_n0_43 | net_n10_5_0 | net_n10_5_n0_43 | net_n12_5_0 | net_n12_5_103_04 | net_n14_5_0 | net_n14_5_103_04 | net_n16_5_0 | net_n2_5_0 | net_n2_5_103_04 | net_n4_5_0 | net_n4_5_n0_43 | net_n6_5_0 | net_n6_5_n0_43 | net_n8_5_0 | net_n8_5_103_04 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PLUS |  | 0.66 |  | 2.23 | 0.02 | 0.02 | 0.02 | 0.02 |  | 0.02 |  | 0.02 | 0.36 | 0.02 |  | 0.02 | 0.35 | 0.02 | 0.36 | 0.02 | 0.66 | 0.06 |  | 0.02 |  | 0.02 | 0.02 |  | 0.02 | 4.19 | 0.02 | 0.36 | 0.02 |  |
| TAP | 0.66 |  |  | 2.67 | 0.04 |  |  |  |  |  |  |  | 0.45 |  |  |  | 1.01 |  | 0.45 |  | 4.28 |  |  | 0.04 |  |  |  |  |  | 4.28 |  | 0.45 |  |  |
| MINUS |  |  |  | 3.38 |  | 0.04 |  |  | 0.30 |  | 0.60 |  |  |  | 4.14 |  |  |  |  |  |  |  | 0.32 |  | 0.30 |  |  | 0.30 |  |  |  |  |  | 0.30 |
| VSS | 2.23 | 2.67 | 3.38 |  | 15.21 | 15.30 | 17.55 | 15.15 | 2.39 | 15.15 | 2.37 | 15.15 | 2.42 | 15.15 | 2.42 | 15.18 | 6.54 | 15.15 | 2.39 | 15.18 | 2.38 | 15.21 | 3.07 | 15.30 | 2.67 | 17.55 | 15.15 | 2.38 | 15.15 | 2.37 | 15.15 | 2.38 | 15.15 | 2.37 |

The cell declares no matched nets.

## lo_source_resistor

Kind `resistor` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/lo_source_resistor.spice`, which holds 138 wiring capacitors of 285.89 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 8.44 | 0.00 |  |  |
| MINUS | 8.57 | 0.00 |  |  |
| VSS | 210.16 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | MINUS | VSS | net_11_5_0 | net_13_5_0 | net_1_5_0 | net_1_5_n0_43 | net_3_5_0 | net_3_5_77_115 | net_5_5_0 | net_5_5_n0_43 | net_7_5_0 | net_7_5_77_115 | net_9_5_0 | net_9_5_n0_43 | net_n0_5_0 | net_n0_5_77_115 | net_n10_5_0 | net_n10_5_n0_43 | net_n12_5_0 | net_n12_5_77_115 | net_n14_5_0 | net_n2_5_0 | net_n2_5_n0_43 | net_n4_5_0 | net_n4_5_77_115 | net_n6_5_0 | net_n6_5_n0_43 | net_n8_5_0 | net_n8_5_77_115 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PLUS |  |  | 2.30 | 0.02 | 0.02 | 0.02 | 0.36 | 0.02 |  | 0.02 | 0.36 | 0.02 |  | 0.02 | 0.35 | 0.02 |  | 0.02 | 4.01 | 0.06 |  | 0.02 | 0.02 | 0.36 | 0.02 |  | 0.02 | 0.36 | 0.02 |  |
| MINUS |  |  | 3.04 | 0.04 |  |  |  |  | 0.30 |  |  |  | 3.96 |  |  |  | 0.30 |  |  |  | 0.32 |  |  |  |  | 0.30 |  |  |  | 0.30 |
| VSS | 2.30 | 3.04 |  | 11.45 | 13.15 | 11.34 | 2.19 | 11.34 | 2.19 | 11.34 | 2.21 | 11.36 | 2.21 | 11.39 | 5.86 | 11.34 | 2.18 | 11.39 | 2.17 | 11.45 | 3.06 | 13.15 | 11.34 | 2.18 | 11.34 | 2.17 | 11.34 | 2.17 | 11.36 | 2.17 |

The cell declares no matched nets.

## coupler_small

Kind `coupler` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/coupler_small.spice`, which holds 45 wiring capacitors of 7.89 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| INP | 1.40 | 0.00 |  |  |
| INN | 1.40 | 0.00 |  |  |
| OUTP | 2.48 | 0.00 |  |  |
| OUTN | 2.48 | 0.00 |  |  |
| CM | 1.33 | 0.00 |  |  |
| VSS | 6.33 | 0.00 |  |  |

Split to each other net, in fF:

| Net | INP | INN | OUTP | OUTN | CM | VSS | net_0_5_0 | net_2_0 | net_n1_0 | net_n2_5_0 |
|---|---|---|---|---|---|---|---|---|---|---|
| INP |  |  | 0.55 |  |  | 0.85 |  |  |  | 0.00 |
| INN |  |  |  | 0.55 |  | 0.85 |  | 0.00 |  |  |
| OUTP | 0.55 |  |  | 0.24 | 0.08 | 1.61 |  |  | 0.01 | 0.00 |
| OUTN |  | 0.55 | 0.24 |  | 0.08 | 1.61 | 0.01 | 0.00 |  |  |
| CM |  |  | 0.08 | 0.08 |  | 1.15 | 0.01 | 0.00 | 0.01 | 0.00 |
| VSS | 0.85 | 0.85 | 1.61 | 1.61 | 1.15 |  | 0.05 | 0.08 | 0.05 | 0.08 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| INP / INN | 1.40 | 1.40 | 0.00 | 2.00 | within |
| OUTP / OUTN | 2.48 | 2.48 | 0.00 | 2.00 | within |

## coupler_large

Kind `coupler` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/coupler_large.spice`, which holds 88 wiring capacitors of 202.67 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| INP | 41.44 | 0.00 |  |  |
| INN | 41.44 | 0.00 |  |  |
| OUTP | 17.94 | 0.00 |  |  |
| OUTN | 17.94 | 0.00 |  |  |
| CM | 7.39 | 0.00 |  |  |
| VSS | 179.18 | 0.00 |  |  |

Split to each other net, in fF:

| Net | INP | INN | OUTP | OUTN | CM | VSS | net_0_5_0 | net_0_5_n0_43 | net_12_5_0 | net_3_5_0 | net_3_5_30_59 | net_6_5_0 | net_9_5_0 | net_n11_5_0 | net_n14_5_0 | net_n2_5_0 | net_n5_5_0 | net_n5_5_n0_43 | net_n8_5_0 | net_n8_5_30_59 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INP |  |  | 4.36 |  | 0.01 | 36.80 |  |  |  |  |  |  |  | 0.08 | 0.16 |  |  | 0.01 |  | 0.01 |
| INN |  |  |  | 4.36 | 0.01 | 36.80 |  | 0.01 | 0.16 |  | 0.01 |  | 0.08 |  |  |  |  |  |  |  |
| OUTP | 4.36 |  |  | 0.06 | 0.01 | 10.87 |  | 0.00 |  |  |  |  |  | 0.09 | 0.18 | 0.04 | 0.04 | 2.16 | 0.12 | 0.01 |
| OUTN |  | 4.36 | 0.06 |  | 0.01 | 10.87 | 0.04 | 2.16 | 0.18 | 0.04 | 0.01 | 0.12 | 0.09 |  |  |  |  | 0.00 |  |  |
| CM | 0.01 | 0.01 | 0.01 | 0.01 |  | 3.02 | 0.08 |  |  |  | 2.09 |  |  |  |  | 0.08 |  |  |  | 2.09 |
| VSS | 36.80 | 36.80 | 10.87 | 10.87 | 3.02 |  | 7.17 | 1.95 | 7.78 | 7.17 | 1.83 | 7.17 | 7.33 | 7.33 | 7.78 | 7.17 | 7.17 | 1.95 | 7.17 | 1.83 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| INP / INN | 41.44 | 41.44 | 0.00 | 2.00 | within |
| OUTP / OUTN | 17.94 | 17.94 | 0.00 | 2.00 | within |

## resistor_two

Kind `resistor` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/resistor_two.spice`, which holds 22 wiring capacitors of 4.75 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 1.85 | 0.00 |  |  |
| MINUS | 2.38 | 0.00 |  |  |
| VSS | 3.56 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | MINUS | VSS | net_0_5_0 | net_2_0 | net_n1_0 | net_n1_0_5 | net_n2_5_0 |
|---|---|---|---|---|---|---|---|---|
| PLUS |  | 0.96 | 0.74 | 0.00 | 0.00 | 0.01 | 0.14 | 0.00 |
| MINUS | 0.96 |  | 1.39 | 0.01 |  |  | 0.02 |  |
| VSS | 0.74 | 1.39 |  | 0.05 | 0.08 | 0.05 | 1.17 | 0.08 |

The cell declares no matched nets.

## resistor_tap

Kind `resistor` from `design/variants.toml`, read from `build/signoff/iq_downconverter/netlists/resistor_tap.spice`, which holds 91 wiring capacitors of 115.52 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 9.05 | 0.00 |  |  |
| TAP | 12.77 | 0.00 |  |  |
| MINUS | 11.69 | 0.00 |  |  |
| VSS | 74.47 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | TAP | MINUS | VSS | net_0_5_0 | net_0_5_n0_43 | net_12_5_0 | net_15_5_0 | net_3_5_0 | net_3_5_15_16 | net_6_5_0 | net_9_5_0 | net_n11_5_0 | net_n11_5_n0_43 | net_n14_5_0 | net_n17_5_0 | net_n2_5_0 | net_n2_5_n0_43 | net_n5_5_0 | net_n5_5_15_16 | net_n8_5_0 | net_n8_5_15_16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PLUS |  |  | 0.26 | 2.65 | 0.04 | 0.43 | 0.04 | 0.04 | 0.04 |  | 0.04 | 0.04 | 0.04 | 0.64 | 0.04 | 0.04 | 0.04 | 4.49 | 0.04 |  | 0.12 |  |
| TAP |  |  |  | 2.70 |  |  |  |  |  | 0.65 | 0.08 |  | 0.08 |  |  |  |  |  |  | 4.56 |  | 4.70 |
| MINUS | 0.26 |  |  | 6.17 |  | 4.39 |  |  |  |  |  | 0.08 |  | 0.34 |  |  |  | 0.45 |  |  |  |  |
| VSS | 2.65 | 2.70 | 6.17 |  | 3.55 | 2.84 | 3.74 | 4.09 | 3.55 | 4.34 | 3.55 | 3.56 | 3.56 | 2.91 | 3.74 | 4.09 | 3.55 | 2.80 | 3.55 | 2.65 | 3.55 | 3.30 |

The cell declares no matched nets.

## rf_feed_resistor

Kind `resistor` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/rf_feed_resistor.spice`, which holds 46 wiring capacitors of 96.16 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 3.99 | 0.00 |  |  |
| MINUS | 4.10 | 0.00 |  |  |
| VSS | 81.60 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | MINUS | VSS | net_1_5_0 | net_1_5_n0_43 | net_3_5_0 | net_5_5_0 | net_n0_5_0 | net_n0_5_65_505 | net_n2_5_0 | net_n2_5_n0_43 | net_n4_5_0 | net_n4_5_65_505 | net_n6_5_0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PLUS |  |  | 1.36 | 0.02 | 0.35 | 0.02 | 0.02 | 0.02 |  | 0.02 | 2.10 | 0.06 |  | 0.02 |
| MINUS |  |  | 1.69 |  |  | 0.04 |  |  | 2.05 |  |  |  | 0.32 |  |
| VSS | 1.36 | 1.69 |  | 9.67 | 3.12 | 9.73 | 11.18 | 9.67 | 1.39 | 9.67 | 1.39 | 9.73 | 1.81 | 11.18 |

The cell declares no matched nets.

## rf_return_resistor

Kind `resistor` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/rf_return_resistor.spice`, which holds 100 wiring capacitors of 224.31 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| PLUS | 6.90 | 0.00 |  |  |
| MINUS | 8.67 | 0.00 |  |  |
| VSS | 175.68 | 0.00 |  |  |

Split to each other net, in fF:

| Net | PLUS | MINUS | VSS | net_0_5_0 | net_0_5_n0_43 | net_10_5_0 | net_2_5_0 | net_2_5_82_92 | net_4_5_0 | net_4_5_n0_43 | net_6_5_0 | net_6_5_82_92 | net_8_5_0 | net_n11_5_0 | net_n1_5_0 | net_n1_5_82_92 | net_n3_5_0 | net_n3_5_n0_43 | net_n5_5_0 | net_n5_5_82_92 | net_n7_5_0 | net_n7_5_n0_43 | net_n9_5_0 | net_n9_5_82_92 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PLUS |  | 0.22 | 2.00 | 0.02 | 0.36 | 0.02 | 0.02 |  | 0.02 | 0.36 | 0.02 |  | 0.02 | 0.02 | 0.02 |  | 0.02 | 0.36 | 0.02 |  | 0.02 | 3.31 | 0.06 |  |
| MINUS | 0.22 |  | 4.24 |  | 0.30 |  |  |  |  | 3.26 |  |  | 0.04 |  |  |  |  | 0.30 |  |  |  | 0.30 |  |  |
| VSS | 2.00 | 4.24 |  | 12.19 | 1.96 | 14.14 | 12.19 | 1.82 | 12.22 | 1.98 | 12.24 | 3.08 | 12.31 | 14.14 | 12.19 | 1.80 | 12.19 | 1.95 | 12.22 | 1.80 | 12.24 | 1.95 | 12.31 | 2.50 |

The cell declares no matched nets.

## rf_replica

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/rf_replica.spice`, which holds 57 wiring capacitors of 33.71 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 9.37 | 0.00 |  |  |
| D2 | 9.37 | 0.00 |  |  |
| G1 | 6.76 | 0.00 |  |  |
| G2 | 6.78 | 0.00 |  |  |
| S | 18.34 | 0.00 |  |  |
| VSS | 16.80 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 2.27 | 0.02 | 0.00 | 5.99 | 1.08 |
| D2 | 2.27 |  | 0.00 | 0.02 | 5.68 | 1.39 |
| G1 | 0.02 | 0.00 |  | 2.87 | 0.03 | 3.85 |
| G2 | 0.00 | 0.02 | 2.87 |  | 0.02 | 3.86 |
| S | 5.99 | 5.68 | 0.03 | 0.02 |  | 6.62 |
| VSS | 1.08 | 1.39 | 3.85 | 3.86 | 6.62 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 9.37 | 9.37 | 0.03 | 2.00 | within |
| G1 / G2 | 6.76 | 6.78 | 0.16 | 2.00 | within |

## lo_replica

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/lo_replica.spice`, which holds 57 wiring capacitors of 33.71 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 9.37 | 0.00 |  |  |
| D2 | 9.37 | 0.00 |  |  |
| G1 | 6.76 | 0.00 |  |  |
| G2 | 6.78 | 0.00 |  |  |
| S | 18.34 | 0.00 |  |  |
| VSS | 16.80 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VSS |
|---|---|---|---|---|---|---|
| D1 |  | 2.27 | 0.02 | 0.00 | 5.99 | 1.08 |
| D2 | 2.27 |  | 0.00 | 0.02 | 5.68 | 1.39 |
| G1 | 0.02 | 0.00 |  | 2.87 | 0.03 | 3.85 |
| G2 | 0.00 | 0.02 | 2.87 |  | 0.02 | 3.86 |
| S | 5.99 | 5.68 | 0.03 | 0.02 |  | 6.62 |
| VSS | 1.08 | 1.39 | 3.85 | 3.86 | 6.62 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 9.37 | 9.37 | 0.03 | 2.00 | within |
| G1 / G2 | 6.76 | 6.78 | 0.16 | 2.00 | within |

## bias_sink

Kind `tail_mirror` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/bias_sink.spice`, which holds 18 wiring capacitors of 21.33 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IREF | 4.21 | 0.00 |  |  |
| B | 5.14 | 0.00 |  |  |
| OUT | 6.70 | 0.00 |  |  |
| VSS | 17.02 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IREF | B | OUT | VSS | n2 |
|---|---|---|---|---|---|
| IREF |  | 0.00 | 0.49 | 3.24 | 0.48 |
| B | 0.00 |  | 0.00 | 4.89 | 0.25 |
| OUT | 0.49 | 0.00 |  | 3.12 | 3.09 |
| VSS | 3.24 | 4.89 | 3.12 |  | 5.78 |

The cell declares no matched nets.

## bias_mirror

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/bias_mirror.spice`, which holds 82 wiring capacitors of 119.01 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 25.32 | 0.00 |  |  |
| D2 | 25.33 | 0.00 |  |  |
| G1 | 28.16 | 0.00 |  |  |
| G2 | 28.23 | 0.00 |  |  |
| S | 51.98 | 0.00 |  |  |
| VDD | 72.67 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VDD | untied_substrate |
|---|---|---|---|---|---|---|---|
| D1 |  | 8.87 | 1.00 | 0.02 | 12.20 | 3.20 | 0.03 |
| D2 | 8.87 |  | 0.02 | 0.99 | 12.20 | 3.22 | 0.03 |
| G1 | 1.00 | 0.02 |  | 8.93 | 0.83 | 17.22 | 0.16 |
| G2 | 0.02 | 0.99 | 8.93 |  | 0.83 | 17.29 | 0.16 |
| S | 12.20 | 12.20 | 0.83 | 0.83 |  | 25.85 | 0.05 |
| VDD | 3.20 | 3.22 | 17.22 | 17.29 | 25.85 |  | 5.89 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 25.32 | 25.33 | 0.03 | 2.00 | within |
| G1 / G2 | 28.16 | 28.23 | 0.24 | 2.00 | within |

## ib_source

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/ib_source.spice`, which holds 82 wiring capacitors of 119.01 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 25.32 | 0.00 |  |  |
| D2 | 25.33 | 0.00 |  |  |
| G1 | 28.16 | 0.00 |  |  |
| G2 | 28.23 | 0.00 |  |  |
| S | 51.98 | 0.00 |  |  |
| VDD | 72.67 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VDD | untied_substrate |
|---|---|---|---|---|---|---|---|
| D1 |  | 8.87 | 1.00 | 0.02 | 12.20 | 3.20 | 0.03 |
| D2 | 8.87 |  | 0.02 | 0.99 | 12.20 | 3.22 | 0.03 |
| G1 | 1.00 | 0.02 |  | 8.93 | 0.83 | 17.22 | 0.16 |
| G2 | 0.02 | 0.99 | 8.93 |  | 0.83 | 17.29 | 0.16 |
| S | 12.20 | 12.20 | 0.83 | 0.83 |  | 25.85 | 0.05 |
| VDD | 3.20 | 3.22 | 17.22 | 17.29 | 25.85 |  | 5.89 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 25.32 | 25.33 | 0.03 | 2.00 | within |
| G1 / G2 | 28.16 | 28.23 | 0.24 | 2.00 | within |

## lo_feed

Kind `diff_pair` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/lo_feed.spice`, which holds 80 wiring capacitors of 48.70 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| D1 | 11.04 | 0.00 |  |  |
| D2 | 11.05 | 0.00 |  |  |
| G1 | 10.71 | 0.00 |  |  |
| G2 | 10.73 | 0.00 |  |  |
| S | 21.62 | 0.00 |  |  |
| VDD | 29.08 | 0.00 |  |  |

Split to each other net, in fF:

| Net | D1 | D2 | G1 | G2 | S | VDD | untied_substrate |
|---|---|---|---|---|---|---|---|
| D1 |  | 3.54 | 0.15 | 0.01 | 5.82 | 1.50 | 0.03 |
| D2 | 3.54 |  | 0.01 | 0.15 | 5.47 | 1.85 | 0.03 |
| G1 | 0.15 | 0.01 |  | 3.94 | 0.16 | 6.40 | 0.05 |
| G2 | 0.01 | 0.15 | 3.94 |  | 0.16 | 6.42 | 0.05 |
| S | 5.82 | 5.47 | 0.16 | 0.16 |  | 9.96 | 0.05 |
| VDD | 1.50 | 1.85 | 6.40 | 6.42 | 9.96 |  | 2.95 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| D1 / D2 | 11.04 | 11.05 | 0.03 | 2.00 | within |
| G1 / G2 | 10.71 | 10.73 | 0.19 | 2.00 | within |

## iq_downconverter

Kind `iq_downconverter` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/iq_downconverter.spice`, which holds 2599 wiring capacitors of 6647.48 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| RFP | 21.91 | 0.00 |  |  |
| RFN | 21.72 | 0.00 |  |  |
| LOP | 29.21 | 0.00 |  |  |
| LON | 29.21 | 0.00 |  |  |
| IFIP | 50.57 | 0.00 |  |  |
| IFIN | 54.34 | 0.00 |  |  |
| IFQP | 50.58 | 0.00 |  |  |
| IFQN | 54.41 | 0.00 |  |  |
| IBIAS | 1022.31 | 0.00 |  |  |
| VDD | 581.52 | 0.00 |  |  |
| VSS | 4184.04 | 0.00 |  |  |
| LOIP (internal) | 32.09 | 0.00 | 33.40 | met |
| LOIN (internal) | 32.45 | 0.00 | 33.40 | met |
| LOQP (internal) | 32.11 | 0.00 | 33.40 | met |
| LOQN (internal) | 32.64 | 0.00 | 33.40 | met |
| RFGP (internal) | 69.75 | 0.00 |  |  |
| RFGN (internal) | 70.43 | 0.00 |  |  |

Split to each other net, in fF:

| Net | RFP | RFN | LOP | LON | IFIP | IFIN | IFQP | IFQN | IBIAS | VDD | VSS | LOIP | LOIN | LOQP | LOQN | RFGP | RFGN | ibi | ibq | locm | locn | locp | ls | net_0_5_108 | net_0_5_146_42 | net_0_5_20_19 | net_0_5_29_07 | net_0_5_47_085 | net_0_5_59_05 | net_0_5_n98_92 | net_0_5_n99_35 | net_101_5_115_57 | net_101_5_116 | net_103_5_116 | net_105_5_116 | net_133_5_112 | net_135_5_112 | net_135_5_177_505 | net_137_5_111_57 | net_137_5_112 | net_139_5_112 | net_139_5_177_505 | net_141_5_111_57 | net_141_5_112 | net_143_5_112 | net_145_5_112 | net_146_5_38_86 | net_149_5_38_86 | net_149_5_46_305 | net_152_5_38_86 | net_152_5_46_305 | net_154_5_115 | net_155_5_38_86 | net_156_5_115 | net_156_5_197_92 | net_158_5_114_57 | net_158_5_115 | net_158_5_38_86 | net_160_5_115 | net_160_5_197_92 | net_161_5_38_86 | net_162_5_114_57 | net_162_5_115 | net_164_5_115 | net_164_5_197_92 | net_166_5_114_57 | net_166_5_115 | net_168_5_115 | net_168_5_197_92 | net_170_5_114_57 | net_170_5_115 | net_172_5_115 | net_172_5_197_92 | net_174_5_115 | net_176_5_115 | net_17_25_39_3 | net_17_25_42_3 | net_188_5_118 | net_190_5_118 | net_190_5_221_04 | net_192_5_118 | net_192_5_221_04 | net_194_5_117_57 | net_194_5_118 | net_196_5_118 | net_196_5_221_04 | net_198_5_117_57 | net_198_5_118 | net_200_5_117_57 | net_200_5_118 | net_202_5_118 | net_202_5_221_04 | net_204_5_117_57 | net_204_5_118 | net_206_5_118 | net_206_5_221_04 | net_208_5_118 | net_208_5_221_04 | net_210_5_117_57 | net_210_5_118 | net_212_5_118 | net_212_5_221_04 | net_214_5_117_57 | net_214_5_118 | net_216_5_118 | net_218_5_118 | net_220_5_118 | net_2_5_108 | net_2_5_n98_92 | net_3_23_n47_99 | net_4_5_108 | net_4_5_n98_92 | net_5_285_39_3 | net_5_285_42_3 | net_77_5_116 | net_79_5_116 | net_79_5_193_115 | net_80_39_n11_81 | net_81_5_115_57 | net_81_5_116 | net_83_5_116 | net_83_5_193_115 | net_85_5_115_57 | net_85_5_116 | net_87_5_116 | net_87_5_193_115 | net_89_5_115_57 | net_89_5_116 | net_91_5_116 | net_91_5_193_115 | net_93_5_115_57 | net_93_5_116 | net_95_5_116 | net_95_5_193_115 | net_97_5_115_57 | net_97_5_116 | net_99_5_116 | net_99_5_193_115 | net_n12_73_39_3 | net_n12_73_42_3 | net_n148_5_38_86 | net_n151_5_38_86 | net_n154_5_38_86 | net_n157_5_38_86 | net_n157_5_46_305 | net_n160_5_38_86 | net_n160_5_46_305 | net_n163_5_38_86 | net_n1_5_108 | net_n1_5_n98_92 | net_n21_61_39_3 | net_n21_61_42_3 | net_n228_27_n11_81 | net_n22_305_n47_99 | net_n2_5_20_19 | net_n2_5_29_07 | net_n2_5_47_085 | net_n2_5_59_05 | net_n3_5_108 | net_n3_5_146_42 | net_n3_5_n98_92 | net_n3_5_n99_35 | net_n5_5_108 | net_n5_5_n98_92 | pd | rfcm | rt | tg | vref | xi_bias | xi_sa | xi_sb | xi_tail | xi_xloop_t | xi_xloop_x | xi_xloop_y | xi_xtail_n2 | xpoly_n1_1 | xpoly_n1_2 | xpoly_n1_3 | xpoly_n1_4 | xq_bias | xq_sa | xq_sb | xq_tail | xq_xloop_t | xq_xloop_x | xq_xloop_y | xq_xtail_n2 | xsink_n2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| RFP |  |  |  |  |  |  |  |  |  |  | 18.32 |  |  |  |  | 3.07 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  | 0.06 |  |  | 0.13 |  | 0.01 |  | 0.27 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| RFN |  |  |  |  |  |  |  |  |  |  | 17.51 |  |  |  |  |  | 3.07 |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.06 |  |  | 0.13 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.63 |  | 0.27 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| LOP |  |  |  |  |  |  |  |  |  | 0.87 | 24.36 |  |  |  |  |  |  |  | 0.19 | 0.43 |  | 3.08 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  | 0.06 |  |  |  | 0.13 |  |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| LON |  |  |  |  |  |  |  |  |  | 0.87 | 24.35 |  |  |  |  |  |  |  | 0.19 | 0.44 | 3.08 |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.06 |  |  | 0.13 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| IFIP |  |  |  |  |  | 9.75 |  |  |  | 6.28 | 25.23 | 0.67 | 0.19 |  |  |  |  | 0.35 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.08 |  | 0.00 | 0.02 | 0.03 | 0.03 | 0.07 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  | 2.89 | 0.07 | 2.99 | 1.58 | 0.03 | 0.10 | 0.06 | 0.10 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| IFIN |  |  |  |  | 9.75 |  |  |  |  | 5.46 | 29.20 | 0.94 | 0.25 |  |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.07 | 0.03 | 0.08 |  | 0.03 |  | 0.02 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  |  | 2.95 | 0.46 | 1.49 | 3.04 | 0.01 | 0.05 | 0.40 | 0.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |
| IFQP |  |  |  |  |  |  |  | 9.75 |  | 6.29 | 25.60 |  |  | 0.18 | 0.25 |  |  |  | 0.35 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.08 | 0.03 |  | 0.02 |  | 0.00 |  |  |  |  | 0.03 |  |  | 0.07 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 |  |  | 2.95 |  |  |  |  |  |  |  |  |  |  |  |  | 0.07 | 2.99 | 1.58 | 0.03 | 0.10 | 0.06 | 0.10 |  |  |
| IFQN |  |  |  |  |  |  | 9.75 |  |  | 5.49 | 28.61 |  |  | 0.41 | 0.96 |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.02 |  |  |  | 0.02 |  |  |  | 0.07 | 0.03 | 0.02 | 0.08 | 0.03 |  |  |  |  | 0.02 |  |  |  |  |  | 0.03 |  |  |  | 0.03 |  |  |  | 0.03 |  |  |  |  |  |  |  |  |  |  |  |  | 0.00 |  |  |  | 0.03 |  | 0.00 |  |  |  | 0.04 |  |  |  |  |  | 0.04 |  |  |  | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 | 0.07 |  | 3.06 |  |  |  |  |  |  |  |  |  |  |  |  | 0.42 | 1.49 | 3.04 | 0.01 | 0.05 | 0.40 | 0.01 |  |  |
| IBIAS |  |  |  |  |  |  |  |  |  |  | 649.39 |  |  |  |  | 0.07 | 0.18 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.13 |  |  |  |  |  |  |  | 1.02 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.02 | 0.13 |  |  |  |  |  |  |  |  |  |  | 0.58 | 0.12 |  | 2.50 |  |  |  |  | 94.64 |  |  |  | 88.71 |  |  |  |  |  |  |  | 94.59 |  |  |  | 88.63 | 0.59 |
| VDD |  |  | 0.87 | 0.87 | 6.28 | 5.46 | 6.29 | 5.49 |  |  | 191.90 | 0.56 | 0.04 | 0.10 | 0.34 | 0.02 | 0.02 | 16.30 | 17.86 | 16.38 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.02 | 0.09 | 0.06 | 2.13 | 0.15 | 0.18 | 0.05 | 0.37 | 0.21 | 0.30 | 0.30 | 0.04 | 0.04 | 0.01 | 0.04 | 0.01 |  | 0.12 |  |  |  |  | 0.12 |  |  | 0.04 | 0.00 |  |  |  | 0.00 |  |  |  |  |  |  |  |  |  |  |  | 0.02 | 0.20 | 0.14 | 0.29 | 0.19 | 0.76 | 0.30 | 0.34 | 0.17 | 0.48 | 0.70 | 4.32 | 0.53 | 0.51 | 0.16 | 0.46 | 0.51 | 0.51 | 0.17 | 0.52 | 0.16 | 0.45 | 0.46 | 0.31 | 0.15 | 0.42 | 0.27 | 0.22 | 0.07 | 0.02 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 | 0.04 | 0.04 | 0.12 | 0.01 | 0.12 | 0.01 | 0.04 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 119.46 | 0.46 | 0.02 | 0.03 | 1.70 | 41.51 | 8.10 | 8.12 | 0.03 |  | 7.52 | 21.01 |  |  |  |  |  | 41.49 | 8.10 | 8.12 | 0.03 |  | 7.52 | 21.01 |  |  |
| VSS | 18.32 | 17.51 | 24.36 | 24.35 | 25.23 | 29.20 | 25.60 | 28.61 | 649.39 | 191.90 |  | 21.34 | 21.07 | 21.28 | 21.17 | 38.93 | 40.52 | 27.85 | 52.04 | 19.92 | 38.14 | 35.19 | 9.90 | 5.65 | 1.24 | 1.09 | 1.86 | 1.86 | 1.09 | 5.65 | 1.24 | 5.97 | 11.60 | 11.86 | 13.88 | 11.19 | 9.73 | 1.81 | 1.38 | 9.67 | 9.67 | 1.39 | 3.11 | 9.67 | 9.73 | 11.19 | 2.05 | 1.76 | 2.13 | 1.75 | 2.44 | 14.15 | 1.75 | 12.31 | 2.50 | 2.26 | 12.24 | 1.76 | 12.22 | 1.80 | 2.05 | 2.26 | 12.19 | 12.19 | 1.80 | 2.26 | 12.19 | 12.19 | 1.82 | 5.24 | 12.22 | 12.24 | 3.08 | 12.35 | 14.14 | 1.09 | 1.09 | 17.55 | 15.30 | 3.08 | 15.21 | 3.50 | 2.48 | 15.18 | 15.15 | 2.78 | 2.48 | 15.15 | 2.47 | 15.15 | 15.15 | 2.78 | 2.49 | 15.15 | 15.15 | 2.80 | 15.15 | 3.10 | 2.52 | 15.22 | 15.31 | 6.67 | 6.71 | 15.46 | 15.71 | 16.31 | 18.04 | 5.65 | 5.65 | 3.88 | 6.29 | 6.29 | 1.86 | 1.86 | 13.15 | 11.45 | 3.48 | 67.98 | 2.26 | 11.39 | 11.36 | 2.57 | 2.27 | 11.34 | 11.34 | 2.57 | 2.26 | 11.34 | 11.34 | 2.57 | 2.27 | 11.34 | 11.34 | 2.58 | 2.30 | 11.39 | 11.48 | 6.27 | 1.86 | 1.86 | 2.05 | 1.76 | 1.75 | 1.75 | 2.44 | 1.76 | 2.13 | 2.05 | 5.65 | 5.65 | 1.09 | 1.09 | 67.98 | 3.88 | 1.09 | 1.86 | 1.86 | 1.09 | 5.65 | 1.24 | 5.65 | 1.24 | 6.29 | 6.29 | 42.40 | 61.69 | 11.49 | 865.80 | 40.87 | 26.45 | 5.90 | 5.75 | 100.53 | 21.60 | 19.38 | 3.80 | 160.13 | 9.87 | 9.93 | 9.88 | 9.87 | 25.66 | 5.90 | 5.75 | 100.58 | 21.60 | 19.38 | 3.80 | 160.13 | 5.78 |
| LOIP |  |  |  |  | 0.67 | 0.94 |  |  |  | 0.56 | 21.34 |  | 3.69 | 0.42 | 1.10 |  |  |  |  |  | 0.22 |  |  |  |  |  |  | 0.16 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.10 | 0.24 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.02 | 0.02 | 0.03 | 0.04 | 0.06 | 0.07 | 0.05 | 0.09 | 0.08 | 0.05 |  |  | 0.01 | 0.01 |  |  |  |  | 0.15 |  |  |  |  |  |  |  |  |  |  |  |  | 0.01 | 0.12 | 0.15 | 0.01 | 0.00 | 0.19 |  |  | 0.07 | 1.33 |  | 0.09 |  |  |  |  |  |  |  |  |  |
| LOIN |  |  |  |  | 0.19 | 0.25 |  |  |  | 0.04 | 21.07 | 3.69 |  | 2.21 | 0.50 | 0.37 | 0.01 |  |  |  | 0.60 |  |  |  |  | 0.03 | 0.18 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.24 | 0.10 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.03 | 0.20 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.15 | 0.29 | 0.70 |  |  |  |  |  |  | 0.26 | 1.34 |  |  |  |  |  |  |  |  |  |
| LOQP |  |  |  |  |  |  | 0.18 | 0.41 |  | 0.10 | 21.28 | 0.42 | 2.21 |  | 3.84 |  |  |  |  |  | 0.20 | 0.02 |  |  |  | 0.01 |  | 0.10 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.16 | 0.17 |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.04 | 0.04 | 0.24 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 1.33 | 0.65 | 0.28 | 0.09 |  | 0.14 | 0.18 | 0.01 |  |  |  |  |  |
| LOQN |  |  |  |  |  |  | 0.25 | 0.96 |  | 0.34 | 21.17 | 1.10 | 0.50 | 3.84 |  |  |  |  |  |  |  | 0.22 |  |  |  |  | 0.24 | 0.03 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.05 | 0.09 | 0.09 | 0.04 | 0.08 |  | 0.03 |  |  |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.17 | 0.18 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.09 | 0.02 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.17 | 0.19 | 1.33 |  | 0.05 | 0.10 | 0.17 | 0.01 |  | 1.10 |  |  |  |
| RFGP | 3.07 |  |  |  |  |  |  |  | 0.07 | 0.02 | 38.93 |  | 0.37 |  |  |  | 19.83 |  |  |  | 0.62 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.03 |  |  | 0.01 | 0.01 |  |  |  |  |  |  | 0.13 |  |  | 0.10 |  | 1.12 |  | 0.17 |  |  | 0.67 | 0.06 | 1.90 |  |  |  | 0.00 |  |  |  |  |  | 0.67 | 0.06 | 1.90 |  |  |  | 0.00 |  |
| RFGN |  | 3.07 |  |  |  |  |  |  | 0.18 | 0.02 | 40.52 |  | 0.01 |  |  | 19.83 |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.03 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.13 | 0.01 |  | 0.10 |  |  |  |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 0.01 | 0.01 |  |  |  |  |  |  |  |  |  |  |  | 1.18 |  | 0.17 |  |  | 0.07 | 0.62 | 1.87 |  |  |  | 0.01 |  |  |  |  |  | 0.07 | 0.62 | 1.87 |  |  |  | 0.01 |  |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| RFP / RFN | 21.91 | 21.72 | 0.87 | 2.00 | within |
| LOP / LON | 29.21 | 29.21 | 0.01 | 2.00 | within |
| IFIP / IFQP | 50.57 | 50.58 | 0.03 | 2.00 | within |
| IFIN / IFQN | 54.34 | 54.41 | 0.13 | 2.00 | within |
| RFGP / RFGN | 69.75 | 70.43 | 0.97 | 2.00 | within |
| LOIP / LOIN | 32.09 | 32.45 | 1.11 | 2.00 | within |
| LOQP / LOQN | 32.11 | 32.64 | 1.64 | 2.00 | within |
| LOIP / LOQP | 32.09 | 32.11 | 0.06 | 2.00 | within |
| LOIN / LOQN | 32.45 | 32.64 | 0.60 | 2.00 | within |
| LOIP / LOQN | 32.09 | 32.64 | 1.70 | 2.00 | within |
| LOIN / LOQP | 32.45 | 32.11 | 1.05 | 2.00 | within |

## Cross-check

An AC source of 1 V at 1 MHz drives D1 of the extracted diff_pair with its devices removed and every other port grounded, and the capacitance is taken from the imaginary part of the source current.

| Net | Summed fF | Simulated fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| diff_pair D1 | 12.92 | 12.92 | 0.00 | 5.00 | agrees |

## Result

1 item missed:

- switching_quad_small LOP / LON: 2.86 % apart, past 2 % (open in the pending list: LOP carries 2.9 % more wiring than LON, past 2 %: with two instances per switch every common-centroid order is a palindrome with M1 (gate LOP) at both row ends; three recorded attempts in runs/wiring.md left 0.17 to 0.20 fF between them; the block's quad is within 2 %)
