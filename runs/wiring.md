# RF-node wiring of the pair and the quad

The source and drain buses of `diff_pair`, `switching_quad` and `bleeder` were moved from below the row to Metal2 straight across the Activ, where each PCell strip lands on its bus through a Via1 on a Metal1 pad. The figures below are the summed wiring capacitance of each net in the RC-extracted netlists that `signoff run` writes, in fF. The "before" column is the layout of commit 0ec2236, read by `python -m vanquad.parasitics` from a scratch `signoff run --only drc,lvs,pex` of that tree. The "after" column is `runs/parasitics.md`, whose first line names its commit.

| Cell | Net | Before | After | Budget |
|---|---|---|---|---|
| diff_pair | D1 | 29.67 | 12.92 | 15 |
| diff_pair | D2 | 29.67 | 12.91 | 15 |
| switching_quad | SA | 19.47 | 6.80 | 10 |
| switching_quad | SB | 18.56 | 6.71 | 10 |

In the first layout every strip ran about 5 um past the Activ, beside strips of the other net, across all the buses below the row. Over the Activ only the PCell's own 3 um strips remain, and the largest term on D1 is now 8.6 fF to S.

## Matched pairs

Three changes were tried, in turn, to bring SA and SB of the quad within 2 % of each other. Each line is one scratch build of the quad alone, extracted by `signoff run --only lvs,pex` and summed per net.

| Attempt | SA | SB | Difference |
|---|---|---|---|
| stack SA OUTP OUTN SB between two tie buses, every strip landing over the row | 11.08 | 10.77 | 2.8 % |
| no tie buses in the stack, dummies strapped to the ring | 6.97 | 6.45 | 7.5 % |
| as above, with a tie bus below the row mirroring the first gate-side shield | 7.08 | 6.84 | 3.4 % |
| as above, with the stack reversed (SB on top) and lifted 160 nm toward the gates | 6.80 | 6.71 | 1.3 % |

The quad's two instances per switch force a palindrome with M1 at both row ends, whose SA sources couple to the dummies. Widening the gap to the dummies from 0.5 um to 1.5 um cut the difference only from 0.52 fF to 0.40 fF, at the cost of longer buses, so the last attempt balances that coupling with the top bus's coupling to the gate bars instead, and that is the drawn layout.

The same end effect made the gate nets of the narrow variants differ. In `diff_pair_small`, G1 carried 6.76 fF against 6.57 fF (2.9 %) with A at both ends, and the order of the gate buses did not move it (6.78 against 6.55 fF with G2 nearest the row), while BAAB put the excess on G2. The pair now alternates ABBA and BAAB blocks, so one A and one B end the row, which gave 6.76 against 6.78 fF.

`switching_quad_small` cannot take that fix, because two instances per switch must stand in a palindrome. Its LOP carries more than LON, and three attempts left it past 2 %.

| Attempt on switching_quad_small | LOP | LON | Difference |
|---|---|---|---|
| drawn order, buses below the row | 6.97 | 6.78 | 2.9 % |
| gap to the dummies widened from 0.5 um to 1.5 um and to 3 um | 7.60, 8.56 | 7.43, 8.39 | 2.2 %, 2.0 % (the same 0.17 fF over longer buses) |
| two dummies at each end, and dummies of two fingers | 7.91, 7.34 | 7.71, 7.15 | 2.5 %, 2.6 % |

The difference stayed at 0.17 to 0.20 fF in every attempt, and only longer buses diluted it, which is not taken as a fix. It is listed in `signoff/pending` as `vanquad:miss:wiring:switching_quad_small:LOP/LON`. The block's own quad is within 2 % on every pair (LOP and LON 1.6 %).

## Cross-check

`make parasitics` drives D1 of diff_pair with 1 V at 1 MHz in ngspice, on the extracted netlist with its devices removed and every other port grounded, and takes the capacitance from the source current. It agreed with the summed figure to 0.01 fF (`runs/parasitics.md`, section Cross-check). The extraction holds only wiring capacitors with a few ohms of wiring between them, so the agreement tests the merging of net pieces and the sum rather than the extractor.
