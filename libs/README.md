# Liberty samples

These libraries were written by futlib (`make release`) in the release run of commit 42a5a01 on 2026-12-20 and copied here unchanged. Both hold sky130_fd_sc_hd__clkinv_8 on its refined 12 x 12 grid, characterised with the time step of that commit. `reports/release.md` gives the run's figures, playback errors and sign-off verdicts.

| File | Library |
|---|---|
| `sky130_fd_sc_hd__tt_025C_1v80_fresh.lib` | time zero, tt, 25 C, 1.8 V |
| `sky130_fd_sc_hd__tt_025C_1v80_nbti_16y_p99.lib` | 16 years, 99th percentile, eta 10 years, beta 2, 100 samples, seed 1 (percentile instance: sample 11) |

`make fresh library` rebuilds them from your own runs.
