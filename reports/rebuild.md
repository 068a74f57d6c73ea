# Cost of a rebuild and of deck rendering

Every deck is rendered as text in the build's main thread before the runner looks it up, because its
cache key is the SHA-256 of that text. A rebuild with nothing changed therefore still renders every point
of every pass, reads every cache entry and settles every record, while no ngspice runs. In a fresh build
the workers wait while a round's decks are rendered. The release flow renders about 298,000 points.

## 1. Rebuild with every deck in the cache

Each rebuild ran `tavis build` on the release configuration of its commit, in a tree whose cache already
held every deck of that configuration and worker count, so no ngspice ran. The figure is the
characterisation time that the command prints, which leaves out reading the reference corner and writing
the corners.

| commit | configuration | decks | workers | runs | characterisation (s) |
|---|---|---:|---:|---:|---|
| bcf91eb | release of that commit, four held-out corners | 3,398 | 6 | 1 | 301.1 |
| 2c8d6f4 | release with tt_n20C_1v27 | 4,257 | 8 | 5 | 24.8 median (18.4 to 28.5) |

The runs were pinned to cores 4 to 7 while CI used cores 0 to 3. The five runs of 2c8d6f4 were timed by a
benchmark harness of this machine as whole processes (54.5 s median wall, reading the reference corner and
writing the corners included). The machine's speed drifted by about a third between runs of the same
command in this session, so single figures of a few seconds' difference mean nothing.

A profile of the rebuild at commit d1c7b03 put most of the time in the driver waveform, whose row for a
slew was interpolated again for every ramp, threshold time and input edge of every point (871,348
interpolations). The changes that brought the rebuild down are listed in the following table. None
changes a rendered deck: the rebuild of each commit found every deck in the cache, and
`tests/test_decks.py` compares the text of every arc and capacitance point of mux2i_1 at 1.00 V, and a
whole deck for each of its ten arcs, edges and side states, with digests recorded at bcf91eb.

| change | where |
|---|---|
| input edge formatted once per corner, slew and edge, shared by every cell at the corner | `tavis/characterise/decks.py` |
| driver waveform row, ramp and input threshold time worked out once per slew | `tavis/liberty/header.py`, `decks.py` |
| template split at its placeholders once; an arc point's output-edge values filled in once per edge | `tavis/spice/deck.py`, `decks.py` |
| table-corner estimate of a case's whole grid at once | `tavis/characterise/probe.py` |
| tables assembled over side states at once | `tavis/characterise/engine.py` |
| include digests kept by path as given, without resolving it again for every deck | `tavis/spice/runner.py` |

The decks are cut by the worker count, so a cache filled by one count serves another only in part: a
rebuild on eight workers after a build on six ran 505 of its 3,492 decks again.

## 2. Rendering in a fresh build

`python reports/deck_rendering.py config/release.toml` renders every table point of every arc, edge and
side state at every characterised corner (442,200 points for 440 jobs, more than a build renders, since a
build sweeps only the chosen states), with a fixed step and window. It was run by the same harness, paired
A B A B against the code of bcf91eb on the same configuration, pinned to cores 4 and 5. Both printed the
same digest of the rendered text.

| code | rendering (s) |
|---|---:|
| bcf91eb | RENDER_OLD |
| 2c8d6f4 | RENDER_NEW |

A fresh release build characterised for 3,409 s on six workers (commit bcf91eb, `tavis build
config/release.toml --workers 6`). Rendering its 298,000 points takes about RENDER_SHARE_NEW of that at
2c8d6f4, against about RENDER_SHARE_OLD at bcf91eb.
