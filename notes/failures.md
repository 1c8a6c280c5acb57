# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix (or the state it was left in). Figures are from schematic runs of the named bench through `signoff sim signoff/jewel_drive.toml BENCH`, on the circuit of that moment, at the typical corner unless a corner is named.

## Pre-driver gain far too low at first

The first pre-driver device (nfet_01v8, 32 um, L 0.15) at 4 mA sat at 125 uA/um, where the gm/ID table gives only 3.6 /V, so S21 was about 1 dB. Fix: 96 um at about 42 uA/um (gm/ID near 8), later 192 um.

## Tanks tuned to 2.5 GHz

S21 peaked at 2.5 GHz and S11 was centred near 2.35 GHz, because the tuned load and the input match had been sized before the array's gate capacitance was known. Fix: the G2 bus capacitance was measured (`sparam` prints cg2_hi_pf and cg2_lo_pf), the tuned load was resized, and the input pi section was solved again from the S11 that `sparam` writes. This was needed again after each change of the array or pre-driver devices.

## K under 1 near 3.5 GHz

With a low-pass pi output network (series inductor, shunt MIM at RFOUT, DC block), K fell to 0.52 at 3.45 GHz at idle and below zero with the raised bias. Grounding the input match or the output network to an ideal ground brought K back above 2, so the path is the 0.15 nH VSS bond wire: the shunt MIM at RFOUT returns its current through it, and the bounce couples into both ports. Stronger RC feedback in `jd_stab` (15 kohm down to 1.3 kohm) only moved K from 0.52 to 0.73. Fix: an output branch with no shunt element (series inductor and series MIM, which is also the DC block). Later, with a larger pre-driver DC block, K with the raised bias fell to 0.915 at ss_cold, and the lower gain described under the gain step brought it back to 1.22. K is now at least 1.22 at every corner.

## Gain step 0.5 to 0.9 dB wide

The step came out near 12.9 dB. Splitting the chain showed the array itself within 0.05 dB of 12.04 dB, and the excess already at G1. Two paths feed the output current back to the input in the high range only. The choke's RF current flowed through VDD into the pre-driver's tuned load, and the VSS bond wire carries the load current back to the chip. Fixes: the pre-driver now runs from VDDP, a 12 ohm and 20 pF filter, and the VDD decoupling was raised to 100 pF. About 0.5 dB remained from the VSS bond wire (an ideal VSS gives 12.13 to 12.16 dB), and the RC feedback of `jd_stab` was set to offset part of it. That left 12.79 dB at ff_cold, 2.1 GHz, where the gain was highest (20.7 dB). The feedback through the bond wire grows with the gain, so the pre-driver's input termination was lowered from 280 to 140 ohm and the input match solved again. S21 fell by about 2.5 dB, and the step is now 11.50 to 12.47 dB over all corners and frequencies. The ground sweep (`make ground_sweep`) shows the step rising well past 12.6 dB at 0.5 nH and 1 nH, so the bond wire matters more here than the degeneration that the plan budgeted, and 0.15 nH is a limit of the assembly.

## Array step narrowed by the VSS bond wire

With the stronger cells, the array alone gave a step of only 11.35 dB at typical and 11.11 dB at ss_hot when its G2 drive was referenced to the board's ground (scratch bench, G2 from 50 ohm, the network into 50 ohm). The same bench with an ideal VSS gave 11.89 dB, and removing the RC feedback moved it by 0.05 dB, so the 0.15 nH VSS bond wire took about 0.54 dB off the high range. The load current returns through that wire, and a drive referenced to the board adds the bounce to every cell's Vgs. On the chip, G2 is driven by the pre-driver, whose tank and decoupling return to the chip's VSS. With the G2 source returned to the chip-side VSS, as the pre-driver is, the array's step is 11.71 to 12.05 dB over the four corners at 2.0 GHz, with a mismatch sigma of 0.047 dB over 30 samples at tt. The whole-driver `sparam` bench keeps the board-referenced 50 ohm source at RFIN, so the bond wire's effect through the pre-driver is still judged there.

## Feedback capacitor shorted by a node name

After FB was added as a port of `jd_predrv`, the internal node `fb` and the port `FB` became one node, because ngspice does not tell case apart. Rf then tied the drain to G1 at DC, G1 sat at 1.48 V and the gain fell to -12 dB. Fix: the internal node is now `rfmid`.

## Output compression far below 8 dBm

This is the main open item. Recorded attempts, each at typical with `p1db`:

1. Array of 16 cells of 24/0.3 and 100/0.5, pre-driver of 96/0.15 at about 3 mA: OP1dB -1.8 dBm. The G2 swing stopped at 0.34 V, so the pre-driver compressed first. Driving G2 from an ideal source showed that this array alone saturates at 9.3 dBm.
2. Cells widened to 36/0.3 and 150/0.5 (array alone: 10.8 dBm saturated), damping resistor removed, pre-driver 6 mA with a 200 um cascode: OP1dB 5.7 dBm, but the gain rose to 20 dB and K fell under 1 with the raised bias.
3. Pre-driver degeneration (23 and 44 ohm) to trade gain for input range: OP1dB 3.7 and 2.9 dBm, because the drop across the resistor took the headroom that the cascode needed.
4. Pre-driver 192/0.15 under a 400 um cascode, 17 ohm degeneration, weak feedback (about 5 kohm), a 280 ohm input termination to the decoupled VBP and 440 ohm of damping: OP1dB 6.4 dBm at typical, 1.9 dBm at ss_hot and 10.1 dBm at ff_cold. Raising the pre-driver to 9 mA did not move the point at which G2 stops growing (about 0.55 V), so the limit is not the bias current alone.
5. A transient at fixed drive showed the pre-driver drain swinging 0.77 V while G2 swung 0.56 V: the 3.2 pF DC block and the 1.33 pF of G2 formed a divider. With a 12 pF block, OP1dB is 7.89 dBm at typical, 7.18 dBm at ss_cold and 11.2 dBm at ff_cold, but still 3.85 dBm at ss_hot (final circuit).
6. Cells widened to 48/0.3 and 200/0.5, with C_H trimmed to keep the drain capacitance and the tuned load retuned: OP1dB 8.16 dBm at typical but 4.06 dBm at ss_hot, while S21 at ss_hot fell to 11.5 dB. Not kept.

Cause, as far as it is understood: the G2 bus needs about 0.6 V of swing for the array to reach its rated current. The pre-driver's output conductance at G2 is about 13 mS (77 ohm), of which the feedback resistor accounts for about 5 mS and the damping resistor for about 5 mS, so the pre-driver compresses early. At ss_hot the array itself is weak as well: with 0.6 V on G2 the drain swing reaches only 1.09 V. A lower Ropt with more cell current, or a series branch with less loss than the 10 nH inductor (1.9 dB for the whole network), is the next step. The row stays in the pending list with its best figure. The corner crossings (`make crossings`) are harder still: OP1dB is 0.15 dBm with slow transistors and low passives at 1.71 V and 85 C, and 6.4 dBm with fast transistors at the same supply and temperature.

### How the first cut compressed at ss_hot

One period of the `p1db` waveforms at the 1 dB point (available input -10 dBm, OP1dB 3.85 dBm) on the landed first cut, at ss_hot, read from `p1db.txt`:

| node | minimum | maximum | mean |
|---|---|---|---|
| G2 | 0.32 V | 1.11 V | 0.75 V |
| x of cell 1 (cascode source) | 0.46 V | 0.83 V | 0.64 V |
| DRN | 0.96 V | 2.62 V | 1.65 V |
| choke current | -11 mA | 36 mA | 11.5 mA |

At the current peak G2 sits at 1.1 V while x has fallen to 0.46 V, because the thick-oxide cascode needs about 1.25 V of Vgs at that current with its gate on VDD (1.71 V). The 36/0.3 CS device is then in triode and its transconductance collapses. The drain itself still has 0.96 V at its minimum, so the first cut compressed in the CS device under the cascode and not at the drain's knee. The drain swing was only 0.83 V in amplitude, and the array's small-signal gain already fell before G2 reached 0.6 V. Driven from an ideal source on G2 (scratch bench, the array with its network into 50 ohm), the array alone gave 7.2 dBm at 1 dB and 8.8 dBm saturated, with 27 % drain efficiency. The output network lost 1.9 dB, mostly in the 10 nH series inductor.

The fix that followed is to make the CS device wide enough to carry the peak current in triode at about 0.3 V (60/0.3 per cell, from the nfet_01v8 table at Vds 0.3 V), to widen the cascode to 200/0.5, and to lower Ropt to about 19 ohm with a network of shunt choke, a series tank at 2 f0 and a series MIM, which allows about 2.9 pF at the drain.

## PAE under 15 %

PAE follows the compression point: 14.3 % at typical, 14.9 % at ss_cold and 8.3 % at ss_hot, 21.6 % at ff_cold where OP1dB is 11.2 dBm. The attempts above are also its attempts.

## G2 pulled down at full drive

The DC level of G2 fell by 70 mV at full drive. The RF on G2 reached the VBN replica diode through Rb and was rectified. Fix: a 2 pF MIM on VBN in `jd_array`.

## Pre-driver device in triode

With a 30 ohm supply filter and a 100 um cascode, the pre-driver's thin-oxide drain sat at 0.16 V above its source, so the device was in triode and carried less than the replica asked for. Fix: a 12 ohm filter and a wider cascode (300 um, later 400 um).

## ngspice wrs2p fails

`wrs2p` stops with "No Rbase vector given" in ngspice 45 here, which voids a signoff run. The `sparam` bench writes the four S-parameters with `wrdata` instead, and `jdmeas.spice.read_sparams` reads them.

## Second-harmonic load with too large a real part

On the first cut `classj` gave Z(2 f0) = 8.1 - j39.6 ohm at typical, a real part of 23 % of Ropt where the class-J load allows 10 %. The network alone, with the devices as ideal capacitors, gave 3.1 ohm, so most of the extra loss came from the cells at 4 GHz.

With the lower Ropt, the new network and a 4.1 pF MIM on VCAS_SW, the real part at typical is 3.09 ohm against Ropt = 17.9 ohm, or 17 %. The attempts, each with C_H and the choke solved again for Z(f0) = Ropt (1 + j) and Im Z(2 f0) = -(3 pi / 8) Ropt (scratch AC probe at DRN, tt):

1. VCAS_SW MIM 1.8 pF: the array's drain conductance at 4 GHz was 3.9 mS in the high range and 1.1 mS in the low range. The bus behind the switched cascodes' Cgd is the driver's on-resistance in parallel with the MIM, and its real part falls as 1 / C squared. With 4.1 pF the conductance fell to 2.8 mS and the real part to 3.09 ohm.
2. Series tank inductor 0.7, 1.0, 1.5 and 2.0 nH: the real part stayed between 0.168 and 0.185 Ropt, and the loss at f0 rose from 1.94 to 2.16 dB with the larger inductors. The tank was kept at 1.0 nH.
3. The sum by element at typical is the cells (2.8 mS, about 1.2 ohm), the choke (about 0.7 ohm), the tank's parallel resistance (about 0.8 ohm) and the RC feedback (0.1 ohm). The class-J conditions fix the choke at w L = 0.81 Ropt, and with Q = 10 the choke alone gives 0.043 Ropt at 2 f0 whatever Ropt is. The tank gives about 0.04 Ropt, so 0.1 Ropt would leave the sixteen cells under 0.02 Ropt, a third of what they give now.

The real part stays on the pending list with this cause.

## Bias current low at ss_cold

The constant-gm core sets gm by 1/R. At ss_cold, where the resistor corner is high and the temperature low, the core current is 27 % under typical (the other corners are within 3 %). This is the principle of the core, not a fault, but it lowers the array's idle current there.

## Pre-driver loop gain never reaches 0 dB

`predrv_loop` finds |T| at most -27.5 dB (high range) and -27.7 dB (low range) at typical, so the loop has no unity crossing and no phase margin to report. The row `predriver_pm` asks for a margin at each crossing and stays pending with this reason.

## Transient gain depends on the time step

At the default reltol the G2 bias moved by up to 8 mV under RF with the time step, and the low-range transient gain by 0.4 dB between 20 ps and 1 ps. Fix: `reltol=1e-4` for every simulation, in the `[spice]` section of the configuration. At that setting 10 ps and 5 ps steps agree within 0.03 dB.

## Range switch overstressed

In the high range the drain swing couples into VCAS_SW through the cascodes' Cgd. `p1db` showed VCAS_SW at 2.13 V at typical and 2.38 V at ff_cold, over the rating of the 1.8 V devices of the output inverter. Fix: that inverter is now built from g5v0d10v5 devices. Its edges are slower, and settle_ns in `function` rose from about 5 ns to 13 to 32 ns.

## K under 1 in band with the raised bias, after the stronger cells

With the 60 um cells, K with the raised bias fell to 0.83 at tt, 0.63 at ss_cold and 0.67 at ff_cold, all near 2.2 GHz in the high range (`sparam`, schematic). The raised bias lifts S21 to 26 dB, and S12 was -33 dB. With the VSS bond shortened to 0.01 nH, K rose to 13 or more, so the reverse path was again the shared bond: the array's current moved the pre-driver's source against RFIN. Stronger RC feedback in `jd_stab` (4.3 down to 2 kohm) moved K only from 0.63 to 0.69. A separate ground pin for the output stage (VSSO) with the pre-driver's VDDP decoupling still on VSS removed the path (K above 1.7) but degenerated the array, whose G2 drive was then referenced to the other ground, and the step fell to about 10.6 dB. Fix: VSSO for the array, jd_stab, the output network and the VDD and VDDP decoupling, VSS for the input match, the pre-driver and the bias, each on its own 0.15 nH bond. K is then above 30 at ss_hot, ss_cold and ff_cold with the old pre-driver.

## VCAS_SW not at RF ground

With 4.1 pF on VCAS_SW, the bus swung 1.46 to 1.92 V at full drive, with its low point at the current peak, so the twelve switched cells gave less current than the four on VDD. This was found by the second reading of the architecture (finding V1 in the design review). A scratch bench of the array alone at ss_hot (G2 driven through 12 pF, the network into 50 ohm) gave 11.6 dBm at a G2 amplitude of 1.18 V with the 4.1 pF and 12.6 dBm with 20 pF more on the bus, and `sparam` at ss_hot moved the step from 11.09 to 11.86 dB up to 11.78 to 12.29 dB. Fix: VCAS_SW is a port of `jd_array`, with nine 30 x 30 um MIMs (16 pF) beside the array on VSSO, about 20 pF in all. A RANGE edge now draws the bus charge from the 100 pF on VDD.

## Pre-driver loop gain far below 0 dB

The pre-driver's loop gain peaked at -27.5 dB because Rf (5.3 kohm) was large against the source resistance at G1, and the 140 ohm termination set the input. A shunt-feedback stage with a conjugately matched input has a return ratio of A / (A + 2), under 1 whatever the input network. Fix: Rf of 325 ohm and a 15 ohm series pad ahead of the match, which raises the source resistance that the loop sees at G1 while RFIN stays matched, so T = k A / (k + 1 + A) with k near 1.9. The 140 ohm termination is gone and G1 is biased through 10 kohm. The loop now crosses 0 dB at every corner (peak 1.3 to 6.5 dB).

## Pre-driver CS in triode

With the cascode gate on a divider near 1.25 V, d1 sat at 0.15 to 0.28 V at drive and G2 compressed at 0.35 V. Fix: the cascode gate on VDD and a 1000 um cascode, so that d1 idles at 0.5 to 0.7 V.

## K under 1 near 5 GHz from the pre-driver's drain trap

The pre-driver was first designed on the shared VSS bond, where the bond's feedback peaked near 2.8 GHz with the raised bias, and a series trap at D near 4.4 GHz cut that peak. On the split ground that trap made G2's source inductive above 4.4 GHz, and |S22| reached 0 dB near 5 GHz with the raised bias (K 0.27 at tt, -0.14 at ss_cold). Fix: the trap was removed and the tuned load raised from 3.56 to 4.0 nH. K is then at least 1.9 at every corner.

## Replica ratio drifting between model bins

With 5 um fingers on the VBP replica against 4 um on the pre-driver device, the current ratio moved from 27 to 35 across corners, because the two widths fall in different model bins. Fix: equal finger width (8/0.15 in two 4 um fingers).

## Drawing script from the older cell sizes

With nf = 20 the cascode ends on a source strip, and the first script's x bus stopped one strip short, so LVS saw 33 cascodes instead of 17. A 6.91 um C_H also put its tap 0.1 um from the VDD line (m4.2). Fix: a new script that reads every size from the circuit files.

## Extraction narrowed the array's step by 0.5 dB

The first drawing gave an array-alone step of 11.12 to 11.55 dB against 11.66 to 12.00 dB on the schematic. The cascode's source and drain contacts coupled 11.7 fF a cell from DRN to x, and in an off cell the CS holds x near VSS, so that coupling loads DRN in the low range only. The G2 tree under the DRN tree (8.6 fF) and G2-to-x coupling cost the rest. Fix: li shields on VSS over each cascode gate (11.7 down to 2.45 fF a cell), separate G2 and DRN routes (8.6 down to 1.1 fF), and no DRN metal across a cell. The extracted array gives 11.42 to 11.84 dB alone. C_H was then trimmed from 6.91 to 5.6 um and the choke raised to 1.35 nH for the drawn drain capacitance.

## DRC traps in the drawing

Via arrays overlapped where a line meets a spine (via.1a, via.2), a MIM bottom plate wider than 3 um needs 0.4 um to other met3 (met3.3d), and other met3 must keep 1.2 um from a bottom plate (capm.2b_a, capm.11 in Magic). Fix: spines cut out of the via arrays and the lines and MIMs spaced accordingly.

## Benches probing nets inside the drawn array

After the array was drawn, `p1db` stopped with "no such vector xdut.xo.xarr.xc1.x", because extraction names the net xc1_x. Fix: the cascode source X is a port of `jd_cell`, so the schematic and the drawing both name it xc1_x, and the drawing labels it.

## PAE at the crossing of slow transistors and low passives

`make crossings` on the final circuits met every row at ff at 1.71 V and 85 C and at ff with high passives, but with ss transistors and low resistors and capacitors at 1.71 V and 85 C the PAE was 14.05 % at an OP1dB of 9.74 dBm, against 17.6 % and 10.82 dBm at ss_hot with high passives. The low resistors raise the constant-gm bias (quiescent 22.2 mW against 15.5 mW), and the DC power at the 1 dB point stays near 64 mW while the point itself comes 1.1 dB earlier. On the final circuits, with the drawn 6.91 um C_H and the 1.21 nH choke, the same crossing gives 13.55 % at 9.60 dBm, with 64.5 mW of DC power at the 1 dB point (28.5 mA in the array and 8.9 mA in the pre-driver). Three attempts, each a one-line change run with `signoff sim runs/crossings.toml p1db --corner ss_hot_rc_low` and `signoff sim signoff/jewel_drive.toml p1db sparam --corner ss_hot`:

1. Pre-driver replica from three core units instead of four (xp4 48 um), to cut the pre-driver's current by a quarter: 13.35 % at 9.44 dBm at the crossing, and S21 at ss_hot fell to 12.02 dB, 0.02 dB over its limit. The pre-driver's current sets both the gain and the G2 swing, so it has no margin to give.
2. Array replica from one and a half core units (xp3 24 um): 13.88 % at 10.01 dBm at the crossing, and S21 at ss_hot fell to 10.43 dB. Not usable.
3. Choke raised from 1.21 to 1.30 nH: 16.17 % at 10.24 dBm at the crossing, and at ss_hot PAE 20.9 %, OP1dB 11.36 dBm, S21 13.85 dB and the step 11.53 to 11.78 dB. The low capacitors move the drain resonance up, and the larger choke brings it back into the band at both capacitor corners.

Fix: the 1.30 nH choke. `make crossings` then met every row at all three crossings (PAE 16.2 %, 23.4 % and 33.7 %), and the whole run at the specification's corners is in the README. Z(f0) at tt moved to 23.6 + j16.9 ohm and Z(2 f0) to 1.42 - j16.8 ohm.

## Smaller C_H against the drawing's met1 spacing

To pull Z(2 f0) back to -j(3 pi / 8) Ropt after extraction, C_H was cut from 6.91 to 5.6 um and the choke raised to 1.35 nH (Z(2 f0) = 2.3 - j21.4 ohm at tt). Every C_H from 5.5 to 6.2 um then broke met1.3a once in each cell in the drawing, and the array's DRC failed. The drawn 6.91 um C_H and the 1.21 nH choke were restored, which leaves Z(2 f0) at 1.56 - j17.4 ohm. The choke later went to 1.30 nH for the PAE at the corner crossings (below), which leaves Z(2 f0) at 1.42 - j16.8 ohm. The cause was not the MIM: a metal-1 VSS strap beside the cascode ends 0.07 um past the CS ring, and the ring's fill and the VSS line count as wide metal, which needs 0.28 um. The 6.91 um C_H set the cell's height so that the gap was 0.295 um, and any smaller C_H let the CS set it at 0.2 um. Fix: the ring's fill now reaches the strap's edge, and C_H is placed by its left edge. Every C_H from 3.5 to 6.91 um is then DRC and LVS clean (`signoff run signoff/jd_array.toml --only drc,lvs,pex`).

## Model OP1dB above the transistors

The model is built from three blocks cut at G1 and G2, and is compared with its own stepped-drive run of the whole driver. Attempts at tt with `signoff sim signoff/jewel_drive.toml model --corner tt`, the whole driver giving OP1dB 13.51 dBm:

1. Cut referenced to the board's ground: OP1dB 14.06 dBm (0.55 dB high), and the model's step 11.14 to 11.21 dB against 11.62 to 11.93 dB from the whole driver's S-parameters. The array block's 50 ohm port at G2 added the VSSO bond's bounce to every cell's Vgs, as in the array step failure above. Fix: the cut at G1 is referenced to VSS and the one at G2 to VSSO, where the pre-driver's return and the array's sources sit.
2. Referenced cut: S21 15.0 dB against 14.9 dB, step 11.95 to 12.04 dB, OP1dB 14.03 dBm (0.52 dB high). A run of the whole driver with G2 saved showed that the pre-driver block predicts the G2 swing within 0.22 dB at every step, but that the array block gives 0.3 dB more RFOUT for the same G2 swing at -20 dBm and 0.9 dB more at -8 dBm, where the class-AB array expands.
3. The pre-driver's source impedance matched at 2 f0 as well (90 + j33 ohm, a series R and L with a tank at 2 f0): 14.04 dBm. The second-harmonic source impedance was not the cause.
4. The G2 bias settles through Rb against the DC block, and at 12 ns a step it is still moving in the whole driver (5 mV down over the first ten steps), where the DC block is 14.5 pF. The source in the array block had a 100 pF block, five times slower. With the source's DC block taken from the pre-driver's own output impedance at 10 MHz (14.5 pF), and each block drawing the other's idle current through the package, OP1dB is 13.86 dBm, 0.35 dB high. The PAE of that run read 20.6 % against 23.7 % because both blocks counted the idle current that each draws for the other. Fix: each block's DC power leaves out the current that it draws for the other.

Bench failures met on the way: a 1 F DC block in series with the source stopped the transient with "timestep too small", an `.if` in a deck body made ngspice drop the PDK's parameters ("Undefined parameter [rrdl]"), and a 1 fH inductor standing for a short made the run stiff. The sources and loads between the blocks are now subcircuits that the model bench writes, a series R with a C, or with an L and the DC block.

## Step held only on ideal ground bonds

Every bench returned VSS and VSSO through one 0.15 nH bond each, shorter than any bond wire, and `make ground_sweep` gave a step of 10.98 dB and K of 1.03 at 0.5 nH. The cause is the load current, which returns from the board through the VSSO bond. Its voltage there degenerates the array in proportion to its transconductance, and the pre-driver's feedback resistor senses its drain against VSS, so the difference between VSSO and VSS also feeds back in proportion to the array's current. Both take more gain off the high range. In scratch sparam decks of the extracted array at tt, an ideal VSSO gave 11.87 to 11.98 dB, 0.5 nH on VSSO alone 11.03 to 11.64 dB, 0.5 nH on VSS alone barely moved the step, 0.5 nH in series with the load moved it by 0.03 dB, and neither the pre-driver cascode's body on VSSO nor removing `jd_stab` changed it by more than 0.1 dB. Coupling the VSS bond to the VSSO bond (k = 0.5 in the two-bond case) brought the step to 11.95 to 12.01 dB, so the fix is in the package: the bonds are modelled in `benches/jd_package.inc` and the VSS downbonds are placed so that VSS follows the right share of the VSSO bond voltage. Attempts, all on the 3 x 3 mm QFN with 0.6 mm downbonds, scratch decks at tt unless named:

1. Four VSSO and two VSS downbonds interleaved or side by side in one row: 12.12 to 12.72 dB, rising with frequency. The coupling overcompensated.
2. Four VSSO downbonds, two empty pads, two VSS downbonds: 12.06 to 12.07 dB at tt and 11.97 to 12.13 dB at every corner (`signoff sim ... sparam`), but with every package inductance doubled K fell to 0.85 at tt and 0.63 at ff_cold with the raised bias, where the gain is 25 dB and S12 rose from -34.7 to -30.3 dB. Doubling the VSSO bonds alone took K to 0.93, so their inductance is the main term.
3. Eight VSSO downbonds, five empty pads, two VSS downbonds (the design now). A lower `jd_stab` resistor (2.2 kohm) raised K at twice the bonds by only 0.03 and moved the step down by 0.1 dB, so it was left at 4.3 kohm. The results are in the README and `runs/ground_sweep`. With twice the bonds K stays above 1 at tt and ss_hot but not at ss_cold (0.99) and ff_cold (0.76 near 2.9 GHz), in scratch decks.

## S11 moves with the transistor corner

With the RFIN bond absorbed into the input's series inductor, S11 is -14 dB at tt but -7.8 dB at ss_hot and -9.7 dB at ff_cold. The pre-driver's input impedance moves with the corner, and the band-pass match turns that into a shift of its centre: at 2.0 GHz RFIN sees about 56 + j25 ohm at ss_hot and 40 - j20 ohm at ff_cold, so the slow corners are poor at 2.1 GHz and the fast one at 1.9 GHz. The MIM corner is not the cause (the same decks with nominal passives gave the same S11). Attempts, in scratch sparam decks at ss_hot and ff_cold:

1. A grid of the pad resistor (15 to 25 ohm), the series MIM (22 to 36 um) and the shunt inductor (6.5 to 9.5 nH): the best worst case was near -9 dB, because what helps one corner hurts the other.
2. A resistor across the shunt inductor to lower the match's Q: 400 ohm gave -11.0 dB at ss_hot but -8.7 dB at ff_cold, and 1 dB less gain at ss_hot.
3. The two together with a smaller series MIM (23.5 um, 7.2 nH): -13.0 dB at ss_hot, -7.1 dB at ff_cold.

The stretch row stays open. A fix needs an input resistance that depends less on the pre-driver's gm.

## Function bench at the edge of its time limit

The function bench ran 2.8 us of 10 ps steps on the extracted array, 57 to 59 minutes of its 60 at each corner when the corners ran together. Most of that time was spent waiting for G1, whose 10 kohm bias against about 14 pF settled with about 200 ns. Attempts:

1. A pulse source with corners every 10 ps from the start of RF, to hold the step there and leave 1 ns steps before it. ngspice cuts the step to a tenth of the distance to the next breakpoint after each one, so the run took 1 ps steps and was slower than before.
2. The time step left to the truncation-error control and RF from 1.5 us: 12.6 ps steps on average under RF, but the first and the last high-range windows differed by 0.35 dB, because the rectified RF moves the bias again after RF starts.
3. G1's bias resistor at 2.5 kohm, the bias settled without RF until 300 ns or 700 ns, then RF: the output was still settling 100 ns before the first window, because the rectified RF moves G2 with about 90 ns (3.2 kohm against the 14.5 pF DC block).

Fix: G1 is biased through 2.5 kohm (the pole moves from about 0.8 MHz to 4 MHz, for 0.1 dB of gain), RF starts at 500 ns, and the edges fall at 900 and 1100 ns, on the truncation-error steps. After a RANGE edge G2 jumps by about 10 mV, the charge of the switched cascode gates through the CS devices' Cgd, and settles with about 70 ns, so the gain is within 0.2 dB about 110 ns after the edge (settle_ns) and within 0.05 dB after about 300 ns.

## Model decks read the wrong package

The stepped-drive include named the package as `package.inc`. Read from the model's decks under `benches/model`, ngspice found the model's own `package.inc` first, with its supply source, and `whole_tran` stopped on a second `vsup`. Fix: the package include is `benches/jd_package.inc`, a name that exists once.

## Unstable with the package's inductance doubled

With every inductance of the package at twice its value, K fell to 0.754 and mu to 0.753 near 2.95 GHz at ff_cold (high range, raised bias), and K stayed under 1 from 1.6 to 3.25 GHz. Swept to 15 GHz, the driver was worse above the band: at ff_cold |S11| reached 1.39 near 10.8 GHz with the package doubled, and on the modelled package mu was -0.03 at 12.6 GHz. Scratch sparam decks of the extracted array at ff_cold, swept to 15 GHz, separated the two. With the VSS bonds set to 1 pH the 11 GHz fault went away (K 2.4), so it lives in the pre-driver's return. Doubling the package's groups one at a time put the 3 GHz fault on the VSSO bonds (doubled alone, K 0.955 at 1.8 GHz), while doubled RF, VDD and via inductance alone kept K above 1.13. Attempts:

1. 15 or 40 ohm in series with the pre-driver's cascode gate MIM. 40 ohm cleared the 11 GHz fault at both package scales (K 1.17 at 15 GHz on the modelled package) and left the gain and step within 0.1 dB, but K stayed at 0.871 near 3 GHz with the package doubled.
2. Loss in or near the band, each with the cascode gate resistor: 100 ohm and 0.3 pF from G1 to VSS, 50 ohm and 0.5 pF from G2 to VSSO or to VSS, 600 ohm across the pre-driver's tank, 50 ohm and 0.5 pF from DRN to VSSO, a series resistor in each VDDP, VDD or VCAS_SW decoupling MIM, a longer trap resistor at G1. The best, at G2 to VSSO, gave K 0.966 at 1.9 GHz for 0.4 dB of gain and S11 of -7.2 dB. Moving the VDDP decoupling to VSS took K to -0.2.
3. A lower `jd_stab` resistor: 2 kohm gave 0.967, 1.5 kohm 0.987, 1 kohm 1.016 at 1.9 GHz with the package doubled, but for 0.7 dB of gain and with almost no margin.
4. More VSSO bonds. Filling pads 9 to 13 of the first row coupled them to the VSS bonds and made K worse (0.84 at 11 bonds, 0.46 at 13). Four VSSO bonds on the next edge of the die, at right angles to the first row, which do not couple to the first row, shortened the array's return without moving the balance that holds the step: K 1.039 at ff_cold with the package doubled, least at 15 GHz.

5. A review of attempts 1 and 4 pointed out that the pre-driver draws about 9 mA at OP1dB against 5 mA at idle, and that the far bonds need an on-die route. With the pre-driver's replica raised by 140 uA (about 9 mA), the package doubled and 0.3 nH of route, K fell to 0.89 near 3 GHz at ff_cold and mu to -0.55 near 10.9 GHz with the 40 ohm resistor. 160 ohm cleared 10.9 GHz but left 0.958 at 3 GHz. Route inductance alone, with the pre-driver at idle, held K above 1.01 up to 0.7 nH and gave 0.998 at 1.0 nH. Eight bonds on the second edge instead of four gave 0.971.

6. The 160 ohm resistor and `jd_stab` at 2.0 kohm together held K at 1.019 with the package doubled and both stages raised, but `p1db` at ss_hot gave 9.9 dBm of OP1dB and 17.3 % of PAE against 11.5 dBm and 21.2 % with 39 ohm and 4.3 kohm, and the PAE at the ss_hot_rc_low crossing fell to 14.8 %. The resistor lets the cascode's gate swing under drive. With `jd_stab` back at 4.3 kohm and 160 ohm, OP1dB was 10.2 dBm. With 100 ohm and 2.0 kohm, K was 0.991 at 2.2 GHz in the same case, and with 120 ohm 1.002.

Fix: the cascode gate resistor at 58 ohm (two 5.73 x 0.77 um strips), four VSSO bonds on pads 31 to 37 of the edge beside the array behind 0.3 nH of route, and `jd_stab` at 4.3 kohm. `make ground_sweep` (`runs/ground_sweep`) gives K and mu above 1 from 0.1 to 15 GHz at every corner with the package from 0.5 to 2 times (K at least 1.039, ff_cold), with the array's raised bias as the `sparam` bench defines it, and the step within 11.86 to 12.32 dB. With the pre-driver also raised to its mean current at OP1dB (about 9 mA), K is 0.743 near 2.9 GHz at ff_cold and 0.994 at tt with the package doubled, and above 1 at every corner on the modelled package. That case stays open, with the large-signal work, on the pending list.

## Toggle bench too slow and its planted fault not caught

The first `toggle` deck held each range for 500 ns at the project's reltol of 1e-4 and took about 15 minutes a corner with four side by side, with about 13 ps steps under RF. At ngspice's default reltol the same run took 7 minutes, and at tt it read the step within 0.02 dB and the settling within 40 ns of the 1e-4 run, though the gain of each range read 0.3 dB high, so the bench sets its own reltol and prints the gains only as notes. The one-period amplitude track carries about 0.02 dB of noise at that reltol, which made a check that the last 100 ns of a range stay within 0.02 dB fail at ss_hot on a settled output. The check now compares two 50 ns windows. A range held for 500 ns cannot show a settling time near the 1 us limit, so each range is now held for 1.1 us.

The planted fault (1.6 nF on VCAS_SW) left the ranges unsettled at the end of their 1.1 us, and the bench then stopped with an error. `signoff run` counts a row without a value as an error rather than a failure, so the fault was reported as not caught and the run failed. Fix: a range that has not settled by its end gives the time to that end (about 1.1 us) as a lower bound of its settling time, which fails `toggle_settle`, and no step is printed.

## Large-signal gain read before the bias had settled

With a 2.0 GHz tone held at -2 dBm from the quiescent point at tt, the output rose by 0.3 dB over about 250 ns and G2 from 0.651 to 0.694 V (scratch runs of the p1db deck on the extracted array). The rectified drive shifts the mean of G2 through the array's gate charge, and G2 returns through the 3.2 kohm bias resistor and the 14.5 pF DC block, about 60 ns. The 12 ns steps of `p1db` therefore read the gain near compression about 0.3 dB low. Attempts, each a held tone against the same drive inside the 12 ns staircase:

1. The pre-driver's supply filter at a quarter of its 12.6 ohm. G2 fell and recovered as before, so the pre-driver's DC shift at its drain was not the cause.
2. The bias resistor at 1 kohm (0.2 dB of gain). G2 itself then recovers in about 20 ns, but VBN and G1 still move for 100 to 150 ns, and at -4 dBm the step read 0.14 dB under the held tone.
3. Five times the VBN filter and 1 kohm on G1 as well. The step still read 0.12 dB low, so neither was kept.

Fix: the bias resistor at 1 kohm, and `p1db` holds each 1 dB step near compression longer than the 12 ns of the small-signal steps. The bench then holds a tone at the first step 1 dB into compression from the quiescent point and prints the difference (row `settled_drive`, at most 0.05 dB). With 40 ns steps and a 150 ns tone the four corners read 0.006 to 0.024 dB, but the tone still rose by 0.031 dB over its last 50 ns at ss_hot, because G1's bias pole (about 55 ns) had not settled, so the tone is now held 250 ns and the drift is printed. That bench took over 32 minutes a corner in `.ci/run` with every core busy, the longest of the run, so the 40 ns steps now run only from -6 to +2 dBm, with 2 dB steps of 12 ns below and of 16 ns above. Steps of 30 ns were not kept, since at 40 ns ss_hot already read 0.042 dB against the 250 to 300 ns tone.

## Array bias doubled for a flat gain

The high range's gain rises by about 2.4 dB from -20 dBm of input before it compresses, because the array idles deep in class AB (0.25 mA a cell). With the replica current doubled (0.5 mA a cell), the rise fell to 0.14 dB and the gain step at 6 dB under OP1dB read 11.84 dB at tt (`opstep`), S21 rose by 4.8 dB, and the quiescent power stayed near 25 mW. But the 1 dB point then came before the expansion could carry it, and at ss_hot OP1dB fell to 9.55 dBm and PAE to 14.98 %, under the specification's 15 % (scratch `p1db`, 12 ns steps, class-J network below). 1.5 times the current gave 16.2 %, and the original current 16.6 %. The original current was kept, so the gain's rise stays near 2 dB against the aim of 1 dB.

## Class-J loads against efficiency

The earlier network gave Z(f0) = 23.8 + j18.4 ohm (38 deg) and X(2 f0) = -0.71 Ropt at tt, and V2/V1 of 0.195 at OP1dB at ss_hot. With the smaller C_H now drawable, the network was solved again for 45 deg and -(3 pi / 8) Ropt by AC scans at DRN at the four corners (random searches of 300, 150 and 80 networks over C_H, the choke, the 2 f0 tank and the series MIM): C_H 3.9 um, choke 1.63 nH, tank 2.28 nH with a 19.14 um MIM, series MIMs 19.55 um. That gives 46.5 deg and X(2 f0) = -1.27 Ropt at tt, and V2/V1 of 0.32 at ss_hot, but OP1dB 10.58 dBm and PAE 16.6 % at ss_hot against 11.40 dBm and 20.8 % for the earlier network in the same scratch bench. Ropt falls from 23.8 to 20.6 ohm, and the network passes about 64 % against 67 % of the drain's power at small signal. A tank of 1.03 to 1.06 nH lost less at f0 (PAE 17.2 to 17.5 %) but gave V2/V1 of 0.26 to 0.28 at ss_hot, under the 0.30 that the class-J rows ask for.

Two class-J rows cannot be met with inductors of Q 10:

1. Re Z(2 f0) at most 0.1 Ropt. Across every network of the scans it is 0.11 to 0.19 Ropt where X(2 f0) is near -1.178 Ropt, as the choke (0.043 Ropt), the tank and the cells' own conductance at 4 GHz each take a share (see the entry on the second-harmonic load).
2. X(2 f0) within 10 % of -1.178 Ropt at every corner. In every network scanned it moves by 25 to 28 % between ss (high MIM capacitance) and ff (low), because it is the small difference of the drain capacitance's and the choke's susceptance at 2 f0. Centred, it would still miss by about 13 % at both ends.

## K under 1 near 7 GHz with the package doubled, after the class-J network

With the class-J network and every package inductance at twice its value, `make ground_sweep` gave K of 0.952 and mu of 0.998 at 7.2 GHz at ss_cold and K of 0.988 at 8 GHz at ff_cold (high range, raised bias), where the earlier network had kept K above 1.039. At 7.2 GHz |S22| was 0.955 and S12 -16.4 dB, so the output port was nearly lossless there. Each was run with `signoff sim signoff/jewel_drive.toml sparam --corner ss_cold,ff_cold --at pkg=2` in a scratch clone:

1. `jd_stab` at 3.0 kohm, or G2's bias resistor back at 3.2 kohm: K unchanged (0.952).
2. The earlier output network with the new C_H: worse (0.819 at 7.15 GHz).
3. 33 ohm in series with the trap's MIM: K at least 1.10, but Re Z(2 f0) rose to 0.34 Ropt.
4. 50 ohm with 0.3 pF from DRN to VDD: K at least 1.055, but it would load DRN at 2 f0 as well.
5. 50 ohm with 0.3 pF, then 0.2 pF, from RFOUT to VSS: K at least 1.12 and 1.11, and the trap keeps the branch off DRN at 2 f0.

Fix: 50 ohm and 0.2 pF from RFOUT to VSS in `jd_outmatch`, with the series MIMs at 21 um to bring the angle of Z(f0) back to 45.7 deg at tt. It takes about 1.5 % of the power at f0, which `p1db` counts in the network's efficiency.

## Function bench cut too short

To save time in `.ci/run`, `function` was shortened to read the high range at 830 ns instead of 1030 ns. At ss_hot and ss_cold the output was still moving by more than 0.05 dB at 730 ns, because G1's bias pole (about 55 ns) settles after G2's now, and the bench's own check stopped with an error. Fix: the first range edge at 1000 ns, the run 50 ns shorter than before.

## p1db past its time-out at the cold corners

On an 8-core machine with every core busy, `.ci/run` stopped `p1db` at ss_cold and ff_cold after its 60-minute time-out; a `signoff sim` of the same bench at the four corners, four and then eight runs side by side, took 56 minutes at ss_cold and passed 60 at ff_cold. The same bench had taken about 30 minutes a corner on the machine of the run before. `sparam` took 26 s at tt alone, as before, so the difference lies in the long transients. A 30 ns piece of the deck took 23 s with KLU as with SPARSE, with about 70 % of it in loading the devices, so the solver is not the cost. Fix: `patience = 2` in the configuration, so that every time-out is twice the tool's own. The cost of the stepped drive itself, and the 45-minute aim for `.ci/run`, are still open.

## CI past its 120 minutes

The `.ci/run` on record was stopped at 7200 s, in the planted faults, after a spec stage of 5690 s; the same commit had passed here in 6457 s. Scratch runs of the benches' own decks on the extracted array, each ngspice on a core of its own beside others, showed where the time went:

- `p1db` took 3323 s at tt at reltol 1e-4 with its 10 ps limit: under full drive the truncation-error control cut the step to 2.5 to 5 ps. At ngspice's default reltol with the same limit it took 1402 s at tt and read OP1dB within 0.006 dB, PAE within 0.05 % and every peak stress within 5 mV at all four corners, but V2/V1 at OP1dB 0.0013 to 0.0023 lower: 0.2990 at ss_hot, under the row's 0.30. With the step held to 5 ps, V2/V1 at ss_hot read 0.3021 at the default reltol and 0.3022 at 1e-4 (trtol 20), so the 10 ps step, not the tolerance, set it, and the 1e-4 run's 0.3003 was itself 0.002 low. The default reltol with 5 ps took 1866 s at ss_hot.
- The model bench ran the whole driver's stepped drive, its longest run, at every corner, though its agreement is judged at tt only, and it starts its block runs side by side under one of signoff's slots.
- `toggle` held each range 1.1 us, for settling that takes 88 to 166 ns.
- In `function` the step is left to the truncation-error control; with it held to 10 ps the high-range gain read 0.04 dB lower at tt (15.96 against 16.00 dB) and the run took 1916 s, so that bench stays as it was.

Fix: `p1db` runs at the default reltol with the step held to 5 ps (at ss_hot the stepped against held gain then reads 0.045 dB, against 0.043 before and a limit of 0.05); the model's stepped-drive decks run at the default reltol with 10 ps, which reads OP1dB as above; the model bench runs the whole driver at tt, and at every corner in `make records` (`--at whole=1`); `toggle` holds each range 650 ns and its limit is 500 ns, which the bench can still read. A first set of these scratch runs was made without the `.spiceinit` that signoff writes (`ngbehavior=hsa` among its lines) and read the small-signal gain 0.38 dB away from signoff's own runs of the same deck; every figure above comes from runs with it (`SPICE_USERINIT_DIR` set to signoff's `spice` folder).

The `.ci/run` on commit 7112b87 then passed here in 5156 s (spec stage 3908 s, planted faults 1194 s), against 6457 s before. The 45-minute aim is still missed: the spec stage is bound by the sum of its transients on eight cores, with `p1db` (40 minutes a corner), `opstep` (22) and `function` (21 to 24) the largest.
