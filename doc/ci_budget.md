# CI budget

The CPU time of every step of `.ci/run` is measured when the step is added and kept below. The budget of the architecture is 110 core-minutes a run, so that CI finishes inside 60 minutes on a machine of two cores.

## 1 Measured steps

The figures below were measured on an 8-core machine from a clean clone (user plus system time of each command, with `PDK=ihp-sg13g2`). The first four rows are from commit 8ab9aab, and the rows for `make test` once built, the primitives sign-off and the whole run are from commit 2b6e6dd, which adds the geometry checks, their cases and the two geometry faults.

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `cargo build --release` with an empty cargo home (crates fetched) | 27 s | 170 s | 2.8 |
| first `make test`, which builds the test binaries | 14 s | 60 s | 1.0 |
| `signoff run signoff/tsense.toml` (no layout or bench yet) | 1.1 s | 2.1 s | 0.04 |
| `make test` once built (`altis check`, unit tests, geometry cases, XOR against the kit, netlist comparison, ngspice hand comparisons, document scripts) | 5.5 s | 7.5 s | 0.13 |
| `signoff run signoff/primitives.toml` (`hbt_array_3x3`: DRC, LVS, extraction, LEF, three corners of `hbt_dvbe`, two geometry faults that each rebuild the crate) | 22.5 s | 73.5 s | 1.2 |
| whole `.ci/run` | 57 s | 280 s | 4.7 |

## 2 Headroom

A whole run takes 4.7 of the 110 core-minutes, most of it compiling the crate, its tests and the two patched copies of the geometry faults. The sensor's benches are not written yet, and the estimate of the architecture for them (about 100 core-minutes, with the changes of the design review's finding C11) stands until each bench is measured here.
