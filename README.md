# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It gives at least 12 dB of gain in two ranges 12 dB apart, selected by the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage is a class-J array of sixteen cascode cells with capacitive harmonic termination, biased deep in class AB. This is the first cut: every analog block is hand-written SPICE on the PDK's devices and is simulated as a schematic. The drawn array, the behavioural model and the datasheet come later.

```
 RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
 50 ohm   DC block,        CS + cascode,     CS gates shared,       choke, series L     50 ohm
          pi C-L-C         Rf + MIM,         cells 1-4 always on,   and C (class-J)     PA input
                           tuned load        cells 5-16 on RANGE
                      VBP -^                 ^- VBN                 DRN -> jd_stab (R + C) -> G2
 jd_bias: constant-gm core + start-up -> VBN, VBP     jd_rsw: RANGE -> VCAS_SW (cascode gates 5-16)
```

The blocks, their ports and the changes from the original plan are described in `doc/architecture.rst`. The review findings and the runs that cover them are in `doc/design_review.rst`, and the failures met on the way are in `notes/failures.md`.

## Results

Every figure below is from the schematic, with estimated wire loads, in the run of `signoff run signoff/jewel_drive.toml` (the `make test` command) on the circuits of this commit. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C), with the 30-sample mismatch run at tt. The assembly is VDD through 1 nH and VSS through 0.15 nH, both with a Q of 10.

| row | limit | worst | where | status |
|---|---|---|---|---|
| S21, high range, 1.9 to 2.1 GHz | at least 12 dB | 14.25 dB | ss_hot | met |
| gain step, 1.9 to 2.1 GHz | 11.4 to 12.6 dB | 11.50 to 12.47 dB | ss_hot, ff_cold | met |
| sigma of the step under mismatch, 2.0 GHz | at most 0.1333 dB | 0.079 dB | tt, 30 samples | met |
| OP1dB, high range, 2.0 GHz | at least 8 dBm | 3.85 dBm (7.89 at tt) | ss_hot | missed |
| PAE at OP1dB | at least 15 % | 8.3 % (14.3 at tt) | ss_hot | missed |
| Rollett K, 0.1 to 6 GHz, both ranges, idle and raised bias | above 1 | 1.22 | ss_cold | met |
| quiescent supply power, high range | at most 40 mW | 16.4 mW | tt | met |
| transient gain, whole driver from power-up, at typical | at least 12 dB | 16.55 dB | tt | met |
| transient gain, whole driver from power-up | at least 12 dB | 14.86 dB | ss_hot | met |
| bias start-up after a 1 us and a 1 ms ramp | at most 10 us | 0 us | all corners | met |
| pre-driver loop phase margin | at least 45 deg | no unity crossing | all corners | not measured |
| model OP1dB against the transistors | at most 0.5 dB | model not built | | not measured |
| S11, both ranges (stretch) | at most -10 dB | -18.2 dB | ff_cold | met |
| IMD3 at 2 dBm per tone (stretch) | at most -30 dBc | model not built | | not measured |

The long runs are kept under `runs/` with their logs: `make mismatch300` (the step's sigma over 300 samples at tt), `make ground_sweep` (the step and K with 0.15, 0.5 and 1 nH on VSS) and `make toggle_full` (RANGE toggled at full drive at ss_cold). `make crossings` runs sparam, p1db, predrv_loop, stab_loop, startup and quiescent at three corners that cross the specification's ranges, defined in `runs/crossings.toml`: ff at 1.71 V and 85 C, ss with low passives at 1.71 V and 85 C, and ff with high passives at 1.89 V and -40 C. It keeps each run's table, values and log under `runs/crossings/`, with all the tables in `runs/crossings/table.md`, and exits non-zero when any run fails. At the last run OP1dB and PAE were missed at the first two of these corners (6.4 and 0.15 dBm), and the pre-driver loop again had no unity crossing.

## Commands

```
make          # installs the Python packages and runs every bench at typical, printing the table of rows
              # (it exits non-zero while a row is missed at typical)
make test     # what CI runs: pytest, the pending list, then signoff run on signoff/jewel_drive.toml
```

`make tables` remakes the gm/ID and fT tables under `tables/` from ngspice sweeps (`tools/gmid.py`).

The project needs ngspice and the sky130A PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, scikit-rf, scipy, pytest, matplotlib), and `signoff`, the sign-off tool. `signoff run` simulates the benches at every corner, compares the figures with the locked limits in `signoff/jewel_drive.limits.toml` and plants the faults under `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints and which also names the parts that are not built yet.

## Files

| folder | contents |
|---|---|
| `circuit/` | one SPICE subcircuit a file, with the reason for each size beside the device |
| `benches/` | ngspice testbenches and their Python post-processing |
| `jdmeas/` | measurement code: OP1dB, gain step, PAE, K, mu, tones of transients, loop gain |
| `tests/` | pytest tests of `jdmeas`, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tools/`, `tables/` | gm/ID and fT sweeps and their tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | results of the long runs |
| `doc/`, `notes/` | architecture, design review and design failures |
