Made by `python -m vanquad.parasitics signoff/iq_downconverter.toml --out runs/parasitics.md` at commit 678327d, reading `build/signoff/iq_downconverter/netlists`, from signoff 1.6c run `iq_downconverter` with verdict OPEN.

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

Kind `tail_mirror` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/tail_mirror.spice`, which holds 67 wiring capacitors of 1572.17 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IREF | 477.68 | 0.00 |  |  |
| OUT | 559.91 | 0.00 |  |  |
| VSS | 833.46 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IREF | OUT | VSS | b | n1 | n2 | net_78_89_43_18 |
|---|---|---|---|---|---|---|---|
| IREF |  | 91.66 | 291.51 | 2.09 | 2.01 | 90.33 | 0.08 |
| OUT | 91.66 |  | 63.88 | 31.04 | 5.78 | 367.54 |  |
| VSS | 291.51 | 63.88 |  | 320.50 | 38.76 | 116.90 | 1.91 |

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

Kind `gilbert` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/gilbert.spice`, which holds 462 wiring capacitors of 2062.67 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| RFP | 13.96 | 0.00 |  |  |
| RFN | 13.94 | 0.00 |  |  |
| LOP | 9.21 | 0.00 |  |  |
| LON | 9.08 | 0.00 |  |  |
| IFP | 34.00 | 0.00 |  |  |
| IFN | 34.11 | 0.00 |  |  |
| IBIAS | 479.24 | 0.00 |  |  |
| VREF | 14.03 | 0.00 |  |  |
| IB | 25.23 | 0.00 |  |  |
| VDD | 121.82 | 0.00 |  |  |
| VSS | 1094.56 | 0.00 |  |  |
| SA (internal) | 35.08 | 0.00 | 38.00 | met |
| SB (internal) | 34.90 | 0.00 | 38.00 | met |

Split to each other net, in fF:

| Net | RFP | RFN | LOP | LON | IFP | IFN | IBIAS | VREF | IB | VDD | VSS | SA | SB | bias | net_0_5_38_86 | net_3_5_38_86 | net_6_5_38_86 | net_78_89_n63_99 | net_n2_5_38_86 | net_n2_5_46_305 | net_n5_5_38_86 | net_n5_5_46_305 | net_n8_5_38_86 | tail | xloop_t | xloop_x | xloop_y | xtail_b | xtail_n1 | xtail_n2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| RFP |  | 4.46 |  |  |  |  |  |  |  | 0.01 | 7.98 | 0.67 | 0.06 |  |  |  |  |  |  |  |  |  |  | 0.79 |  |  |  | 0.00 |  |  |
| RFN | 4.46 |  |  |  |  |  |  |  |  | 0.01 | 8.01 | 0.07 | 0.62 |  |  |  |  |  |  |  |  |  |  | 0.76 |  |  |  | 0.00 |  |  |
| LOP |  |  |  | 3.38 | 0.17 | 0.18 |  |  |  | 0.03 | 5.20 | 0.10 | 0.15 |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  |
| LON |  |  | 3.38 |  | 0.17 | 0.17 |  |  |  | 0.04 | 5.06 | 0.10 | 0.15 |  |  |  |  |  |  |  |  |  |  | 0.01 |  |  |  |  |  |  |
| IFP |  |  | 0.17 | 0.17 |  | 2.05 |  | 2.88 | 0.15 | 5.53 | 18.05 | 2.99 | 1.58 |  |  | 0.08 |  |  | 0.00 | 0.02 | 0.03 | 0.03 | 0.07 | 0.03 | 0.10 | 0.03 | 0.03 |  |  |  |
| IFN |  |  | 0.18 | 0.17 | 2.05 |  |  | 2.88 |  | 5.02 | 18.58 | 1.49 | 3.04 | 0.23 | 0.08 | 0.03 | 0.07 |  |  | 0.03 |  | 0.02 |  | 0.01 | 0.05 | 0.15 | 0.01 |  |  |  |
| IBIAS |  |  |  |  |  |  |  |  |  |  | 291.52 |  |  |  |  |  |  | 0.08 |  |  |  |  |  | 93.21 |  |  |  | 2.09 | 2.01 | 90.33 |
| VREF |  |  |  |  | 2.88 | 2.88 |  |  |  | 0.01 | 7.95 |  |  | 0.00 |  |  |  |  |  |  |  |  |  |  | 0.09 | 0.10 | 0.11 |  |  |  |
| IB |  |  |  |  | 0.15 |  |  |  |  |  | 21.33 |  |  | 0.01 |  |  |  |  |  |  |  |  |  |  | 3.74 | 0.00 |  |  |  |  |
| VDD | 0.01 | 0.01 | 0.03 | 0.04 | 5.53 | 5.02 |  | 0.01 |  |  | 24.56 | 8.10 | 8.12 | 41.39 | 0.04 | 0.04 | 0.04 |  | 0.12 | 0.01 | 0.12 | 0.01 | 0.04 | 0.03 |  | 7.52 | 21.01 | 0.01 |  |  |
| VSS | 7.98 | 8.01 | 5.20 | 5.06 | 18.05 | 18.58 | 291.52 | 7.95 | 21.33 | 24.56 |  | 5.90 | 5.75 | 26.76 | 1.75 | 1.76 | 2.05 | 1.91 | 1.75 | 2.44 | 1.76 | 2.13 | 2.05 | 109.33 | 21.60 | 19.43 | 3.80 | 320.50 | 38.76 | 116.90 |
| SA | 0.67 | 0.07 | 0.10 | 0.10 | 2.99 | 1.49 |  |  |  | 8.10 | 5.90 |  | 5.73 | 0.44 |  |  |  |  |  |  |  |  |  | 9.50 |  |  |  |  |  |  |
| SB | 0.06 | 0.62 | 0.15 | 0.15 | 1.58 | 3.04 |  |  |  | 8.12 | 5.75 | 5.73 |  | 0.42 |  |  |  |  |  |  |  |  |  | 9.28 |  |  |  |  |  |  |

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

## Cross-check

An AC source of 1 V at 1 MHz drives D1 of the extracted diff_pair with its devices removed and every other port grounded, and the capacitance is taken from the imaginary part of the source current.

| Net | Summed fF | Simulated fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| diff_pair D1 | 12.92 | 12.92 | 0.00 | 5.00 | agrees |

## Result

1 item missed:

- switching_quad_small LOP / LON: 2.86 % apart, past 2 % (open in the pending list: LOP carries 2.9 % more wiring than LON, past 2 %: with two instances per switch every common-centroid order is a palindrome with M1 (gate LOP) at both row ends; three recorded attempts in runs/wiring.md left 0.17 to 0.20 fF between them; the block's quad is within 2 %)
