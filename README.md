# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It gives at least 12 dB of gain in two ranges 12 dB apart, selected by the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage is a class-J array of sixteen cascode cells with capacitive harmonic termination, biased deep in class AB, and its load is Ropt (1 + j) with Ropt near 20 ohm. The array is drawn (`layout/jd_array.py`, jd_array.area_um2 = 18830 um2, 178.2 x 105.7 um) and every row of the whole driver is simulated on its extraction. The other blocks are hand-written SPICE on the PDK's devices with estimated wire loads between blocks. The driver sits in a 16-lead 3 x 3 mm QFN with an exposed paddle, modelled in `benches/jd_package.inc` and used by every testbench: the RF bonds are part of the input match and the output network, and the order of the ground downbonds holds the gain step (see the architecture page, section Grounds and package). A Python model (`jdmodel/`) is composed at each corner from simulations of three blocks cut at G1 and G2, and carries the two-tone IMD3 and noise records. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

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

The figures below come from one `signoff run signoff/jewel_drive.toml` and one `signoff run signoff/jd_array.toml` on the working tree of the last commit but one, with `jd_array` from its drawing, extracted with capacitance, and the other blocks as schematics, every bench in the QFN. That run also makes the 30-sample mismatch run at tt and plants the faults. In that run the `function` bench read its first gain 20 ns before a RANGE edge at 900 ns, and its start-up check failed at ss_hot and ss_cold (the output was still settling 59 and 68 ns before the first window), so the last commit moves the edges to 1050 and 1150 ns. The function figures at every corner below come from `signoff sim signoff/jewel_drive.toml function` on the last commit. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C).

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| S21, high range, 1.9 to 2.1 GHz | at least 12 dB | 14.09 dB (18.77 at most) | ss_hot, 1.9 GHz | extracted array | met |
| gain step, 1.9 to 2.1 GHz | 11.4 to 12.6 dB | 11.91 to 12.09 dB | ss_hot 2.1 GHz, ff_cold | extracted array | met |
| gain step under mismatch, sigma at 2.0 GHz, 30 samples | at most 0.1333 dB | 0.057 dB | tt | extracted array | met |
| OP1dB, high range, 2.0 GHz | at least 8 dBm | 12.07 dBm (14.34 at tt) | ss_hot | extracted array | met |
| PAE at OP1dB | at least 15 % | 22.8 % | ss_hot | extracted array | met |
| Rollett K, 0.1 to 6 GHz, both ranges, idle and raised bias | above 1 | 1.25 | ff_cold | extracted array | met |
| quiescent supply power, high range | at most 40 mW | 17.3 mW | tt | extracted array | met |
| bias start-up after a 1 us and a 1 ms ramp | at most 10 us | 0 us | all corners | extracted array | met |
| pre-driver loop phase margin, every unity crossing | at least 45 deg | 79.4 deg | ff_cold | extracted array | met |
| jd_stab loop gain, 0.1 to 6 GHz | at most -6 dB | -19.9 dB | ff_cold | extracted array | met |
| S11, both ranges (stretch) | at most -10 dB | -7.80 dB (-12.9 at tt) | ss_hot | extracted array | missed, on the pending list |
| model OP1dB against the transistors, at typical | at most 0.5 dB | 0.19 dB (0.24 at ss_hot, outside the row) | tt | model | met |
| model gain step (the project's own row, `model_ss`) | 11.4 to 12.6 dB | 11.92 to 12.19 dB | ss_hot, ff_cold | model | met |
| IMD3 at 2 dBm per tone (stretch) | at most -30 dBc | -19.0 dBc (-21.4 at tt) | ss_cold | model | missed, on the pending list |
| array step, array alone | 11.4 to 12.6 dB | 11.95 to 12.18 dB | ss_hot, ff_cold | extracted array | met |

The transient gain of the whole driver from power-up (`function`, rows function_tt and function, at least 12 dB), from `signoff sim signoff/jewel_drive.toml function` at the four corners on the last commit, is at least 15.82 dB (ss_hot) and 16.95 dB at tt, extracted array, and every corner passed the start-up check. The step that this bench prints (12.2 to 12.8 dB) is read 100 ns after each RANGE edge, before G2 has settled, and is not a row. Each corner took about 18 minutes with the four corners side by side.

The step is held at every corner by the package rather than by the cells. With the ground downbonds of `benches/jd_package.inc` scaled from 0.5 to 2 times (`make ground_sweep`, `runs/ground_sweep`) the step stays within 11.85 to 12.25 dB at tt and ss_hot, with K at least 1.01 (tt, twice the package) and mu at least 1.002. The paddle's via array from 15 to 100 pH gives 11.85 to 12.28 dB with K at least 1.13, and the pre-driver loop keeps at least 79.6 deg of phase margin with the package at 0.5 and 2 times at ss_hot and ff_cold. Into a PA input at VSWR 2:1, twelve phases (`make loadpull`, `runs/loadpull`), the step is 11.76 to 12.18 dB at tt and 11.75 to 12.12 dB at ss_hot. Under mismatch at ss_hot, where the step lies closest to its window (`make mismatch100`, 100 samples, `runs/mismatch100`), sigma is 0.058 dB at 2.1 GHz and the 3-sigma edges are 11.73 and 12.08 dB. All of these are from the extracted array.

The class-J load on the extracted array at tt (`classj`) is still short of its second-harmonic reactance and stays on the pending list, and `p1db` prints V2/V1 at OP1dB of 0.23 at tt and 0.29 at ff_cold. Up to 6 dB past OP1dB at ff_cold (`p1db`), the array's nfet_01v8 devices peak at 1.63 V Vgs, the cascodes and C_H at 2.83 V and the series MIM at 2.78 V, within their ratings (1.95, 5.5 and 5.0 V).

The plots under `doc/` were made from this run (`tools/datasheet_plots.py`), but `doc/datasheet.md` was not, because `make datasheet` needs the function figures of the same run. It still describes the driver on 0.15 nH ground bonds, and will be made again from the next whole run.

The model bench (`model`, `python3 -m jdmodel.bench`) simulates the input match, the pre-driver, and the array with its output network as three blocks through the corner's netlists, each block with its share of the package, composes them, and runs the whole driver's stepped drive on transistors beside them for the comparison. `model_ss` (`python3 -m jdmodel.small_signal`) runs only the same blocks' S-parameters and their cascade, and holds the model's gain step. The planted fault `switched_cell_on_vdd` is entered a second time against the model's step, so that a planted circuit fault moves a figure of the model.

`signoff run signoff/jd_array.toml` checks the drawn array alone: DRC in Magic and KLayout, LVS against `circuit/jd_array.sp`, the planted layout fault and the row `array_step` on the extraction at every corner, with the array's ground and RFOUT in the QFN.

The long runs are kept under `runs/` with their logs. `make mismatch300` was last run two tunings before the package (sigma 0.057 dB at tt) and was not run again on these circuits. `make records`, `make toggle_full` and `make crossings` were also not run again on the package, so `runs/records`, `runs/toggle_full` and `runs/crossings` hold the results on 0.15 nH bonds.

## Commands

```
make          # installs the Python packages, draws the array and runs every bench at typical,
              # printing the table of rows (it exits non-zero while a row is missed at typical)
make layout   # draws jd_array into build/layout/jd_array.gds from Magic's device generators
make test     # what CI runs: pytest, the pending list, the layout, then signoff run on
              # signoff/jewel_drive.toml and signoff/jd_array.toml
make datasheet  # doc/datasheet.md and its plots from the last make test and make toggle_full
make ground_sweep  # the package scaled 0.5 to 2 times, the via array, the pre-driver loop
make loadpull   # the step into a VSWR 2:1 load at twelve phases, tt and ss_hot
make mismatch100  # the step under mismatch at ss_hot, 100 samples, and its 3-sigma edges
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
