# Round trip of the shipped corners

Command: `tavis roundtrip --all --workers 6` on commit e393b68, with the 18 corners of sky130_fd_sc_hd
installed under `$PDK_ROOT`, on six cores of the eight-core machine while CI ran on the other two. Every
corner was read, written, read again and compared four ways: TAVIS's two trees in full, liberty-parser's
two trees in full, and the two readers' named items on the original and on the re-read file. The columns
of comparisons count differences. The time and the peak resident memory are those of the worker process
for the corner, with both readers' trees held. Counts of pins, timing groups and tables include those
inside `test_cell` groups.

The printed table is reproduced unchanged below.

| file | MB | cells | pins | timing | tables | tavis | liberty-parser | readers, original | readers, re-read | s | peak MB |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| sky130_fd_sc_hd__ff_100C_1v65.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 48 | 237 |
| sky130_fd_sc_hd__ff_100C_1v95.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 52 | 237 |
| sky130_fd_sc_hd__ff_n40C_1v56.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 43 | 237 |
| sky130_fd_sc_hd__ff_n40C_1v65.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 43 | 237 |
| sky130_fd_sc_hd__ff_n40C_1v76.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 41 | 237 |
| sky130_fd_sc_hd__ff_n40C_1v95.lib | 12.9 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 37 | 238 |
| sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib | 71.3 | 428 | 1924 | 1842 | 64056 | 0 | 0 | 0 | 0 | 189 | 866 |
| sky130_fd_sc_hd__ss_100C_1v40.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 41 | 237 |
| sky130_fd_sc_hd__ss_100C_1v60.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 44 | 237 |
| sky130_fd_sc_hd__ss_n40C_1v28.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 47 | 237 |
| sky130_fd_sc_hd__ss_n40C_1v35.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 40 | 237 |
| sky130_fd_sc_hd__ss_n40C_1v40.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 43 | 237 |
| sky130_fd_sc_hd__ss_n40C_1v44.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 45 | 237 |
| sky130_fd_sc_hd__ss_n40C_1v60.lib | 12.9 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 44 | 238 |
| sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib | 67.9 | 428 | 1924 | 1842 | 61073 | 0 | 0 | 0 | 0 | 171 | 833 |
| sky130_fd_sc_hd__ss_n40C_1v76.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 42 | 237 |
| sky130_fd_sc_hd__tt_025C_1v80.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 41 | 237 |
| sky130_fd_sc_hd__tt_100C_1v80.lib | 12.8 | 428 | 1924 | 1842 | 11100 | 0 | 0 | 0 | 0 | 38 | 237 |

Every corner round-tripped with no difference in any comparison. The two ccsnoise corners peaked at
866 MB and 833 MB, against the limit of 4 GB.

In the same commit, `tavis subset tt_025C_1v80` cut sky130_fd_sc_hd__a222oi_1, __or4_1, __nor3_2,
__mux2i_1, __xor2_4, __buf_8, __inv_1 and __nand2_1 from the tt_025C_1v80 corner. OpenSTA read the 8 cells
with no warning, and Yosys mapped `tests/cases/synth/select4.v` to 18 cells (1 inv_1, 4 mux2i_1, 4 nand2_1,
1 nor3_2, 1 or4_1, 7 xor2_4).
