# CI budget

The CPU time of every step of `.ci/run` is measured when the step is added and kept below. The budget of the architecture is 110 core-minutes a run, so that CI finishes inside 60 minutes on a machine of two cores.

## 1 Measured steps

The figures below were measured on an 8-core machine from a clean clone at commit 3016b7b (user plus system time of each command, with `PDK=ihp-sg13g2`).

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `cargo build --release` with an empty cargo home (crates fetched) | 17 s | 107 s | 1.8 |
| `make test` once built (unit tests, XOR against the kit, ngspice hand comparisons) | 1.2 s | 2.6 s | 0.04 |
| `signoff run signoff/primitives.toml` (`hbt_array_3x3`: DRC, LVS, extraction, LEF, three corners of `hbt_dvbe`) | 7.2 s | 18.8 s | 0.31 |
| `signoff run signoff/tsense.toml` (no layout or bench yet) | 0.7 s | 1.4 s | 0.02 |
| whole `.ci/run` | 29 s | 137 s | 2.3 |

## 2 Headroom

A whole run takes 2.3 of the 110 core-minutes. The sensor's benches are not written yet, and the estimate of the architecture for them (about 100 core-minutes, with the changes of the design review's finding C11) stands until each bench is measured here.
