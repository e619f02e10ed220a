# CI budget

The CPU time of every step of `.ci/run` is measured when the step is added and kept below. The budget of the architecture is 110 core-minutes a run, so that CI finishes inside 60 minutes on a machine of two cores.

## 1 Measured steps

The figures below were measured on an 8-core machine from a clean clone at commit 8ab9aab (user plus system time of each command, with `PDK=ihp-sg13g2`).

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `cargo build --release` with an empty cargo home (crates fetched) | 27 s | 170 s | 2.8 |
| first `make test`, which builds the test binaries | 14 s | 60 s | 1.0 |
| `make test` once built (unit tests, XOR against the kit, netlist comparison, ngspice hand comparisons) | 1.5 s | 3.7 s | 0.06 |
| `signoff run signoff/primitives.toml` (`hbt_array_3x3`: DRC, LVS, extraction, LEF, three corners of `hbt_dvbe`) | 10.0 s | 24.2 s | 0.40 |
| `signoff run signoff/tsense.toml` (no layout or bench yet) | 1.1 s | 2.1 s | 0.04 |
| whole `.ci/run` | 50 s | 280 s | 4.7 |

## 2 Headroom

A whole run takes 4.7 of the 110 core-minutes, most of it compiling the crate and its tests. The sensor's benches are not written yet, and the estimate of the architecture for them (about 100 core-minutes, with the changes of the design review's finding C11) stands until each bench is measured here.
