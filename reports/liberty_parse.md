# Liberty parse against liberty-parser

Command: `.venv/bin/python -m tavis.liberty.bench FILE`, with FILE the shipped corner under
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`. Each run parses and writes the file with TAVIS, then
parses it with liberty-parser 0.0.29 in the same process, and prints the ratio of the two parse times.
The runs below were made on the parser of commit e393b68, on the eight-core machine
while other jobs ran, which is why the same file took between 2.4 s and 6.0 s. The specification's budget
is a parse faster than liberty-parser's, and the goal is twice as fast.

The printed figures for the 12.8 MB tt_025C_1v80 corner are listed in the following table.

| run | TAVIS parse (s) | TAVIS write (s) | liberty-parser parse (s) | ratio | peak RSS after TAVIS (MB) |
|---:|---:|---:|---:|---:|---:|
| 1 | 5.37 | 0.82 | 17.20 | 3.20 | 142 |
| 2 | 5.95 | 0.94 | 15.53 | 2.61 | 142 |
| 3 | 5.78 | 0.75 | 16.14 | 2.79 | 142 |
| 4 | 5.56 | 0.87 | 19.56 | 3.52 | 142 |
| 5 | 2.48 | 0.67 | 12.09 | 4.87 | 142 |
| 6 | 2.44 | 0.50 | 9.42 | 3.86 | 142 |

The lowest ratio was 2.61, so every run met the goal.

The 71 MB ff_n40C_1v95_ccsnoise corner gave a TAVIS parse of 16.31 s, a write of 3.80 s, a liberty-parser
parse of 66.12 s (ratio 4.05), and a peak resident memory of 424 MB after the TAVIS parse and write,
against the limit of 4 GB. The peak was read from `getrusage` in the same process, so it is the whole
process's peak, the Python interpreter and the imported packages included.
