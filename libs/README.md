# Liberty samples

These libraries were written by futlib (`make check`) in the CI run of commit 231c644 in a clean clone on 2026-12-21 and copied here unchanged, with the instance netlists that ship beside the aged library. They come from the two-pass extraction and the committed grids in `futlib/grids/`. `reports/extraction.md`, `reports/ci_16y_p99.md` and `reports/grids.md` give the figures, playback errors and sign-off verdicts.

| File | Holds |
|---|---|
| `sky130_fd_sc_hd__tt_025C_1v80_fresh.lib` | time zero, tt, 25 C, 1.8 V: clkinv_8 on a 13 x 16 grid and mux2i_2 (6 side states, the S arcs binate) on 10 x 13 |
| `sky130_fd_sc_hd__tt_025C_1v80_nbti_16y_p99.lib` | clkinv_8 and a2bb2o_1 at 16 years and the 99th percentile, eta 10 years, beta 2, 100 samples, seed 1 (mux2i_2 and fa_1 are aged by `make release` only) |
| `tt_nbti_16y_p99/CELL.sp` | the percentile instance of each aged cell: the extracted netlist with one gate-series source a PMOS, which sign-off and playback replay |

`make fresh library` rebuilds them from your own runs, under `build/sky130/lib/`.
