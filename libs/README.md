# Liberty samples

These libraries were written by futlib (`make check`) in the CI run of commit 08c7ca3, in a clean clone on 2026-12-20, and copied here unchanged. Both hold sky130_fd_sc_hd__clkinv_8 on its refined 12 x 12 grid. `reports/clkinv_8_16y_p99.md` gives the run's figures and sign-off verdicts.

| File | Library |
|---|---|
| `sky130_fd_sc_hd__tt_025C_1v80_fresh.lib` | time zero, tt, 25 C, 1.8 V |
| `sky130_fd_sc_hd__tt_025C_1v80_nbti_16y_p99.lib` | 16 years, 99th percentile, eta 10 years, beta 2, 100 samples, seed 1 (percentile instance: sample 11) |

Regenerate them with `make fresh library`. The figures can differ from these in the last digits only where ngspice or the kit changes.
