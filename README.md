# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It gives at least 12 dB of gain in two ranges 12 dB apart, selected by the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage is a class-J array of sixteen cascode cells with capacitive harmonic termination, biased deep in class AB, and its load is Ropt (1 + j) with Ropt near 20 ohm. The array is drawn (`layout/jd_array.py`, jd_array.area_um2 = 18830 um2, 178.2 x 105.7 um) and every row of the whole driver is simulated on its extraction. The other blocks are hand-written SPICE on the PDK's devices with estimated wire loads between blocks. The driver sits in a 16-lead 3 x 3 mm QFN with an exposed paddle, modelled in `benches/jd_package.inc` and used by every testbench: the RF bonds are part of the input match and the output network, the order of the ground downbonds holds the gain step, and four more VSSO downbonds on the edge beside the array keep the driver stable with the package's inductance doubled (see the architecture page, section Grounds and package). A Python model (`jdmodel/`) is composed at each corner from simulations of three blocks cut at G1 and G2, and carries the two-tone IMD3 and noise records. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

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

The figures below come from one `.ci/run` (`make test`: `signoff run signoff/jewel_drive.toml` and `signoff run signoff/jd_array.toml`) on a fresh clone of commit 86cbc2f with an empty HOME, with `jd_array` from its drawing, extracted with capacitance, and the other blocks as schematics, every bench in the QFN. That run also makes the 30-sample mismatch run at tt and plants the faults. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). Rows marked "own" are the project's rows in `signoff/jewel_drive.toml`, beside the locked ones.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| S21, high range, 1.9 to 2.1 GHz | at least 12 dB | 14.12 dB (18.83 at most) | ss_hot, 1.9 GHz | extracted array | met |
| gain step, 1.9 to 2.1 GHz | 11.4 to 12.6 dB | 11.92 to 12.10 dB | ss_hot 2.1 GHz, ff_cold | extracted array | met |
| gain step under mismatch, sigma at 2.0 GHz, 30 samples | at most 0.1333 dB | 0.050 dB | tt | extracted array | met |
| OP1dB, high range, 2.0 GHz | at least 8 dBm | 11.39 dBm (14.07 at tt) | ss_hot | extracted array | met |
| PAE at OP1dB | at least 15 % | 21.2 % | ss_hot | extracted array | met |
| Rollett K, 0.1 to 6 GHz, both ranges, idle and raised bias | above 1 | 1.38 | ff_cold | extracted array | met |
| K and mu, 0.1 to 15 GHz (own) | above 1 | K 1.175, mu 1.0015 | ff_cold | extracted array | met |
| quiescent supply power, high range | at most 40 mW | 17.3 mW | tt | extracted array | met |
| bias start-up after a 1 us and a 1 ms ramp | at most 10 us | 0 us | all corners | extracted array | met |
| transient gain from power-up, high range (`function`) | at least 12 dB | 15.72 dB (16.98 at tt) | ss_hot | extracted array | met |
| settled transient step (`toggle`, own) | 11.4 to 12.6 dB | 11.89 to 12.19 dB | ff_cold, ss_cold | extracted array | met |
| settling after a RANGE edge to 0.1 dB (`toggle`, own) | at most 1 us | 284 ns | ss_hot, rising edge | extracted array | met |
| pre-driver loop phase margin, every unity crossing | at least 45 deg | 79.3 deg | ff_cold | extracted array | met |
| jd_stab loop gain, 0.1 to 6 GHz and to 15 GHz (own) | at most -6 dB | -20.1 dB | ff_cold | extracted array | met |
| S11, both ranges (stretch) | at most -10 dB | -7.00 dB (-11.44 at tt) | ss_hot | extracted array | missed, on the pending list |
| model OP1dB against the transistors, at typical | at most 0.5 dB | 0.22 dB | tt | model | met |
| model gain step (own, `model_ss`) | 11.4 to 12.6 dB | 11.92 to 12.19 dB | ss_hot, ff_cold | model | met |
| IMD3 at 2 dBm per tone (stretch) | at most -30 dBc | -19.2 dBc (-21.5 at tt) | ss_cold | model | missed, on the pending list |

The settled step and the settling come from the `toggle` bench, which starts from the operating point with a 2.0 GHz tone at -20 dBm and holds each range for 1.1 us, so that any settling time up to the 1 us limit can be read. Per corner, the step is 11.96 and 12.07 dB at tt (falling and rising edge), 12.07 and 12.08 dB at ss_hot, 12.18 and 12.19 dB at ss_cold and 11.90 and 11.89 dB at ff_cold, and the output is within 0.1 dB of its settled value 207 and 159 ns after the edges at tt, 230 and 284 ns at ss_hot, 200 and 235 ns at ss_cold and 157 and 179 ns at ff_cold. The bench runs at ngspice's default reltol, which at tt read the step within 0.02 dB of a run at the project's 1e-4 in half the time. The planted fault `vcas_sw_decoupling_oversized` (1.6 nF on VCAS_SW instead of 16 pF) leaves the output unsettled 1.1 us after at least one edge at every corner, so `toggle_settle` reads at least 1.1 us, while the small-signal step moves by only 0.2 dB. `function` reads the low range only about 80 ns after its edge and now prints the high range's gain alone.

The driver is stable with the package's spread. With every inductance of `benches/jd_package.inc` scaled from 0.5 to 2 times at every corner (`make ground_sweep`, `runs/ground_sweep`), K and mu stay above 1 from 0.1 to 15 GHz in both ranges, idle and with the array's raised bias: K is least at ff_cold with twice the package (1.039, at 15 GHz and near 2.1 GHz), mu at least 1.0015, and the step stays within 11.86 to 12.32 dB. The on-die route to the second edge's bonds from 0.1 to 0.7 nH keeps K at least 1.17, and the paddle's via array from 15 to 100 pH at least 1.04. The pre-driver loop keeps at least 79 deg of phase margin with the package at 0.5 and 2 times, and at ss_hot and ss_cold with twice the package its loop gain stays under 0 dB, so it has no crossing. One case is open: with the pre-driver also raised to its mean current at OP1dB (about 9 mA), K is 0.743 near 2.9 GHz at ff_cold and 0.994 at tt with the package doubled, though at least 1.13 on the modelled package. A larger cascode gate resistor damps it at the cost of OP1dB, so it is on the pending list for the large-signal work.

Into a PA input at VSWR 2:1, twelve phases at every corner (`make loadpull`, `runs/loadpull`), the step is 11.79 to 12.18 dB at tt, 11.77 to 12.12 dB at ss_hot, 11.91 to 12.18 dB at ss_cold and 11.75 to 12.27 dB at ff_cold, and the high range keeps at least 11.85 dB of gain (ss_hot). With RANGE toggled at full drive on the package (`make toggle_full`, `runs/toggle_full`, 400 ns for the bias to settle before the first edge), the die's supply reads 1.883 V at ff_cold and 1.705 V at ss_cold, and dips by 72 mV at ff_cold and by 40 and 21 mV at ss_cold at the edges. The dips are the RF ripple of the high range: averaged over one period the supply stays within 10 mV at every edge. Through the toggle VDDP moves by at most 11.6 mV, VBN by 4.5 mV, VBP by 0.5 mV and G2 by 7.1 mV. The closest device to its rating is the array's CS gate, at 1.68 V against 1.95 V at ff_cold. All of these are from the extracted array.

The first `.ci/run` of this state (commit 86cbc2f) took 2858 s on 8 cores, with `make toggle_full` on two of the cores for its first 40 minutes, and failed only because the planted toggle fault left `toggle_settle` without a value instead of failing it. The spec stage took 1803 s of that and the faults about 15 minutes, the toggle fault's four corners the longest of them. The second run, on commit 07aba97, which gives the lower bound, passed (SIGNOFF PASS on both configurations) in 3743 s, beside `make records` and the 300-sample mismatch run, so its time is no measure of the run alone. Its figures agree with the table above. `doc/datasheet.md` and the plots under `doc/` were made by `make datasheet` from that second run and the records under `runs/`.

The model bench (`model`, `python3 -m jdmodel.bench`) simulates the input match, the pre-driver, and the array with its output network as three blocks through the corner's netlists, each block with its share of the package, composes them, and runs the whole driver's stepped drive on transistors beside them for the comparison. `model_ss` (`python3 -m jdmodel.small_signal`) runs only the same blocks' S-parameters and their cascade, and holds the model's gain step. The planted fault `switched_cell_on_vdd` is entered a second time against the model's step, so that a planted circuit fault moves a figure of the model.

`signoff run signoff/jd_array.toml` checks the drawn array alone: DRC in Magic and KLayout, LVS against `circuit/jd_array.sp`, the planted layout fault and the row `array_step` on the extraction at every corner, with the array's ground and RFOUT in the QFN.

The long runs are kept under `runs/` with their logs. `runs/ground_sweep`, `runs/loadpull` and `runs/toggle_full` come from the final circuits. `make mismatch300`, `make records` and `make crossings` were first run on the design with 160 ohm on the cascode gate and 2.0 kohm in `jd_stab`; at the ss_hot_rc_low crossing its PAE was 14.8 %, the reason for going back to 58 ohm and 4.3 kohm. `make records` was made again on the final circuits beside the second `.ci/run` and gives the same model figures as that run (model OP1dB within 0.19 to 0.32 dB of the transistors at every corner, IMD3 -21.5 dBc at tt and -19.2 dBc at ss_cold). `make mismatch300` was also made again on the final circuits: sigma of the step at 2.0 GHz is 0.056 dB in 300 samples at tt. `make crossings` was made again on the final circuits (`runs/crossings`, schematic blocks with the extracted array in the QFN): every row is met at ff_hot, ss_hot_rc_low and ff_cold_rc_high. The least figures are OP1dB 10.80 dBm and PAE 17.7 % at ss_hot_rc_low, K(0.1 to 6 GHz) 1.51 and K(0.1 to 15 GHz) 1.19, mu 1.0015, the step 11.95 to 12.14 dB, pre-driver phase margin 82.6 deg and stab loop at most -21.8 dB. S11 is -8.52 dB at ff_cold_rc_high, so the stretch row is missed there too.

## Commands

```
make          # installs the Python packages, draws the array and runs every bench at typical,
              # printing the table of rows (it exits non-zero while a row is missed at typical)
make layout   # draws jd_array into build/layout/jd_array.gds from Magic's device generators
make test     # what CI runs: pytest, the pending list, the layout, then signoff run on
              # signoff/jewel_drive.toml and signoff/jd_array.toml
make datasheet  # doc/datasheet.md and its plots from the last make test and make toggle_full
make ground_sweep  # at every corner: the package scaled 0.5 to 2 times, the via array, the on-die
                   # route, the pre-driver at its mean current at OP1dB, both loops
make loadpull   # the step into a VSWR 2:1 load at twelve phases, every corner
make toggle_full  # RANGE toggled at full drive at ff_cold and ss_cold: supply, bias and stress
make records    # the model's curves, IMD3 and cascade at every corner, beside the transistors
make crossings  # sparam, p1db, both loops, startup and quiescent at three corner crossings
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
