# Anchor study

The scaler interpolates each table point through the anchors (PCHIP in supply, cubic in 1/T through the
four anchor temperatures). An anchor set is frozen only when the model stays within half the bound
(2.5 % or 1 ps) of direct runs on a dense grid. The dense grid is `config/dense.toml`: inv_1, nand2_1 and
nor3_2 characterised directly at every 50 mV from 1.00 V to 1.80 V at -40, 0, 50, 100 and 125 C, on the
refined grid of the flows, 85 corners in all. It was run by `tavis build config/dense.toml --workers 2`
at commit efa9d41 (1,377 s of characterisation on two workers). The anchors are those of the CI flow
(`tavis build config/ci.toml` at the same commit).

## 1. The 24 anchors

`tavis study config/ci.toml config/dense.toml` at commit dff700a printed the following table. Each row
is the model with all anchors or with one inner supply or temperature left out, against every dense
point that is not one of its anchors.

| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |
|---|---:|---|---:|---:|---:|---:|
| all anchors | 140700 | 1.00 V 0 C, nand2_1 A rise_transition (1.5, 0.0005) | 0.46336 | 0.39536 | -14.68 % | 294 % |
| without 1.10 V | 144452 | 1.10 V -40 C, inv_1 A rise_transition (1.5, 0.0005) | 0.31344 | 0.4683 | +49.41 % | 988 % |
| without 1.25 V | 144452 | 1.20 V -40 C, nand2_1 B rise_transition (1.07537, 0.0005) | 0.18745 | 0.26747 | +42.69 % | 854 % |
| without 1.45 V | 144452 | 1.35 V -40 C, nand2_1 A rise_transition (0.282311, 0.0005) | 0.073528 | 0.086387 | +17.49 % | 350 % |
| without 1.62 V | 140700 | 1.00 V 0 C, nand2_1 A rise_transition (1.5, 0.0005) | 0.46336 | 0.39536 | -14.68 % | 294 % |
| without 25 C | 140700 | 1.05 V 0 C, inv_1 A rise_transition (1.5, 0.0005) | 0.27099 | 0.34125 | +25.93 % | 519 % |
| without 75 C | 140700 | 1.15 V -40 C, inv_1 A rise_transition (1.07537, 0.0005) | 0.19969 | 0.22681 | +13.58 % | 272 % |

With all anchors the worst point is 294 % of the bound, against the 50 % needed, so the set is not
frozen. By table kind the delays stay within 32 % to 74 % of the bound and the falling slews within
51 % to 54 %, while the rising slews reach 138 % (nor3_2) to 294 % (nand2_1). The rising slews' worst
points lie at slow input slews (1.075 ns and 1.5 ns), the smallest load, 1.00 V or 1.05 V and 0 C.

The cause is a bend in the slew tables. At a fast input the output slew is the cell's own, which falls
steeply with supply and temperature; at a slow input the output follows the input and changes little.
inv_1 rise_transition at 1.075 ns and 0.5 fF at -40 C is 307 ps at 1.10 V, 200 ps at 1.15 V, 169 ps at
1.20 V and 166 ps at 1.25 V. The bend moves across supply and temperature with the input slew, so no
smooth interpolation through anchors 150 mV apart follows it.

## 2. Denser sets

`tavis study` with `--vdd` and `--temp` takes a candidate set from the direct runs of both
configurations (the 24 anchors and the dense grid) and compares it with every other run. The runs at
commit dff700a gave the following worst points for sets at -40, 0, 50, 100 and 125 C, except the last,
which keeps 25 C and 75 C.

| supplies (V) | temperatures (C) | anchors | worst point | share of the bound |
|---|---|---:|---|---:|
| 1.00, 1.10, 1.25, 1.45, 1.60, 1.80 | -40, 0, 50, 100, 125 | 30 | 1.15 V -40 C, inv_1 rise_transition, +13.58 % | 272 % |
| 1.00 to 1.80 by 0.10 | -40, 0, 50, 100, 125 | 45 | 1.05 V -40 C, inv_1 rise_transition, -8.20 % | 164 % |
| 1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70, 1.80 | -40, 0, 50, 100, 125 | 50 | 1.00 V 25 C, inv_1 rise_transition, +5.20 % | 104 % |
| 1.00, 1.10, 1.25, 1.45, 1.80 | -40, 0, 25, 75, 125 | 25 | 1.15 V -40 C, inv_1 rise_transition, +13.58 % | 272 % |

Even 50 anchors, 50 mV apart below 1.20 V, miss the half bound by a factor of two. From the measured
release costs (`tavis budget config/release.toml`: about 340 deck seconds an anchor for the eight cells)
50 anchors take about 38 min of characterisation on eight cores, and a set dense enough in both supply and
temperature would exceed the release flow's 60 min. The anchors are therefore left as they are, the set
stands unfrozen in `signoff/pending`, and the bend calls for a change of the model rather than more
anchors. A trial that stretched each anchor's slew axis by the ratio of its fast-input slew to the
request's, in a script that is not kept in the project and on the same data, brought the rising slews from 294 % to 192 % of the
bound but the falling slews from 54 % to 115 %, so it was not taken.
