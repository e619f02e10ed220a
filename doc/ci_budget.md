# CI budget

The CPU time of every step of `.ci/run` is measured when the step is added and kept below. The budget of the architecture is 110 core-minutes a run, so that CI finishes inside 60 minutes on a machine of two cores.

## 1 Measured steps

The figures below were measured on an 8-core machine from a clean clone (user plus system time of each command, with `PDK=ihp-sg13g2`). The first three rows are from commit 8ab9aab. The rows for `make test` once built, the primitives sign-off and the whole run are from commit d7b36b3, which adds the test cell `hbt_array_9x4` with its bench, its 12-sample Monte Carlo row and a third geometry fault, and the Monte Carlo of `make test`. The figures of commit 2b6e6dd, before that cell, are given beside them.

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `cargo build --release` with an empty cargo home (crates fetched) | 27 s | 170 s | 2.8 |
| first `make test`, which builds the test binaries | 14 s | 60 s | 1.0 |
| `signoff run signoff/tsense.toml` (no layout or bench yet) | 1.1 s | 2.1 s | 0.04 |
| `make test` once built (`altis check`, unit tests, geometry cases, XOR against the kit, netlist comparison, ngspice hand comparisons with 16 runs of the Monte Carlo, document scripts on both arrays) | 12.6 s | 13.6 s | 0.23 |
| `signoff run signoff/primitives.toml` (`hbt_array_3x3` and `hbt_array_9x4`: DRC, LVS, extraction, LEF, three corners of each delta-VBE bench, 12 mismatch samples, three geometry faults that each rebuild the crate) | 40.9 s | 145 s | 2.4 |
| whole `.ci/run` | 105 s | 445 s | 7.4 |
| `signoff run signoff/tsense.toml` with the `bias` bench on the schematic of `tsense_bias` (33 runs of the deck for six rows) | 112 s | 811 s | 13.5 |

At commit 2b6e6dd, with `hbt_array_3x3` alone, `make test` once built took 5.5 s and 7.5 s of CPU, the primitives sign-off 22.5 s and 73.5 s of CPU, and the whole run 57 s and 280 s of CPU (4.7 core-minutes). The new cell therefore costs about 72 s of CPU in sign-off. The CPU time of each step inside the sign-off run was not measured. Its own report in the clean-clone CI run at commit d7b36b3 gives the wall times, 14 s for DRC, 28 s for the three faults and 4 s for the 21 bench runs. Other work ran on the machine during that run, so its wall times are upper bounds.

The `bias` row was measured at commit c484a4e with `/usr/bin/time` around `signoff run signoff/tsense.toml`, on 8 cores with little else running. A run of the deck takes about 25 s of CPU on average, and a single run at fast (-40 °C, 3.3 V) took 34 s. At commit eff287f, before the bench's searches were written as vector operations instead of loops of the control language, the same run took 152 s and 1123 s of CPU (18.7 core-minutes), with the same figures at all 45 points. The operating points, each preceded by a `reset`, now take most of a run, about 2 s each at -40 °C, where they converge only through ngspice's transient fallback. Every run of the deck computes every figure of the bench (two operating points per supply, the supply sweep, two replica sweeps, the start-up transient and the step transient), and signoff runs it 33 times for the 45 points that the six rows ask for at the three corners. The cargo tests of `altis/tests/tsense_bias.rs` add about 5 s of CPU to `make test`.

### 1.1 MOS primitives

The four MOS test cells of commit c02b2b8 add the rows below. The sign-off and `make test` rows were measured with `/usr/bin/time` on the same 8-core machine at commit c02b2b8, and the whole run from a clean clone at commit 4e3d756, which differs from c02b2b8 only in the contact columns of the two pairs and the PCell comparison (about 2.4 s of CPU).

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `make test` once built (adds the MOS XOR against the kit's cells and PCells, the MOS geometry cases, the Monte Carlo of the mirrors and pairs on their schematics, and the document scripts on four more cells) | 39.6 s | 50.6 s | 0.84 |
| `signoff run signoff/primitives.toml` (six cells, four benches of 30 mismatch samples each, four geometry faults) | 41.7 s | 271 s | 4.5 |
| whole `.ci/run` from a clean clone, both sign-off runs included | 254 s | 1421 s | 23.7 |

The primitives sign-off took 145 s of CPU before the MOS cells, so they cost about 126 s. The four benches of 30 samples take about 12 s of CPU each (48 s), measured with `signoff sim --schematic --samples 30` on the schematics. Each run is an operating point that spends most of its time reading the kit's models. The rest, DRC, LVS and extraction of four more cells and the fourth fault, which rebuilds the crate, was not measured step by step. Sign-off's own report gives 13 s of wall time for all spec rows and 40 s for the four faults in the clean-clone run, against 28 s for three faults before. In `make test`, the cargo tests take 12.6 s of the wall time and the document scripts, which now draw six cells, about 27 s. Of the cargo tests, the Monte Carlo of `altis/tests/mos_spread.rs` takes 4.8 s (it runs 25 copies of each bench in one deck, so that the models are read once for 25 draws), and the geometry cases 1.0 s. The whole run grew from about 21 core-minutes (7.4 at commit d7b36b3 and 13.5 for the `bias` bench) to 23.7.

### 1.2 Geometry check repairs and two more MOS cells

The repairs of `altis check` add 63 geometry cases and the path comparison with KLayout, and the generator repairs add the test cells `mirror_lv_short_cascode` and `pair_lv_narrow` with a bench of 30 mismatch samples each. The rows below were measured with `/usr/bin/time` on the same 8-core machine at commit a08b1a0, and the whole run from a clean clone at commit 8a1b567, which differs from a08b1a0 only in the datasheet.

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `make test` once built (adds the cases, the path comparison and the Monte Carlo of the two cells on their schematics) | 39.8 s | 54.2 s | 0.90 |
| `signoff run signoff/primitives.toml` (eight cells, six benches of 30 mismatch samples, four geometry faults) | 49.7 s | 243 s | 4.1 |
| whole `.ci/run` from a clean clone, both sign-off runs included | 223 s | 1064 s | 17.7 |

The geometry cases take 1.3 s of CPU and the path comparison 0.7 s. The whole run took less CPU than the 23.7 core-minutes of section 1.1, although it does more. Most of a run is the `bias` bench of the tsense sign-off, whose CPU time was not taken apart in either run, so the difference is not explained here.

### 1.3 CapArray and RppdString

The test cells `cap_array` and `rppd_string` add a bench each, the cap_cmim and rppd comparisons with the kit's PCells, the Monte Carlo of the capacitor array on its schematic, 19 geometry cases and two faults that each rebuild the crate. The rows below were measured with `/usr/bin/time` on the same 8-core machine at commit 7ba3a63, and the whole run from a clean clone at the commit given in its row.

| step | wall time | CPU time | core-minutes |
|---|---|---|---|
| `make test` once built | 38.8 s | 52.5 s | 0.88 |
| `signoff run signoff/primitives.toml` (ten cells, eight benches of 30 mismatch samples, six faults) | 47.6 s | 284 s | 4.7 |
| whole `.ci/run` from a clean clone at commit e38a0fd, both sign-off runs included | 167 s | 895 s | 14.9 |

The primitives sign-off took 243 s of CPU before these cells, so they cost about 41 s, most of it the two faults, which rebuild the crate and run `altis check` or the three corners of the systematic row. A run of the `cap_array` bench (ten AC points on the extracted netlist) takes 0.19 s of CPU, so its 33 runs take about 6 s, and its Magic extraction takes 0.35 s. The three runs of the `rppd_string` bench take 0.8 s, its extraction 0.44 s and its netgen comparison 0.02 s, measured at commit ffcccad on three cores held with `taskset`. Each figure of a step inside the sign-off run was measured by running sign-off's own command again on its own files. In `make test`, the 40 ngspice runs of `altis/tests/cap_array.rs` take 1.7 s of wall time, `altis/tests/cmim_xor.rs` and `altis/tests/rppd_xor.rs` about 0.7 s and 1.0 s, and `altis/tests/rppd_string.rs` 0.05 s. The whole run took 14.9 core-minutes against 17.7 in section 1.2. Its largest part, the `bias` bench of the tsense sign-off, was not taken apart in either run, so the difference is not explained here.

### 1.4 Spread of the bias generator

The row `bias_spread` runs its own deck, one operating point of `tsense_bias` with its loads per mismatch sample, 30 samples at tt. The 30 runs took 30.8 s of CPU with `signoff sim signoff/tsense.toml bias_spread --schematic --samples 30`, about 1 s a run. The row `bias_margin` now runs at 3.3 V as well, which adds six runs of the `bias` bench. `signoff run signoff/tsense.toml` at commit a3e54b2 took 70.5 s of wall time and 477 s of CPU on the same 8-core machine, against 112 s and 811 s for the earlier design at commit c484a4e. The new design reaches its operating points at -40 °C with fewer steps of ngspice's transient fallback, but the runs were not taken apart, so the difference is not explained here. The whole `.ci/run` from a clean clone at commit 4cc3959, with the test cell `hbt_bias_pair` and its geometry cases added to the primitives, took 233 s of wall time and 1215 s of CPU (20.3 core-minutes). The study `doc/studies/bias_spread.py` is not part of CI. Its seven Monte Carlo runs of 30 samples take 42 s of wall time and 232 s of CPU on seven workers.

## 2 Headroom

A whole run took 7.4 of the 110 core-minutes at commit d7b36b3, most of it compiling the crate, its tests and the three patched copies of the geometry faults. The `bias` bench adds 13.5 core-minutes, well over the 8 core-minutes that the architecture estimates for the resolution, operating-point, bias, amplifier and comparator benches together. The levers, in order, are fewer resets (the replica sweeps can follow the first operating point directly), decks of their own for the transient rows, so that the rows at 3.3 V do not repeat the sweeps, and a coarser time step in the start-up transient (its maximum step is 50 ns over 1.25 ms for the 1 ms ramp). The sensor's benches are not written yet, and the estimate of the architecture for them (about 100 core-minutes, with the changes of the design review's finding C11) stands until each bench is measured here.
