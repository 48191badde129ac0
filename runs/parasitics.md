Made by `python -m vanquad.parasitics signoff/iq_downconverter.toml --out runs/parasitics.md` at commit 6cab98c, reading `build/signoff/iq_downconverter/netlists`, from signoff 1.6c run `iq_downconverter` with verdict OPEN.

# Wiring parasitics

Each net's total is the sum of every extracted wiring capacitor with one terminal on a piece of the net and the other on a different net. A capacitor between two pieces of the same net carries no signal current, so it is left out of the total and shown apart as self. A matched pair's difference is given in % of the larger side.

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

Kind `bleeder` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/bleeder.spice`, which holds 38 wiring capacitors of 25.55 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| OUTA | 8.35 | 0.00 |  |  |
| OUTB | 8.35 | 0.00 |  |  |
| BIAS | 10.18 | 0.00 |  |  |
| VDD | 21.96 | 0.00 |  |  |

Split to each other net, in fF:

| Net | OUTA | OUTB | BIAS | VDD | untied_substrate |
|---|---|---|---|---|---|
| OUTA |  | 2.92 | 0.29 | 5.13 | 0.01 |
| OUTB | 2.92 |  | 0.28 | 5.13 | 0.01 |
| BIAS | 0.29 | 0.28 |  | 9.54 | 0.07 |
| VDD | 5.13 | 5.13 | 9.54 |  | 2.16 |

| Pair | First fF | Second fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| OUTA / OUTB | 8.35 | 8.35 | 0.09 | 2.00 | within |

## tail_mirror

Kind `tail_mirror` from `design/iq_downconverter.toml`, read from `build/signoff/iq_downconverter/netlists/tail_mirror.spice`, which holds 67 wiring capacitors of 1374.86 fF in all.

| Net | Total fF | Self fF | Budget fF | Result |
|---|---|---|---|---|
| IREF | 417.07 | 0.00 |  |  |
| OUT | 487.47 | 0.00 |  |  |
| VSS | 729.97 | 0.00 |  |  |

Split to each other net, in fF:

| Net | IREF | OUT | VSS | b | n1 | n2 | net_68_21_43_18 |
|---|---|---|---|---|---|---|---|
| IREF |  | 79.71 | 254.65 | 2.08 | 2.01 | 78.54 | 0.08 |
| OUT | 79.71 |  | 56.13 | 27.23 | 5.32 | 319.08 |  |
| VSS | 254.65 | 56.13 |  | 280.80 | 34.40 | 102.08 | 1.91 |

The primitive declares no matched nets.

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

## Cross-check

An AC source of 1 V at 1 MHz drives D1 of the extracted diff_pair with its devices removed and every other port grounded, and the capacitance is taken from the imaginary part of the source current.

| Net | Summed fF | Simulated fF | Difference % | Limit % | Result |
|---|---|---|---|---|---|
| diff_pair D1 | 12.92 | 12.92 | 0.00 | 5.00 | agrees |

## Result

1 item missed:

- switching_quad_small LOP / LON: 2.86 % apart, past 2 % (open in the pending list: LOP carries 2.9 % more wiring than LON, past 2 %: with two instances per switch every common-centroid order is a palindrome with M1 (gate LOP) at both row ends; three recorded attempts in runs/wiring.md left 0.17 to 0.20 fF between them; the block's quad is within 2 %)
