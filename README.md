# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It gives at least 12 dB of gain in two ranges 12 dB apart, selected by the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage is a class-J array of sixteen cascode cells with capacitive harmonic termination, biased deep in class AB, and its load is Ropt (1 + j) with Ropt near 21 ohm. The array is drawn (`layout/jd_array.py`, jd_array.area_um2 = 18762 um2, 178.2 x 105.3 um) and every row of the whole driver is simulated on its extraction. The other blocks are hand-written SPICE on the PDK's devices with estimated wire loads between blocks. The driver sits in a 16-lead 3 x 3 mm QFN with an exposed paddle, modelled in `benches/jd_package.inc` and used by every testbench: the RF bonds are part of the input match and the output network, the order of the ground downbonds holds the gain step, and four more VSSO downbonds on the edge beside the array keep the driver stable with the package's inductance doubled (see the architecture page, section Grounds and package). A Python model (`jdmodel/`) is composed at each corner from simulations of three blocks cut at G1 and G2, and carries the two-tone IMD3 and noise records. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

```
 RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
 50 ohm   15 ohm pad,      CS + cascode,     CS gates shared,       choke, 2 f0 trap,   50 ohm
          band-pass L      Rf + MIM,         cells 1-4 always on,   series MIM          PA input
          match            tuned load        cells 5-16 on RANGE
                      VBP -^                 ^- VBN                 DRN -> jd_stab (R + C) -> G2
 jd_bias: constant-gm core + start-up -> VBN, VBP     jd_rsw: RANGE -> VCAS_SW (cascode gates 5-16)
 grounds: VSS (input, pre-driver, bias) and VSSO (array, output network, decoupling), downbonded in a QFN
```

![jd_array as drawn](doc/jd_array.png)

The blocks, their ports and the changes from the original plan are described in `doc/architecture.rst`. The review findings and the runs that cover them are in `doc/design_review.rst`, and the failures met on the way are in `notes/failures.md`.

## Results

The figures below come from one `.ci/run` (`make test`: `signoff run signoff/jewel_drive.toml` and `signoff run signoff/jd_array.toml`) on a fresh clone of commit 7112b87 with an empty HOME, with `jd_array` from its drawing, extracted with capacitance, and the other blocks as schematics, every bench in the QFN. That run also makes the 30-sample mismatch run at tt and plants the faults. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). Rows marked "own" are the project's rows in `signoff/jewel_drive.toml`, beside the locked ones.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| S21, high range, 1.9 to 2.1 GHz | at least 12 dB | 13.09 dB (18.04 at most) | ss_hot, 1.9 GHz | extracted array | met |
| gain step, 1.9 to 2.1 GHz | 11.4 to 12.6 dB | 12.01 to 12.15 dB | ss_hot 2.1 GHz, ff_cold | extracted array | met |
| gain step under mismatch, sigma at 2.0 GHz, 30 samples | at most 0.1333 dB | 0.063 dB | tt | extracted array | met |
| OP1dB, high range, 2.0 GHz | at least 8 dBm | 10.77 dBm (13.89 at tt) | ss_hot | extracted array | met |
| PAE at OP1dB | at least 15 % | 17.2 % (25.8 % at tt) | ss_hot | extracted array | met |
| Rollett K, 0.1 to 6 GHz, both ranges, idle and raised bias | above 1 | 1.50 | ff_cold | extracted array | met |
| K and mu, 0.1 to 15 GHz (own) | above 1 | K 1.50, mu 1.0012 | ff_cold | extracted array | met |
| quiescent supply power, high range | at most 40 mW | 17.3 mW | tt | extracted array | met |
| bias start-up after a 1 us and a 1 ms ramp | at most 10 us | 0 us | all corners | extracted array | met |
| transient gain from power-up, high range (`function`) | at least 12 dB | 14.30 dB (16.00 at tt) | ss_hot | extracted array | met |
| settled transient step (`toggle`, own) | 11.4 to 12.6 dB | 12.00 to 12.17 dB | ff_cold, ss_cold | extracted array | met |
| settling after a RANGE edge to 0.1 dB (`toggle`, own) | at most 500 ns | 166 ns | ss_hot, rising edge | extracted array | met |
| stepped against held gain, 1 dB into compression (own) | within 0.05 dB | 0.045 dB | ss_hot | extracted array | met |
| gain step 6 dB under OP1dB (`opstep`, own) | 11.4 to 12.6 dB | 11.60 to 11.87 dB | ff_cold, ss_hot | extracted array | met |
| angle of Z(f0) at DRN (`classj`, own) | 40 to 50 deg, 42 to 48 at tt | 44.4 to 46.9 deg (45.7 at tt) | ff_cold, ss_cold | extracted array | met |
| X(2 f0) / Ropt (`classj`, own) | -1.178 within 10 % | -1.06 to -1.41 (+19 %) | ff_cold | extracted array | missed, on the pending list |
| Re Z(2 f0) / Ropt (`classj`, own) | at most 0.1 | 0.104 to 0.162 | ff_cold | extracted array | missed, on the pending list |
| V2/V1 at DRN at OP1dB (`p1db`, own) | 0.30 to 0.40 | 0.302 to 0.390 | ss_hot, ff_cold | extracted array | met |
| pre-driver loop phase margin, every unity crossing | at least 45 deg | 81.0 deg | ff_cold | extracted array | met |
| jd_stab loop gain, 0.1 to 6 GHz and to 15 GHz (own) | at most -6 dB | -18.4 dB | ff_cold | extracted array | met |
| S11, both ranges (stretch) | at most -10 dB | -7.09 dB (-11.50 at tt) | ss_hot | extracted array | missed, on the pending list |
| model OP1dB against the transistors, at typical | at most 0.5 dB | 0.17 dB | tt | model | met |
| model gain step (own, `model_ss`) | 11.4 to 12.6 dB | 12.04 to 12.22 dB | ss_hot, ff_cold | model | met |
| IMD3 at 2 dBm per tone (stretch) | at most -30 dBc | -19.4 dBc (-21.6 at tt) | ss_cold | model | missed, on the pending list |

The output network was solved again for the class-J loads once a C_H smaller than 6.91 um could be drawn (the array cell's CS ring fill now reaches its VSS strap, which is what broke the met1 spacing before). C_H is 3.9 um, the choke 1.63 nH, the 2 f0 trap 2.28 nH with a 19.14 um MIM (resonant near 3.8 GHz), and the series MIMs 21 um. At tt Z(f0) is 21.3 + j21.9 ohm (45.7 deg) and Z(2 f0) 2.62 - j26.2 ohm, and V2/V1 at the drain at OP1dB is 0.343. The second-harmonic reactance moves by about 27 % between the ss corners (high MIM capacitance) and ff_cold, and faster still across the band (-1.65 Ropt at 1.9 GHz and -0.93 Ropt at 2.1 GHz at tt), and its real part stays above 0.1 Ropt with inductors of Q 10, so two class-J rows are on the pending list with four recorded attempts. The class-J loads cost efficiency here: the network passes 65.3 to 68.2 % of the drain's RF power to the load at OP1dB (`network_eff_pct`), and OP1dB and PAE at ss_hot are 10.77 dBm and 17.2 % against 11.39 dBm and 21.2 % with the earlier network. The aims of 75 %, 12 dBm and 25 % at the worst corner are not reached.

Every large-signal figure comes from settled drive steps. G2's bias resistor is 1 kohm (it was 3.2 kohm), and `p1db` steps 2 dB every 12 ns from -20 dBm, 1 dB every 40 ns from -6 to +2 dBm, and 2 dB every 16 ns to +7 dBm. It then holds a tone for 250 ns from the quiescent point at the first step 1 dB into compression and compares the gains: the stepped figure is 0.022 dB under the held one at tt, 0.045 dB at ss_hot, 0.015 dB at ss_cold and 0.014 dB at ff_cold, and the held tone moves by at most 0.013 dB over its last 50 ns. Both runs hold the time step to 5 ps at ngspice's default reltol, where the project's 1e-4 with a 10 ps limit read V2/V1 0.002 lower and took longer (`notes/failures.md`). The model's block runs still use 12 ns steps (pending). The `opstep` bench drives both ranges, two drivers side by side, with the same steps, and gives the step where the high range is 6 dB under its OP1dB: 11.71 dB at tt, 11.87 dB at ss_hot, 11.78 dB at ss_cold and 11.60 dB at ff_cold, inside the row but under the 11.7 dB aim at ff_cold. The high range's gain rises by 2.2 to 3.9 dB from -20 dBm before it compresses, and the low range's by 2.5 to 4.5 dB, against an aim of 1 dB. Twice the array's idle current flattened the rise to 0.14 dB but took PAE at ss_hot to 14.98 %, under the specification, so the idle current stays (`notes/failures.md`).

The driver is stable with the package's spread. With every inductance of `benches/jd_package.inc` scaled from 0.5 to 2 times at every corner (`make ground_sweep`, `runs/ground_sweep`, final circuits), K and mu stay above 1 from 0.1 to 15 GHz in both ranges, idle and with the array's raised bias. With twice the package K is least at 1.250 at tt, 1.278 at ss_hot and 1.266 at ss_cold (each at 15 GHz) and 1.108 at ff_cold (at 2.05 GHz), mu is at least 1.001, and the step stays within 11.97 to 12.38 dB. The on-die route to the second edge's bonds from 0.1 to 0.7 nH keeps K at least 1.44, and the paddle's via array from 15 to 100 pH at least 1.12. With the pre-driver also raised to its mean current at OP1dB (about 9 mA), K is now at least 1.014 (ff_cold, twice the package, 2.25 GHz), so that case is closed. The class-J network first took K to 0.952 near 7.2 GHz at ss_cold with the package doubled, and a 50 ohm and 0.2 pF branch from RFOUT to VSS mends it (`notes/failures.md`). The pre-driver loop keeps at least 80.6 deg of phase margin with the package at 0.5 and 2 times (at ss_hot and ss_cold with twice the package its loop gain stays under 0 dB, so it has no crossing, and the sweep's log reports those runs as not measured), and the jd_stab loop peaks at -17.6 dB.

Into a PA input at VSWR 2:1, twelve phases at every corner (`make loadpull`, `runs/loadpull`, final circuits), the step is 11.91 to 12.22 dB at tt, 11.90 to 12.15 dB at ss_hot, 12.02 to 12.20 dB at ss_cold and 11.87 to 12.32 dB at ff_cold. The high range's gain into that load falls to 10.75 dB at ss_hot and 10.82 dB at ss_cold (1.9 GHz, load phase 120 deg), under the 12 dB that the specification asks into 50 ohm; it was 11.85 dB with the earlier output network. The stress and the supply with RANGE toggled at full drive (`make toggle_full`) have not been taken on the shipped circuit: the record under `runs/toggle_full` is from the circuits before the class-J network and the 1 kohm G2 bias resistor, and the datasheet gives none of its figures.

The final `.ci/run` (commit 7112b87, a fresh clone with an empty HOME, 8 cores, with nothing else running) passed here in 5156 s (86 minutes): over the 45-minute target. Its spec stage took 3908 s and the planted faults 1194 s. The run on 8edb5ce before it passed here in 6457 s but was stopped at 7200 s on the CI machine, whose spec stage ran about 1.2 times as long, so at that ratio this run would take about 103 minutes there, still close to the 120 minutes past which CI is refused. Since that run `p1db` holds its time step to 5 ps at ngspice's default reltol, the model bench runs the whole driver on transistors at tt only, and `toggle` holds each range 650 ns against a settling limit of 500 ns, tightened from 1 us (`notes/failures.md`). The spec stage is limited by the total of its transients, not by one bench: `p1db` took 40 minutes a corner, `opstep` 22, `function` 21 to 24, `toggle` 13 to 15 and the model bench 11 to 14, with every core busy. It ended with SIGNOFF OPEN on `signoff/jewel_drive.toml`, whose only misses are the two class-J rows on the pending list, and SIGNOFF PASS on `signoff/jd_array.toml`, so the driver is not signed off. `doc/datasheet.md` and the plots under `doc/` were made by `make datasheet` from this run and the records under `runs/`.

The model bench (`model`, `python3 -m jdmodel.bench`) simulates the input match, the pre-driver, and the array with its output network as three blocks through the corner's netlists, each block with its share of the package, composes them, and at tt runs the whole driver's stepped drive on transistors beside them for the comparison that the specification sets there (`make records` runs it at every corner). `model_ss` (`python3 -m jdmodel.small_signal`) runs only the same blocks' S-parameters and their cascade, and holds the model's gain step. The planted fault `switched_cell_on_vdd` is entered a second time against the model's step, so that a planted circuit fault moves a figure of the model.

`signoff run signoff/jd_array.toml` checks the drawn array alone: DRC in Magic and KLayout, LVS against `circuit/jd_array.sp`, the planted layout fault and the row `array_step` on the extraction at every corner, with the array's ground and RFOUT in the QFN.

The long runs are kept under `runs/` with their logs. `runs/ground_sweep` and `runs/loadpull` come from the final circuits. `runs/toggle_full`, `runs/records`, `runs/mismatch300` and `runs/crossings` come from the circuits before the class-J network, the 1 kohm G2 bias resistor and the RFOUT damping, and were not made again: on those circuits the crossings met every row (least PAE 17.7 % at ss_hot_rc_low), the model was within 0.19 to 0.32 dB of the transistors' OP1dB, and sigma of the step was 0.056 dB over 300 samples at tt. `make crossings` now also runs ss, 85 C at 1.89 V (ss_hot_hv), where the output stage, limited by its current, has its lowest PAE; it has not been run yet. With the new network PAE at ss_hot is 17.2 %, so the ss_hot_rc_low and ss_hot_hv crossings may fall under 15 %.

## Commands

```
make          # installs the Python packages, draws the array and runs every bench at typical,
              # printing the table of rows (it exits non-zero while a row is missed at typical)
make layout   # draws jd_array into build/layout/jd_array.gds from Magic's device generators
make test     # what CI runs: pytest, the pending list, the layout, then signoff run on
              # signoff/jewel_drive.toml and signoff/jd_array.toml
make datasheet  # doc/datasheet.md and its plots from the last make test and the records under runs/
make ground_sweep  # at every corner: the package scaled 0.5 to 2 times, the via array, the on-die
                   # route, the pre-driver at its mean current at OP1dB, both loops
make loadpull   # the step into a VSWR 2:1 load at twelve phases, every corner
make toggle_full  # RANGE toggled at full drive at ff_cold and ss_cold: supply, bias and stress
make records    # the model's curves, IMD3 and cascade at every corner, each beside the whole driver on transistors
make crossings  # sparam, p1db, both loops, startup and quiescent at four corner crossings
make mismatch100  # the step under mismatch at ss_hot, 100 samples, and its 3-sigma edges
make mismatch300  # the step under mismatch at tt, 300 samples
```

`python3 layout/plot_layout.py` remakes `doc/jd_array.png` from the GDS.

`make tables` remakes the gm/ID and fT tables under `tables/` from ngspice sweeps (`tools/gmid.py`).

The project needs ngspice, Magic, Netgen and KLayout, the sky130A PDK under `PDK_ROOT`, Python 3 with the packages in `requirements.txt` (numpy, scikit-rf, scipy, pytest, matplotlib, pillow, gdstk), and `signoff`, the sign-off tool that the project needs for its checks. `signoff run` simulates the benches at every corner, compares the figures with the locked limits in `signoff/jewel_drive.limits.toml` and `signoff/jd_array.limits.toml`, and plants the faults under `tests/faults/`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints and which also names the parts that are not built yet.

## Files

| folder | contents |
|---|---|
| `circuit/` | one SPICE subcircuit a file, with the reason for each size beside the device |
| `layout/` | the gdstk script that draws `jd_array` and the script that plots it |
| `benches/` | ngspice testbenches and their Python post-processing |
| `jdmeas/` | measurement code: OP1dB, gain step, PAE, K, mu, tones of transients, loop gain |
| `jdmodel/` | the behavioural model, its block simulations (`benches/model/`) and the model bench |
| `tests/` | pytest tests of `jdmeas`, `jdmodel` and the datasheet scripts, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `tools/`, `tables/` | gm/ID and fT sweeps and their tables, the datasheet and its plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | results of the long runs |
| `doc/`, `notes/` | datasheet, architecture, design review and design failures |
