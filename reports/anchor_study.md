# Anchor study

The scaler interpolates each table point through the anchors (PCHIP in supply, then the step along 1/T
that the flow names), and reads a slew table along input slew in own slews first (the method, section
8). An anchor set is frozen only when the model stays within half the bound (2.5 % or 1 ps) of direct
runs at every point of a dense grid that is not an anchor. The dense grid is `config/dense.toml`: inv_1,
nand2_1, nor3_2, mux2i_1 and buf_8 characterised directly at every 50 mV from 1.00 V to 1.80 V at -40,
-30, -20, -10, 0, 25, 50, 75, 100, 112 and 125 C, on the refined grid of the flows, 187 corners in all.
Its temperatures include the five release anchor temperatures and lie between them, so both axes are
judged. Sections 1 to 3 give the earlier runs on the first dense grid, which held inv_1, nand2_1 and
nor3_2 at the five release temperatures only and so judged the release set on the supply axis alone.

## 1. Both axes

### 1.1 Cost of the dense grid

The grid was priced first on two of its supplies. `tavis build` of a copy of `config/dense.toml` with
supplies 1.20 and 1.25 V only (18 corners), on six workers at commit d05dc1f, took 314 s, and `tavis
budget` on it gave the following figures per supply (nine temperatures, five cells).

| supply (V) | decks | transients | deck seconds | per transient (s) | peak memory (MB) |
|---:|---:|---:|---:|---:|---:|
| 1.25 | 381 | 16411 | 948.1 | 0.0491 | 39 |
| 1.20 | 385 | 16313 | 917.1 | 0.0480 | 39 |

Per corner that is about 3.8 deck seconds for inv_1, 7.2 for nand2_1, 23.7 for nor3_2, 29.3 for buf_8 and
33.6 for mux2i_1, or about 100 for the five, so the 187 corners were priced at about 19,000 deck seconds.
xor2_4 (105 deck seconds a corner in the release build) would have added more than the five together and
was left out of the grid; it is judged at the release held-out corners. The whole grid was run by `tavis
build config/dense.toml --workers 7` at commit b426059 on seven cores: 8,539 decks, 336,182 transients,
2,502 s of characterisation and 42 min in all. It is a study run, not a CI step.

### 1.2 The step along 1/T

Each step was first judged with all release anchors only, on every dense point that is not an anchor
(421,412 points). These rows were made at commit d0c0e54 by a script outside the project that calls the
study's own comparison (`dense_points`) once, which is the first row of `tavis study --step STEP`
without the rows that leave an anchor out. The following table gives the worst point of each step, with
the release anchors and with -20 C added as a sixth anchor temperature taken from the dense runs of the
five cells (390,652 points). The rows with one anchor left out follow for the chosen step.

| step | release anchors, worst point | share of the bound | with -20 C added | share of the bound |
|---|---|---:|---|---:|
| polynomial | 1.35 V -30 C, mux2i_1 A1 rise_transition (0.467, 0.0005), +10.84 % | 217 % | 1.25 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005), +4.92 % | 98 % |
| pchip | 1.80 V 25 C, buf_8 A cell_rise (5, 0.0005), +13.96 % | 279 % | the same point, +13.83 % | 277 % |
| akima | 1.50 V -20 C, mux2i_1 A1 rise_transition (0.122, 0.0005), -5.98 % | 120 % | 1.25 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005), +4.92 % | 98 % |
| makima | 1.25 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005), +4.92 % | 98 % | the same point | 98 % |

The polynomial swings between -40 C and 0 C, as in the finding that opened this study. PCHIP keeps each
interval monotone and so cannot place a minimum between two anchors: buf_8 A cell_rise at 1.80 V, 5 ns and
0.5 fF reads 55.4, 46.8 and 52.7 ps at 0, 25 and 50 C, and PCHIP gives 53.3 ps at 25 C, in the kit corner
tt_025C_1v80. Akima misses on mux2i_1 along temperature at -20 C. With `makima` the worst point lies at an
anchor temperature, -40 C, between the anchor supplies 1.20 V and 1.30 V, where no step in temperature
plays a part. A sixth anchor temperature at -20 C (ten more anchors of every release cell) does not move
it, so none was added. The same script with Hermite slopes from the three-point parabola at each anchor
gave 100 %, and with PCHIP and 1.25 V added as an anchor supply 279 %.
The release flow names `makima`.

### 1.3 The cause at 1.27 V and -20 C, by axis

`python reports/anchor_axes.py config/release.toml config/dense.toml 1.30,-20 1.20,-20 1.25,0 1.25,-40
1.25,-20` at commit d0c0e54 gave the worst share of the bound at five dense places around the release
held-out corner tt_n20C_1v27 for every step.
1.30 V and 1.20 V at -20 C are anchor supplies, where the error comes from the step in temperature
alone; 1.25 V at -40 C and 0 C are anchor temperatures, where it comes from the step in supply alone.

| place | cell | polynomial | pchip | akima | makima | makima, worst point |
|---|---|---:|---:|---:|---:|---|
| 1.30 V -20 C | inv_1 | 39 % | 11 % | 9 % | 10 % | A rise_transition (0.282311, 0.0005) |
| 1.30 V -20 C | nand2_1 | 48 % | 21 % | 19 % | 20 % | A rise_transition (0.650743, 0.00131655) |
| 1.30 V -20 C | buf_8 | 101 % | 68 % | 70 % | 69 % | A fall_transition (1.20236, 0.0005) |
| 1.30 V -20 C | nor3_2 | 31 % | 12 % | 12 % | 12 % | C rise_transition (1.5, 0.0005) |
| 1.30 V -20 C | mux2i_1 | 198 % | 51 % | 60 % | 47 % | A1 rise_transition (1.5, 0.0005) |
| 1.20 V -20 C | inv_1 | 45 % | 13 % | 12 % | 13 % | A rise_transition (0.282311, 0.0005) |
| 1.20 V -20 C | nand2_1 | 54 % | 31 % | 32 % | 32 % | B rise_transition (0.650743, 0.0005) |
| 1.20 V -20 C | buf_8 | 75 % | 37 % | 26 % | 34 % | A fall_transition (2.58108, 0.05) |
| 1.20 V -20 C | nor3_2 | 29 % | 18 % | 17 % | 18 % | C cell_rise (1.5, 0.0005) |
| 1.20 V -20 C | mux2i_1 | 199 % | 83 % | 89 % | 87 % | A0 rise_transition (1.5, 0.0005) |
| 1.25 V 0 C | inv_1 | 20 % | 20 % | 20 % | 20 % | A rise_transition (0.282311, 0.00133517) |
| 1.25 V 0 C | nand2_1 | 26 % | 26 % | 26 % | 26 % | B rise_transition (0.282311, 0.0005) |
| 1.25 V 0 C | buf_8 | 81 % | 81 % | 81 % | 81 % | A fall_transition (1.20236, 0.0005) |
| 1.25 V 0 C | nor3_2 | 17 % | 17 % | 17 % | 17 % | C rise_transition (1.5, 0.0005) |
| 1.25 V 0 C | mux2i_1 | 64 % | 64 % | 64 % | 64 % | A0 rise_transition (1.5, 0.00257976) |
| 1.25 V -40 C | inv_1 | 32 % | 32 % | 32 % | 32 % | A rise_transition (0.282311, 0.0005) |
| 1.25 V -40 C | nand2_1 | 35 % | 35 % | 35 % | 35 % | B rise_transition (0.650743, 0.0005) |
| 1.25 V -40 C | buf_8 | 36 % | 36 % | 36 % | 36 % | A fall_transition (3.38739, 0.0107722) |
| 1.25 V -40 C | nor3_2 | 23 % | 23 % | 23 % | 23 % | C rise_transition (1.5, 0.0005) |
| 1.25 V -40 C | mux2i_1 | 98 % | 98 % | 98 % | 98 % | A1 rise_transition (1.5, 0.0005) |
| 1.25 V -20 C | inv_1 | 13 % | 15 % | 15 % | 15 % | A rise_transition (0.282311, 0.00133517) |
| 1.25 V -20 C | nand2_1 | 15 % | 21 % | 19 % | 21 % | A rise_transition (0.282311, 0.0005) |
| 1.25 V -20 C | buf_8 | 42 % | 28 % | 30 % | 29 % | A fall_transition (1.20236, 0.0005) |
| 1.25 V -20 C | nor3_2 | 21 % | 17 % | 15 % | 16 % | C cell_rise (1.07537, 0.00119348) |
| 1.25 V -20 C | mux2i_1 | 148 % | 39 % | 36 % | 41 % | A1 rise_transition (1.5, 0.00113573) |

Along temperature, the polynomial's misses of mux2i_1 (198 % and 199 %) and buf_8 (101 %) fall to 47 %
to 89 % and 26 % to 70 % with the local steps, and at 1.25 V, -20 C, off both axes, mux2i_1 falls from
148 % to 41 % with `makima`. Along supply, mux2i_1 reaches 98 % at 1.25 V, -40 C and buf_8 81 % at
1.25 V, 0 C with every step. The anchors at -40 C disagree on the side state of mux2i_1's A1 arc: at
1.20 V and at the direct run at 1.25 V only A0 = 1 is swept for the rising output, while at 1.30 V both
A0 = 0 and A0 = 1 are. The state record of each point (the method, section 5), written again from the
release build's cache, shows that A1 rise_transition at 1.5 ns and 0.5 fF comes from A0 = 0 at 1.30 V
(309.8 ps, against 297.9 ps for A0 = 1), while the table is 458.0 ps from A0 = 1 at 1.20 V and the
direct run 345.5 ps from A0 = 1 at 1.25 V. The slowest state changes between the two anchors, which is
the case of finding G1, and the anchors do not all sweep both states.

### 1.4 The release set on both axes

`tavis study config/release.toml config/dense.toml` at commit d0c0e54, with the flow's `makima`,
printed the following table in 38 min 49 s on one core.

| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |
|---|---:|---|---:|---:|---:|---:|
| all anchors | 421412 | 1.25 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.34547 | 0.36248 | +4.92 % | 98 % |
| without 1.05 V | 436792 | 1.05 V 50 C, mux2i_1 A0 rise_transition (1.5, 0.0005) | 0.43453 | 0.46537 | +7.10 % | 142 % |
| without 1.10 V | 436792 | 1.10 V -10 C, buf_8 A fall_transition (5, 0.0107722) | 0.16195 | 0.17218 | +6.32 % | 126 % |
| without 1.15 V | 436792 | 1.10 V 25 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.41735 | 0.44309 | +6.17 % | 123 % |
| without 1.20 V | 436792 | 1.25 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.34547 | 0.36891 | +6.78 % | 136 % |
| without 1.30 V | 436792 | 1.30 V -40 C, mux2i_1 A0 rise_transition (1.5, 0.00113573) | 0.34312 | 0.37102 | +8.13 % | 163 % |
| without 1.40 V | 436792 | 1.40 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0058598) | 0.50783 | 0.54137 | +6.60 % | 132 % |
| without 1.55 V | 436792 | 1.55 V 0 C, mux2i_1 A1 rise_transition (0.122474, 0.0005) | 0.10493 | 0.11499 | +9.59 % | 192 % |
| without 1.70 V | 436792 | 1.65 V -40 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.35515 | 0.32931 | -7.28 % | 146 % |
| without 0 C | 452172 | 1.00 V -10 C, buf_8 A fall_transition (1.20236, 0.232079) | 0.8522 | 0.99637 | +16.92 % | 338 % |
| without 50 C | 452172 | 1.80 V 50 C, buf_8 A cell_rise (5, 0.0005) | 0.052733 | 0.065138 | +23.52 % | 470 % |
| without 100 C | 452172 | 1.20 V 75 C, mux2i_1 A1 rise_transition (0.282311, 0.0005) | 0.18711 | 0.20116 | +7.51 % | 150 % |

With all anchors the worst point is 98 % of the bound, beyond the 50 % needed, so the release set is not
frozen; `signoff/pending` holds the figure. By cell and table kind the worst are mux2i_1 rise_transition
(98 %), buf_8 cell_rise (85 %, at 1.80 V, 25 C, 5 ns and 0.5 fF) and buf_8 fall_transition (81 %, at
1.25 V, 0 C on the supply axis), then mux2i_1 fall_transition (65 %); every other kind of every cell is
within 49 %. The rows with one anchor left out reach 470 % (without 50 C, buf_8 cell_rise at 1.80 V) and
338 % (without 0 C), so no anchor can be spared either. Every release held-out corner is within the bound
with `makima` and all eight cells (the scaling report). Section 1.6 gives the same study after the side states were scaled
apart.

### 1.5 CI's anchors

CI's 24 anchors (1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75 and 125 C) were judged on the same
grid from the records of `.ci/run` on a clean clone of commit 9940407, with all anchors only (373,412
points, the script of section 1.2). With the polynomial, CI's step, the worst point is buf_8 A
fall_transition at 1.15 V, -40 C, 5 ns and 0.5 fF, +12.09 % (242 % of the bound), on the supply axis,
and `makima` gives the same point. On the first dense grid, which had no buf_8, the same set was at 117 %
(section 2). CI's set is not frozen either, and `signoff/pending` says so; its held-out corner
tt_000C_1v65 is within the bound (38 %).

### 1.6 Side states scaled apart

From commit e05b5de the anchors of an arc share their side states and the scaler scales each state apart
(the method, sections 5 and 8). The dense grid was run again at commit c74d575 with that rule, by `tavis
build config/dense.toml --workers 6` on six cores while `.ci/run` used the other two: 5,996 decks,
334,076 transients (2,756 of them in the pass of shared side states, 304 from the cache of the release
build beside it) and 1,400 s in all. `tavis study config/release.toml config/dense.toml` on that grid and
on the records of the release build of c74d575 (the scaling report) printed the following table in
16 min 29 s on one core.

| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |
|---|---:|---|---:|---:|---:|---:|
| all anchors | 421412 | 1.80 V 25 C, buf_8 A cell_rise (5, 0.0005) | 0.046803 | 0.048797 | +4.26 % | 85 % |
| without 1.05 V | 436792 | 1.05 V -30 C, mux2i_1 A0 cell_rise (1.5, 0.0005) | 2.7619 | 2.8818 | +4.34 % | 87 % |
| without 1.10 V | 436792 | 1.10 V -10 C, buf_8 A fall_transition (5, 0.0107722) | 0.16195 | 0.17218 | +6.32 % | 126 % |
| without 1.15 V | 436792 | 1.15 V -40 C, buf_8 A fall_transition (5, 0.0005) | 0.1391 | 0.14511 | +4.32 % | 86 % |
| without 1.20 V | 436792 | 1.25 V 0 C, buf_8 A fall_transition (1.20236, 0.0005) | 0.05181 | 0.054669 | +5.52 % | 110 % |
| without 1.30 V | 436792 | 1.30 V -40 C, nor3_2 C rise_transition (1.5, 0.0005) | 0.35739 | 0.38304 | +7.18 % | 144 % |
| without 1.40 V | 436792 | 1.45 V -20 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.32233 | 0.34263 | +6.30 % | 126 % |
| without 1.55 V | 436792 | 1.55 V 0 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.39378 | 0.36385 | -7.60 % | 152 % |
| without 1.70 V | 436792 | 1.70 V 0 C, inv_1 A cell_fall (1.5, 0.0005) | 0.02562 | 0.028264 | +10.32 % | 132 % |
| without 0 C | 452172 | 1.00 V -10 C, buf_8 A fall_transition (1.20236, 0.232079) | 0.8522 | 0.99637 | +16.92 % | 338 % |
| without 50 C | 452172 | 1.80 V 50 C, buf_8 A cell_rise (5, 0.0005) | 0.052733 | 0.065138 | +23.52 % | 470 % |
| without 100 C | 452172 | 1.25 V 100 C, mux2i_1 A1 rise_transition (1.5, 0.0005) | 0.52074 | 0.48501 | -6.86 % | 137 % |

The same study at commit 2acbc51, where the scaler scales only the states that give some point of some
anchor in hand (the method, section 8), printed the same table, and its other two tables, in 17 min 18 s.

mux2i_1 is no longer the worst cell: its worst point is A1 rise_transition at 1.50 V, -20 C (77 %), and
the point of section 1.4 (1.25 V, -40 C) is at 60 %. The set is still not frozen. buf_8 holds the two
worst points, cell_rise at 1.80 V, 25 C (85 %, on the temperature axis, where the delay at a slow input
and the smallest load is lowest near 25 C: 112, 76, 55, 47, 53, 69 and 104 ps at -40, -20, 0, 25, 50, 75
and 112 C) and fall_transition at 1.25 V, 0 C (81 %, on the supply axis). No other kind of cell is past
77 %, and sixteen kinds of the twenty are within half the bound.

Larger sets were judged with `tavis study config/release.toml config/dense.toml --vdd ... --temp ...` on
the same records. Each place of a candidate set that the dense grid holds is taken from the dense run, so
every candidate below is made of dense runs alone and all its anchors share the same side states. The
four ran at once, each on one core, in about 16 to 35 min. The following table gives the worst point
with all anchors.

| candidate set | anchors | points | worst point | share of the bound |
|---|---:|---:|---|---:|
| release supplies, -40, 0, 25, 50, 100 and 125 C | 60 | 390652 | 1.25 V 0 C, buf_8 A fall_transition (1.20236, 0.0005), +4.05 % | 81 % |
| the same with 1.25 V | 66 | 372196 | 1.00 V -30 C, mux2i_1 S fall_transition (0.650743, 0.0058598), +3.54 % | 71 % |
| 1.00 to 1.40 V every 50 mV, 1.50, 1.60, 1.70 and 1.80 V, at -40, -20, 0, 25, 50, 100 and 125 C | 91 | 295296 | 1.10 V 75 C, buf_8 A fall_transition (1.20236, 0.0005), +3.14 % | 63 % |
| the same supplies at -40, -20, 0, 25, 50, 75, 100 and 125 C | 104 | 255308 | 1.10 V -10 C, buf_8 A fall_transition (5, 0.0303861), +2.56 % | 51 % |

Adding 25 C alone moves the worst to the supply axis and makes the cold interval worse (mux2i_1 S
fall_transition at 1.00 V, -30 C goes from 65 % to 71 %), because `makima` takes its slopes at 0 C from
the new neighbour. The 104 anchors come within one point of half the bound, and every row with one of
their anchors left out is past it (62 % to 135 %), but they are more than twice the release set: the
release build of c74d575 ran 305,665 transients in 1,348.7 s, so they would take about 47 min of
characterisation on eight cores on that day's machine, and more than twice that at the rate of the
build of 2c8d6f4. None of these sets was run as a flow. No set is frozen, and `signoff/pending` holds the
figures.

CI's 24 anchors, now with mux2i_1 among their cells, were judged by `tavis study config/ci.toml
config/dense.toml` on the records of `.ci/run` at commit 62619b9 in 5 min 18 s. The worst point is the
same as in section 1.5, buf_8 A fall_transition at 1.15 V, -40 C, 5 ns and 0.5 fF (242 %), and mux2i_1's
worst is A1 rise_transition at 1.40 V, 0 C, 1.5 ns and 0.5 fF (177 %).

## 2. The 24 anchors, first dense grid

The first anchor set was 1.00, 1.10, 1.25, 1.45, 1.62 and 1.80 V at -40, 25, 75 and 125 C, the set CI
still runs. `tavis study config/ci.toml config/dense.toml` at commit fadd64b, on the CI flow's anchors
built at commit efa9d41, printed the following table. Each row is the model with all anchors or with
one inner supply or temperature left out, against every dense point that is not one of its anchors.

| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |
|---|---:|---|---:|---:|---:|---:|
| all anchors | 140700 | 1.15 V -40 C, inv_1 A rise_transition (1.5, 0.0005) | 0.23007 | 0.24354 | +5.85 % | 117 % |
| without 1.10 V | 144452 | 1.10 V -40 C, nor3_2 C cell_rise (1.5, 0.0005) | 2.3177 | 3.0779 | +32.80 % | 656 % |
| without 1.25 V | 144452 | 1.20 V -40 C, nand2_1 B rise_transition (1.5, 0.00131655) | 0.25938 | 0.3274 | +26.23 % | 525 % |
| without 1.45 V | 144452 | 1.35 V -40 C, nor3_2 B rise_transition (1.5, 0.00119348) | 0.30546 | 0.33919 | +11.04 % | 221 % |
| without 1.62 V | 140700 | 1.70 V 0 C, inv_1 A cell_fall (1.5, 0.0005) | 0.02562 | 0.030805 | +20.24 % | 259 % |
| without 25 C | 140700 | 1.00 V 0 C, nor3_2 C cell_rise (1.5, 0.0005) | 2.5584 | 2.9759 | +16.32 % | 326 % |
| without 75 C | 140700 | 1.00 V 100 C, nor3_2 C cell_rise (1.5, 0.0005) | 1.1106 | 1.0263 | -7.59 % | 152 % |

Before the slew model, the same run (at commit dff700a) put the 24 anchors at 294 % of the bound, at
nand2_1 A rise_transition, 1.00 V, 0 C, 1.5 ns and 0.5 fF. The rising slews at slow input slews were the
worst: at a fast input the output slew is the cell's own, which falls steeply with supply and
temperature, and at a slow input the output follows the input and changes little. inv_1
rise_transition at 1.075 ns and 0.5 fF at -40 C is 307 ps at 1.10 V, 200 ps at 1.15 V, 169 ps at
1.20 V and 166 ps at 1.25 V. Reading each anchor at the same input slew in own slews keeps most of that
bend in place, which brought the worst point from 294 % to 117 %. What is left lies at cold, low
supply, where the bend does not stay at one number of own slews (inv_1 rise at 0.5 fF and -40 C comes
10 % above its own slew beyond its last row, 4.9 own slews, at 1.10 V, and at 6.1 own slews at 1.15 V,
5.2 at 1.25 V, 3.5 at 1.45 V and 2.5 at 1.80 V, interpolated in the logarithms between the dense runs'
rows), and near the bend in temperature (nand2_1 A rise_transition at 1.10 V, 0 C,
0.65 ns: +5.15 %).

## 3. Denser sets, first dense grid

`tavis study` with `--vdd` and `--temp` takes a candidate set from the direct runs of both
configurations (the 24 anchors and the dense grid) and compares it with every other run. It was run at
commit 5b76393 for the following sets.

| supplies (V) | temperatures (C) | anchors | worst point | share of the bound |
|---|---|---:|---|---:|
| 1.00, 1.05, 1.10, 1.15, 1.25, 1.45, 1.60, 1.80 | -40, 0, 50, 100, 125 | 40 | 1.35 V -40 C, nor3_2 B rise_transition (1.5, 0.0005), +4.55 % | 91 % |
| 1.00, 1.05, 1.10, 1.15, 1.30, 1.40, 1.55, 1.70, 1.80 | -40, 0, 50, 100, 125 | 45 | 1.20 V -40 C, inv_1 A rise_transition (1.5, 0.00245), +4.63 % | 93 % |
| 1.00, 1.10, 1.15, 1.20, 1.25, 1.30, 1.40, 1.55, 1.70, 1.80 | -40, 0, 50, 100, 125 | 50 | 1.05 V -40 C, nand2_1 A cell_rise (1.5, 0.00347), +3.30 % | 66 % |
| 1.00, 1.05, 1.10, 1.15, 1.20, 1.25, 1.30, 1.40, 1.55, 1.70, 1.80 | -40, 0, 50, 125 | 44 | 1.05 V 100 C, nand2_1 A rise_transition (0.282, 0.0005), +2.60 % | 52 % |
| 1.00, 1.05, 1.10, 1.15, 1.20, 1.30, 1.40, 1.55, 1.70, 1.80 | -40, 0, 50, 100, 125 | 50 | 1.10 V 25 C, nand2_1 A rise_transition (0.651, 0.0005), +2.47 % | 49 % |

The last set is the only one tried within half the bound. Its rows with one inner anchor left out reach
197 % (without 0 C: nand2_1 A rise_transition at 1.05 V, 0 C, 1.5 ns, -9.84 %), 144 % (without 1.30 V)
and 132 % (without 1.70 V), so the set has no anchor to spare. The freeze is judged on the row with all
anchors, which is the model's error at every dense point it does not hold; the rows without one anchor
are the error of a sparser set. Before the slew model, the same 50 anchors gave 104 %.

## 4. The release anchors, first dense grid

The release flow's anchors are the last set of section 3, run for all eight cells by `make build` at
commit b3d74fb. `tavis study config/release.toml config/dense.toml` on those records printed the
following table. Every temperature of the dense grid is an anchor temperature of this set, so the row
with all anchors judges the supply axis only (1.25, 1.35, 1.45, 1.50, 1.60, 1.65 and 1.75 V at the five temperatures); the temperature axis
is judged by the 25 C and 75 C runs of the CI flow in the last row of section 3 (49 %) and by the
held-out corners at -15 C and 60 C (the scaling report).

| anchor set | points | worst point | direct (ns) | scaled (ns) | error | share of the bound |
|---|---:|---|---:|---:|---:|---:|
| all anchors | 65660 | 1.25 V -40 C, nand2_1 B rise_transition (0.650743, 0.0005) | 0.13449 | 0.13681 | +1.73 % | 35 % |
| without 1.05 V | 75040 | 1.05 V -40 C, nand2_1 A cell_rise (1.5, 0.00346659) | 2.2673 | 2.3421 | +3.30 % | 66 % |
| without 1.10 V | 75040 | 1.10 V -40 C, inv_1 A rise_transition (1.5, 0.0005) | 0.31344 | 0.32265 | +2.94 % | 59 % |
| without 1.15 V | 75040 | 1.15 V -40 C, inv_1 A rise_transition (1.5, 0.0005) | 0.23007 | 0.23755 | +3.25 % | 65 % |
| without 1.20 V | 75040 | 1.20 V -40 C, inv_1 A rise_transition (1.5, 0.00245025) | 0.29625 | 0.30997 | +4.63 % | 93 % |
| without 1.30 V | 75040 | 1.30 V -40 C, nor3_2 C rise_transition (1.5, 0.0005) | 0.35739 | 0.38304 | +7.18 % | 144 % |
| without 1.40 V | 75040 | 1.40 V -40 C, nor3_2 A rise_transition (1.5, 0.00284879) | 0.31905 | 0.33294 | +4.35 % | 87 % |
| without 1.55 V | 75040 | 1.60 V 50 C, inv_1 A cell_fall (1.5, 0.0005) | 0.06532 | 0.068145 | +4.33 % | 87 % |
| without 1.70 V | 75040 | 1.70 V 0 C, inv_1 A cell_fall (1.5, 0.0005) | 0.02562 | 0.028264 | +10.32 % | 132 % |
| without 0 C | 84420 | 1.05 V 0 C, nand2_1 A rise_transition (1.5, 0.0005) | 0.30345 | 0.27389 | -9.74 % | 195 % |
| without 50 C | 84420 | 1.20 V 50 C, inv_1 A rise_transition (0.282311, 0.0005) | 0.073776 | 0.076091 | +3.14 % | 63 % |
| without 100 C | 84420 | 1.05 V 100 C, nand2_1 A rise_transition (0.282311, 0.0005) | 0.098107 | 0.10065 | +2.60 % | 52 % |

With all anchors the worst point is 35 % of the bound, within the 50 % needed, so the release set is
frozen. The largest error by table kind is 17 % of the bound for delays and 35 % for slews. CI keeps the
24 anchors, which fit its two cores; its held-out corner is within the bound, and `signoff/pending`
names its study figure.

A trial outside the project on the same data interpolated the logarithm of the output over the own slew
by a monotone cubic in 1/T instead of the polynomial. It brought the 50-anchor set from 49 % to 35 %, but
on the 24 anchors it moved the release held-out corners both ways (buf_8 at tt_n15C_1v18 from 96 % to
78 %, mux2i_1 at tt_100C_1v35 from 53 % to 65 %), so it was not taken. A second trial divided each own
slew by the drain current of the pull-up or pull-down device at the corner (from ngspice DC runs of
single devices), which brought the 24 anchors from 117 % to 107 %; it needs a run at every request and
was not taken either.
