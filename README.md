# jewel-drive

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the 50 ohm input of an external PA. It gives at least 12 dB of gain in two ranges 12 dB apart, selected by the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage is a class-J array of sixteen cascode cells with capacitive harmonic termination, biased deep in class AB, and its load is Ropt (1 + j) with Ropt near 20 ohm. The array is drawn (`layout/jd_array.py`, jd_array.area_um2 = 18830 um2, 178.2 x 105.7 um) and every row of the whole driver is simulated on its extraction. The other blocks are hand-written SPICE on the PDK's devices with estimated wire loads between blocks. A Python model (`jdmodel/`) is composed at each corner from simulations of three blocks cut at G1 and G2, and carries the two-tone IMD3 and noise records. The datasheet is [`doc/datasheet.md`](doc/datasheet.md).

```
 RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
 50 ohm   15 ohm pad,      CS + cascode,     CS gates shared,       choke, 2 f0 trap,   50 ohm
          band-pass L      Rf + MIM,         cells 1-4 always on,   series MIM          PA input
          match            tuned load        cells 5-16 on RANGE
                      VBP -^                 ^- VBN                 DRN -> jd_stab (R + C) -> G2
 jd_bias: constant-gm core + start-up -> VBN, VBP     jd_rsw: RANGE -> VCAS_SW (cascode gates 5-16)
 grounds: VSS (input, pre-driver, bias) and VSSO (array, output network, decoupling), one bond each
```

![jd_array as drawn](doc/jd_array.png)

The blocks, their ports and the changes from the original plan are described in `doc/architecture.rst`. The review findings and the runs that cover them are in `doc/design_review.rst`, and the failures met on the way are in `notes/failures.md`.

## Results

The figures below come from one `make test` run (`signoff run` on both configurations) on the circuits of this commit, with `jd_array` from its drawing, extracted with capacitance, and the other blocks as schematics. That run also makes the 30-sample mismatch run at tt and plants the faults. The class-J figures come from `signoff sim signoff/jewel_drive.toml classj --corner tt` on the same circuits. Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). The assembly is VDD through 1 nH, and VSS and VSSO each through 0.15 nH, all with a Q of 10.

| row | limit | worst | where | from | status |
|---|---|---|---|---|---|
| S21, high range, 1.9 to 2.1 GHz | at least 12 dB | 13.85 dB (17.91 at most) | ss_hot, 1.9 GHz | extracted array | met |
| gain step, 1.9 to 2.1 GHz | 11.4 to 12.6 dB | 11.53 to 12.04 dB | ss_hot 2.1 GHz, ff_cold 1.9 GHz | extracted array | met |
| OP1dB, high range, 2.0 GHz | at least 8 dBm | 11.36 dBm (13.70 at tt) | ss_hot | extracted array | met |
| PAE at OP1dB | at least 15 % | 20.9 % (26.5 at tt) | ss_hot | extracted array | met |
| Rollett K, 0.1 to 6 GHz, both ranges, idle and raised bias | above 1 | 2.22 | ff_cold, high range, raised bias | extracted array | met |
| quiescent supply power, high range | at most 40 mW | 17.2 mW | tt | extracted array | met |
| transient gain, whole driver from power-up, at typical | at least 12 dB | 16.35 dB | tt | extracted array | met |
| transient gain, whole driver from power-up | at least 12 dB | 15.35 dB | ss_hot | extracted array | met |
| bias start-up after a 1 us and a 1 ms ramp | at most 10 us | 0 us | all corners | extracted array | met |
| pre-driver loop phase margin, every unity crossing | at least 45 deg | 84.7 deg | ff_cold, low range | extracted array | met |
| jd_stab loop gain, 0.1 to 6 GHz | at most -6 dB | -23.4 dB | ff_cold, high range, raised bias | extracted array | met |
| S11, both ranges (stretch) | at most -10 dB | -8.81 dB (-15.2 at tt) | ss_hot | extracted array | missed, on the pending list |
| model OP1dB against the whole driver on transistors, at typical | at most 0.5 dB | 0.29 dB (0.44 at ss_hot, outside the row) | tt | model | met |
| model gain step, 1.9 to 2.1 GHz (the project's own row) | 11.4 to 12.6 dB | 11.84 to 12.11 dB | ss_hot, ff_cold | model | met |
| IMD3 at 2 dBm per tone (stretch) | at most -30 dBc | -19.5 dBc (-21.8 at tt) | ss_cold | model | missed, on the pending list |
| array step, array alone (`signoff run signoff/jd_array.toml`) | 11.4 to 12.6 dB | 11.91 to 12.17 dB | ff_cold at most | extracted array | met |

The class-J load on the extracted array at tt (`classj`) is 23.6 + j16.9 ohm at 2.0 GHz and 1.42 - j16.8 ohm at 4.0 GHz. The real part at 2 f0 is 0.07 Ropt, within the 0.1 Ropt that the specification's load allows, but the reactance is 0.83 Ropt against 1.18 Ropt, because the drawn wiring adds drain capacitance, and it stays on the pending list. Up to 6 dB past OP1dB at ff_cold (`p1db`), the array's nfet_01v8 devices peak at 1.59 V Vgs, the cascodes at 2.70 V Vdg, C_H at 2.70 V and the series MIM at 2.09 V, all within their ratings (1.95, 5.5 and 5.0 V), and so is every pre-driver device. With RANGE toggled at 6 dB past the input 1 dB point at ff_cold (`make toggle_full`), the CS Vgs peaks at 1.71 V and the switched cascodes at 2.87 V Vdg, and VDD dips by 70 mV at each edge. The datasheet has the table of every device and MIM with its margin.

The model bench (`model`, `python3 -m jdmodel.bench`) simulates the input match, the pre-driver, and the array with its output network as three blocks through the corner's netlists, composes them, and runs the whole driver's stepped drive on transistors beside them for the comparison. Each block is driven from the Thevenin source of the one before it at 2.0 GHz, with the DC block of that source taken from the circuit's own output impedance at 10 MHz, and each block draws the other's idle current through the package. The model's OP1dB is within 0.29 dB of the transistors at tt and 0.44 dB at ss_hot, its small-signal S21 within 0.25 dB of the whole driver's S-parameters in both ranges, and its gain within 1.5 dB over the whole sweep (largest in the expansion near -10 dBm). The planted fault `switched_cell_on_vdd` is entered a second time against the model's step (`model_step`), so that a planted circuit fault moves a figure of the model.

`signoff run signoff/jd_array.toml` checks the drawn array alone: DRC in Magic and KLayout, LVS against `circuit/jd_array.sp`, the planted layout fault (a cascode gate of an always-on cell strapped onto VCAS_SW, which LVS must catch) and the row `array_step` on the extraction at every corner.

The long runs are kept under `runs/` with their logs. `make mismatch300` (the step's sigma over 300 samples at tt) was run with the extracted array two tunings earlier (C_H 5.6 um, 1.35 nH choke): sigma 0.057 dB at 2.0 GHz (3-sigma 0.17 dB). `make ground_sweep` sweeps the two ground bonds together (0.15 to 1 nH) and then the VDD bond (0.5 to 3 nH) at tt. With 0.3 nH on the grounds the step falls to 11.28 dB at 2.1 GHz, and with 0.5 nH to 10.98 dB with K at 1.03, while 3 nH on VDD moves the step by less than 0.1 dB. The grounds' 0.15 nH is therefore a limit of the assembly. `make records` runs the model bench at every corner and keeps its AM-AM and AM-PM curves, its IMD3 sweep against output power per tone, the small-signal cascade and the model's parameters under `runs/records/`. `make crossings` runs sparam, p1db, predrv_loop, stab_loop, startup and quiescent at three corners that cross the specification's ranges, defined in `runs/crossings.toml`: ff at 1.71 V and 85 C, ss with low passives at 1.71 V and 85 C, and ff with high passives at 1.89 V and -40 C. It keeps each run's table, values and log under `runs/crossings/`, with all the tables in `runs/crossings/table.md`, and exits non-zero when any run fails. Every row was met at the three crossings. With the 1.21 nH choke, PAE with slow transistors and low passives at 1.71 V and 85 C was 13.55 % at an OP1dB of 9.60 dBm, because the low MIM capacitance moved the drain resonance up. With the 1.30 nH choke it is 16.2 % at 10.24 dBm (ff at 1.71 V and 85 C gives 23.4 %, ff with high passives 33.7 %).

## Commands

```
make          # installs the Python packages, draws the array and runs every bench at typical,
              # printing the table of rows (it exits non-zero while a row is missed at typical)
make layout   # draws jd_array into build/layout/jd_array.gds from Magic's device generators
make test     # what CI runs: pytest, the pending list, the layout, then signoff run on
              # signoff/jewel_drive.toml and signoff/jd_array.toml
make datasheet  # doc/datasheet.md and its plots from the last make test and make toggle_full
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
