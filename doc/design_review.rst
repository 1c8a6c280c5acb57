Design review
=============

Before circuit work the plan was read against the specification by
reviewers who had no part in it, and who reported only faults shown with a
failing case. The rows R1 to R9 come from that reading and were fixed in the
plan. N1 and N2 come from a second reading of the same plan, in which nothing
was simulated. N3 to N6 come from a reading of the architecture as built
(``doc/architecture.rst``) against the specification, by a reader given only
those two documents, who worked the cases by arithmetic and simulated nothing.
V1 to V5 come from a reading of the architecture for the stronger output
stage (``doc/architecture.rst`` with Ropt near 18 ohm, the 2 f0 trap and the
shunt-feedback pre-driver) against the specification, by a reader given only
those two documents, who worked each case at the worst corner with its own
small ngspice decks on the kit and by hand. The results in the last column are
from simulation.

Each row names the test or run that covers it and what that run gave. Runs
are schematic runs of ``signoff/jewel_drive.toml`` (``signoff run``, or
``signoff sim ... --corner CORNER``) unless a ``make`` target is named, and
the results of the long runs are kept under ``runs/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - R1
     - blocker
     - At ss_hot, 1.71 V, Q = 10 inductors lose 1.4 dB in the class-J network
       and drop 0.13 V of DC in the choke and package, so Ropt = 50 ohm
       leaves OP1dB near 8 dBm. A check of Im Z(2 f0) alone passes a lossy
       second-harmonic load.
     - Ropt = 35 ohm, choke under 4 nH (2.74 nH), ``classj`` prints the real
       part at 2 f0.
     - ``classj`` at typical: Z(f0) = 39.8 + j27.3 ohm, Z(2 f0) = 8.0 - j39.7
       ohm, V2/V1 = 0.36. The real part at 2 f0 misses the 3.5 ohm budget
       (open, on the pending list). ``p1db`` prints vdrn_mean_v: 1.71 V at
       typical, 1.65 V at ss_hot and 1.63 V at ss_cold.
   * - R2
     - major
     - A shared VSS inductance degenerates the array and moves the step.
     - Benches return VSS through 0.15 nH and VDD through 1 nH.
     - Every bench has the QFN of ``benches/jd_package.inc``: twelve VSSO
       downbonds (eight in the first row and four on the edge beside the
       array behind 0.3 nH of on-die route), two VSS downbonds coupled to the
       first row, 1.0 nH on each RF pin and 30 pH of paddle vias. ``make
       ground_sweep`` (``runs/ground_sweep``), every package inductance at
       0.5 to 2 times at every corner: step 11.84 to 12.25 dB. The VDD bond
       moves the step by less than 0.1 dB up to 3 nH.
   * - R3
     - major
     - The pre-driver had no bias node, and its thin-oxide drain swung past
       1.95 V at ff_cold.
     - CS under a g5v0d10v5 cascode, Rf in series with a MIM, G1 biased from
       VBP.
     - ``p1db`` prints every device's peak voltage up to 6 dB past OP1dB. The
       pre-driver CS Vds peaks at 1.00 V at typical and 1.12 V at ff_cold,
       and the cell CS Vds at 0.91 and 1.00 V. The pre-driver now idles at
       about 6 mA, and ``p1db`` reports 4.8 mA at OP1dB at typical and 4.6 mA
       at ss_hot.
   * - R4
     - major
     - Cascode gates charged from a shared generated VCAS drop all sixteen
       cells for about 90 ns when RANGE rises during transmission.
     - Cascode gates from VDD, cells 5 to 16 from an inverter on VDD, VDD
       decoupling more than 20 times the VCAS_SW MIM (100 pF against 1.8 pF).
     - ``function`` prints settle_ns for each RANGE edge: 4 to 32 ns over the
       corners, with no dropout. ``make toggle_full`` (``runs/toggle_full``,
       ss_cold, -8 dBm in): VDD dips by 17 and 18 mV, and the peak Vdg of a
       switched cascode is 2.14 V.
   * - R5
     - major
     - A start-up figure taken against the run's own final value passes a
       dead core, and a 1 ms ramp gives a negative time.
     - settle_us from VDD at 90 % to the last exit from a 5 % band, floored
       at zero; no value when the final current is under a fifth of the
       design value.
     - Planted fault ``startup_gate_vss`` must fail ``spec:startup`` in
       ``signoff run``. The clean bias gives 0 us at every corner.
   * - R6
     - major
     - K taken only at idle, and K alone passes S11 = S22 = 1.1 with
       S12 S21 = 0.001.
     - ``jdmeas`` gives mu beside K, ``sparam`` runs idle and with the array
       raised to about its OP1dB mean current, both ranges.
     - ``tests/test_jdmeas_stability.py`` reports that two-port unstable.
       ``sparam`` at typical: least K 3.80 (high, idle), 11.2 (low, idle),
       1.56 (high, raised), 4.69 (low, raised). The least over the corners is
       1.22 (ss_cold, high, raised).
   * - R7
     - major
     - Off cells take Cgd off G2 and detune the G2 tank in the low range.
     - CS at L = 0.3 um, ``sparam`` prints C(G2) in each range.
     - ``sparam`` at typical: C(G2) is 1.327 pF high and 1.301 pF low, and
       the step is printed at five frequencies.
   * - R8
     - minor
     - The PAE budget did not follow from its currents.
     - PAE from Pout, Pin and the measured supply current, split by block.
     - ``p1db`` prints pae_pct with i_array_ma, i_predrv_ma and i_rest_ma.
       PAE is 14.3 % at typical and 8.3 % at ss_hot, under the row (open).
   * - R9
     - minor
     - 3 % gm spread per cell gives a step sigma too close to the row, and 30
       samples scatter by 13 %.
     - 2.2 % per cell budget, from d(ln gm)/dVGS of the tables.
     - ``make mismatch300`` (``runs/mismatch300``): sigma of the step at
       2.0 GHz is 0.072 dB over 300 samples (3-sigma 0.22 dB). The 30-sample
       run in ``signoff run`` gives 0.079 dB.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - N1
     - major
     - With C_H in each cell from the drain to VSS, the harmonic MIMs see the
       full 5.7 V drain peak at 1.89 V, over the 5.0 V rating of
       cap_mim_m3_1, and no check reads MIM voltages.
     - C_H returns to the decoupled VDD (a VDD port on ``jd_cell``), which
       leaves about 3.8 V across it. ``p1db`` reports the peak voltage of
       each MIM in the signal path.
     - ``p1db`` prints peak_mim_ch_v, peak_mim_out_v and peak_mim_cc_v. Up
       to 6 dB past OP1dB: 1.73, 3.31 and 1.00 V at typical, 2.33, 4.31 and
       1.09 V at ff_cold.
   * - N2
     - major
     - The model agreement row has only a maximum, so a model whose OP1dB
       reads 3 dB low passes if the error is taken as model minus
       transistors.
     - op1db_err_db must be the absolute difference between the model's and
       the transistors' OP1dB, and the model bench must be tested with the
       model both high and low.
     - ``jdmodel.op1db_error_db`` returns the absolute difference, and
       ``tests/test_jdmodel.py::test_op1db_error_is_absolute`` runs it with the
       model 0.3 dB high and 0.3 dB low. The model bench prints it as
       op1db_err_db: 0.29 dB at typical in ``make test``, with the model high
       (13.99 against 13.70 dBm).

Review of the architecture as built
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - N3
     - blocker
     - OP1dB. The plan's own typical figure was 6.4 dBm against the 8 dBm
       row. The output network delivers only 64 % of the drain power to the
       load (1.9 dB, of which the 12.7 ohm of the 10 nH series inductor is
       about 0.8 dB), and the drain swing at compression implies a knee near
       0.9 V. At 1.71 V this comes to about 5.5 dBm.
     - Partly fixed: a 12 pF pre-driver DC block, which had divided the G2
       swing with the array's gate capacitance, raised OP1dB at typical to
       about 7.9 dBm. A lower Ropt with more cell current, or a series branch
       with less loss, is still to be tried.
     - ``p1db`` at every corner in ``signoff run``. OP1dB is still under
       8 dBm at ss_hot (about 3.9 dBm) and the row is on the pending list.
   * - N4
     - major
     - Gain step. At typical the step was only 0.04 dB inside 12.6 dB, and
       the off cells and the range-dependent Miller load of ``jd_stab`` can
       move it at other corners. The estimate that the off cells add 0.25 pF
       on G2 did not hold in simulation: ``sparam`` gives C(G2) 1.327 pF in
       the high range and 1.301 pF in the low range. The small margin held:
       the step reached 12.79 dB at ff_cold, 2.1 GHz.
     - Lower gain ahead of the pre-driver (140 ohm input termination), since
       the excess step comes from the VSS bond wire and grows with the gain.
       Steering the current of the switched cells was not tried.
     - ``sparam`` at every corner: 11.50 to 12.47 dB. ``make mismatch300``:
       sigma 0.072 dB.
   * - N5
     - minor
     - In the high range the drain swing couples into VCAS_SW through the
       cascodes' Cgd. ``p1db`` showed VCAS_SW at 2.13 V at typical and 2.38 V
       at ff_cold, over the rating of the 1.8 V output inverter of
       ``jd_rsw``.
     - The output inverter uses g5v0d10v5 devices.
     - ``p1db`` prints peak_rsw_n_vds_v and peak_rsw_p_vsd_v. After the fix
       VCAS_SW peaks at 2.33 V at ff_cold, within the 5.5 V rating.
   * - N6
     - minor
     - K above 1 alone does not prove stability (S11 = S22 = 0 with
       S12 S21 = 1.5 gives K = 1.08). Only the pre-driver loop has a break
       point, and the ``jd_stab`` loop around the array has none.
     - mu is reported beside K. ``jewel_drive_open`` brings the G2 end of
       ``jd_stab`` out as SB, and ``stab_loop`` opens that loop there with a
       Tian probe, with the whole chain ahead of the array and the output
       match into 50 ohm.
     - ``sparam`` prints mu_min for the four cases (at least 1.0004 at every
       corner). ``stab_loop`` at every corner: the loop gain is at most
       -10.9 dB (ss_cold, high range, raised bias, 1.98 GHz) against the
       -6 dB row. ``make crossings``: at most -9.8 dB, with fast transistors
       and high passives.

Review of the stronger output stage
-----------------------------------

The reader's decks used ideal supplies, no bond wires and a pre-driver of its
own sizing, since the plan gave none. It did not check K, mu, the pre-driver's
phase margin, start-up, S11, mismatch, the layout or the package.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - V1
     - critical
     - VCAS_SW is not at RF ground. At ss, 85 C, 1.71 V with G2 at 1.0 V,
       the 4.1 pF bus swung 1.46 to 1.92 V with its low point at the current
       peak, a switched cell gave 3.87 mA of fundamental current against
       4.79 mA for a cell on VDD, and the array gave 10.6 dBm against
       12.5 dBm with an ideal bus. The step fell to 11.22 dB at 2.1 GHz with
       a 150 ohm source.
     - VCAS_SW is a port of ``jd_array`` with 16 pF of MIM beside the array
       on VSSO, about 20 pF in all.
     - Scratch bench of the array alone at ss_hot (schematic): 11.6 dBm at
       1.18 V on G2 with 4.1 pF, 12.6 dBm with 20 pF more. ``p1db`` on the
       extracted array after the fix: OP1dB at least 10.82 dBm and PAE at
       least 17.6 % (ss_hot). ``sparam``: step 11.60 to 12.10 dB over the
       corners.
   * - V2
     - major
     - The array reaches its own 1 dB point only with 1.29 to 1.42 V on G2,
       which puts the nfet_01v8 gates at 2.03 to 2.15 V, over 1.95 V, because
       the deep class-AB bias expands the gain by 3 to 4 dB.
     - None to the array. The chain compresses first in the pre-driver,
       whose swing stops G2 short of that, and the stress is read where the
       whole driver is driven 6 dB past its OP1dB.
     - ``p1db`` at ff_cold, 6 dB past OP1dB, extracted array: cell_cs_vgs
       peaks at 1.62 V and cell_cs_vgd at 1.46 V (1.95 V rating). The case
       stands for the array alone, which the driver never drives that far.
   * - V3
     - major
     - The plan's own PAE budget, 9 dBm with 24 + 5 + 0.4 mA, gives 14.9 %
       at 1.71 V, and the reader's pre-driver saturated near 1.10 V on G2.
     - V1's fix, which raised the array's power and efficiency, and a
       pre-driver that drives the array into compression at ss_hot. The
       pre-driver draws 8.7 to 11 mA at OP1dB, more than the budget.
     - ``p1db`` at every corner, extracted array: PAE 17.6 % at ss_hot,
       25.2 % at ss_cold, 24.2 % at tt, 30.6 % at ff_cold. The ss corner at
       1.89 V is not one of the specification's corners and was not run.
   * - V4
     - minor
     - A jd_stab loop gain of -10 dB in band, as budgeted, would narrow the
       step by 1.3 to 1.7 dB, since the loop gain scales with the cells on.
     - The budget is wrong rather than the circuit (4.3 kohm and 0.2 pF cost
       0.07 to 0.14 dB in the reader's deck). The in-band loop gain stays
       under -20 dB.
     - ``stab_loop`` at every corner, extracted array: at most -23.4 dB
       (ff_cold, high range, raised bias, 2.78 GHz).
   * - V5
     - minor
     - With ideal drive the array's step spans 11.47 to 12.07 dB over the
       corners, outside the 11.65 to 12.35 dB budget.
     - As V1. The drawing was also changed to keep drain-to-x coupling off
       the switched cells (see ``notes/failures.md``).
     - ``signoff run signoff/jd_array.toml``: the extracted array alone
       gives 11.42 dB or more at every corner and frequency. The whole
       driver gives 11.60 to 12.10 dB, 0.20 dB inside the limit at ss_hot,
       2.1 GHz, short of the 0.25 dB aim.

Review of the design as built
-----------------------------

D1 to D6 come from a reading of the design after the array was drawn and the
model added: netlists, recorded runs and the ``p1db``, ``classj`` and
``sparam`` outputs at every corner, with a few short runs of the extracted
array. P1 to P6 come from a reading of the architecture with the package
(``doc/architecture.rst``) against the specification, by a reader given only
those two documents, who worked each case by hand and with small ngspice
decks of its own on the kit. Its decks used sixteen real cells, a
transconductor in place of the pre-driver and an ideal array bias, so its
figures are estimates. It did not check K and mu over the whole chain, the
packaged step with the real pre-driver, start-up, or OP1dB and PAE with bond
spread. The results in the last column are from the project's benches on the
extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - D1
     - critical
     - Every bench returned VSS and VSSO through one 0.15 nH bond each,
       shorter than any bond wire. ``make ground_sweep`` gave a step of
       10.98 dB at 0.5 nH and K of 0.21 with mu of 0.78 at 1 nH.
     - A 3 x 3 mm QFN with an exposed paddle in ``benches/jd_package.inc``,
       used by every bench: RF bonds absorbed into the matches, eight VSSO
       and two VSS downbonds with their mutual coupling, the VSS bonds placed
       so that VSS follows the right share of the VSSO bond voltage.
     - Every row on the package at every corner (README). ``make
       ground_sweep`` (``runs/ground_sweep``), every package inductance at
       0.5 to 2 times: step 11.88 to 12.25 dB and K at least 1.01 at tt,
       11.85 to 12.19 dB and K at least 1.10 at ss_hot, mu at least 1.002.
       Not part of the sweep: scratch decks gave K of 0.99 at ss_cold and
       0.76 at ff_cold (2.9 GHz) with twice the package.
   * - D2
     - major
     - S22 is 0.61 to 0.73 and differs between the ranges, so into a load
       at VSWR 2:1 the step fell to 11.31 dB at tt, 2.1 GHz.
     - The step centred in its window by the package, with no change to the
       cells.
     - ``make loadpull`` (``runs/loadpull``), twelve phases at VSWR 2:1:
       the step is 11.76 to 12.18 dB at tt and 11.75 to 12.12 dB at ss_hot.
       The lowest high-range gain there is 12.92 and 11.82 dB.
   * - D3
     - major
     - At ss_hot, 2.1 GHz the step was 11.53 dB, 0.13 dB inside its window,
       while the mismatch 3-sigma is 0.16 to 0.17 dB.
     - As D1. The sixteen cells stay equal.
     - ``make mismatch100`` (``runs/mismatch100``), 100 samples at ss_hot,
       where the step is closest to its window: at 2.1 GHz the mean is
       11.90 dB, sigma 0.058 dB, and the 3-sigma edges 11.73 and 12.08 dB.
   * - D4
     - major
     - V2/V1 at the drain at OP1dB is 0.22 at tt and 0.18 at ss_hot against
       0.354, and X(2 f0) is 0.71 of Re Z(f0) against 1.18.
     - Open: the class-J loads are on the pending list (z2_real_part).
     - ``p1db`` prints v2v1_op1db and ``classj`` the loads at every corner.
   * - D5
     - minor
     - The memoryless IMD3 model takes its tables from 12 ns drive steps,
       while G1 and G2 have bias poles near 0.8 and 2 MHz, around the 1 MHz
       tone spacing, and no transistor two-tone run was held against it.
     - Partly: G1 is now biased through 2.5 kohm, which moves its pole to
       about 3 MHz. The two-tone bench on transistors is still open.
     - None yet. The IMD3 stretch row stays on the pending list.
   * - D6
     - minor
     - ``xcs`` in ``jd_outmatch`` (70.7 um) and the decoupling (79 um) are
       MIMs larger than the kit's generator draws (30 um).
     - ``xcs`` is now three 25.4 um MIMs (3.9 pF with the RFOUT bond). The
       decoupling is still drawn as 79 um MIMs.
     - A scan of ``circuit/`` for MIMs over 30 um finds only the eight
       decoupling MIMs of ``jd_decouple``.
   * - P1
     - major
     - The budget allowed a step of 11.65 to 12.35 dB against the 11.7 to
       12.3 dB aim, and the page gave the packaged step at tt only.
     - Budget row 11.75 to 12.25 dB. The README gives the step on the
       package at every corner.
     - ``signoff run``, every corner (README), and ``make crossings`` on
       the package (``runs/crossings``): step 11.95 to 12.14 dB.
   * - P2
     - minor
     - The paddle's via array sits in both the input loop and the load
       return. By the reader's estimate 60 to 80 pH more than the modelled
       30 pH would take the step past 12.3 dB at tt.
     - A sweep of the via array, and the board ground it allows in the
       datasheet.
     - ``make ground_sweep`` (``runs/ground_sweep/via_sim.log``), 15 to
       100 pH at tt and ss_hot: step 11.85 to 12.28 dB, K at least 1.13.
   * - P3
     - minor
     - The coupling coefficients are the ratio of the free-wire mutual to
       the free-wire self inductance, applied to bonds of 1 nH per mm, so
       every mutual inductance is about 30 % larger than the formula's.
     - None. The coefficient is kept as the geometric ratio, and its effect
       was measured.
     - Scratch sparam decks with every ground coupling 0.77 times as large:
       the step moves by 0.01 to 0.02 dB at tt and ss_hot.
   * - P4
     - minor
     - The page's bound on the pre-driver loop gain does not hold (it
       reports 6.5 dB at ff_cold), so nothing showed the loop safe on a
       scaled package.
     - The loop run on the scaled package.
     - ``make ground_sweep`` (``runs/ground_sweep/loop_sim.log``), package
       at 0.5 and 2 times, ss_hot and ff_cold: phase margin at least
       79.6 deg, and at ss_hot with twice the package the loop gain stays
       under 0 dB (peak -1.1 dB).
   * - P5
     - minor
     - The 2 pF on VBN returns to VSSO while the replica sits on VSS. By
       the reader's estimate the VSSO bounce at full drive lowers VBN by 8
       to 10 mV in the high range.
     - Open. It needs a port of ``jd_array`` and a change to its drawing.
     - None yet.
   * - P6
     - minor
     - The page disagreed with the netlists on the DC block (12 against
       14.5 pF), on the G2 capacitance and on the new G1 pole.
     - The page now gives 14.5 pF, 2.35 pF from ``sparam`` and about 3 MHz.
     - A reading of the page against ``circuit/``.

Review after the package landing
--------------------------------

E1 to E6 come from a reading of the design in its QFN: netlists, recorded
runs and the ``p1db``, ``sparam`` and ``function`` outputs at every corner,
with short runs of the extracted array. Q1 to Q6 come from a reading of the
architecture after the stability change (``doc/architecture.rst`` with the
second-edge VSSO bonds and the damped cascode gate) against the
specification, by a reader given only those two documents, who worked each
case by hand and with small ngspice decks of its own on the kit. The results
in the last column are from the project's benches on the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - E1
     - critical
     - With every package inductance at twice its value, K was 0.754 and mu
       0.753 near 2.95 GHz at ff_cold (high range, raised bias), under 1 from
       1.6 to 3.25 GHz, and 0.991 near 1.8 GHz at ss_cold. ``make
       ground_sweep`` ran only tt and ss_hot.
     - Four more VSSO downbonds on the die edge beside the array, which do
       not couple to the first row, behind 0.3 nH of on-die route
       (``notes/failures.md``, six attempts).
     - ``make ground_sweep`` (``runs/ground_sweep``) at every corner, package
       at 0.5 to 2 times, idle and with the array's raised bias: K at least
       1.039 (ff_cold, twice the package) and mu at least 1.0015 from 0.1 to
       15 GHz, step 11.86 to 12.32 dB. The route swept from 0.1 to 0.7 nH
       keeps K at least 1.17, and the via array from 15 to 100 pH at least
       1.04.
   * - E2
     - major
     - Stability was swept only to 6 GHz. At ff_cold with twice the package
       |S11| was 1.27 at 10 GHz (mu -0.48), and on the modelled package mu
       was -0.03 at 12.6 GHz.
     - 58 ohm in series with the pre-driver cascode gate's MIM, which damps
       the negative resistance that the gate's return through the VSS bonds
       gave the cascode near 11 GHz. ``sparam`` and ``stab_loop`` sweep to
       15 GHz.
     - Project rows ``stability_15``, ``mu_15`` and ``stab_loop_15`` at every
       corner in ``signoff run``, and the same figures in ``make
       ground_sweep``: |S11| at most 0.998 from 0.1 to 15 GHz at every corner
       and package scale.
   * - E3
     - major
     - The large-signal figures come from 12 ns drive steps, before G2 has
       settled.
     - G2's bias resistor at 1 kohm (G2 itself settles in about 20 ns), and
       1 dB steps of 40 ns from -6 to +2 dBm in ``p1db``, with 2 dB steps
       of 12 ns below and of 16 ns above. ``p1db`` holds a tone 250 ns at
       the first step 1 dB into
       compression and prints its gain against the step's. The model's block
       runs still use 12 ns steps (pending).
     - Row ``settled_drive`` (at most 0.05 dB) at every corner in ``signoff
       run``: 0.006 to 0.024 dB in the first run of the final circuits.
   * - E4
     - major
     - The step falls to about 11.7 dB where the high range is 6 dB under
       its OP1dB.
     - An ``opstep`` bench drives both ranges, two drivers side by side,
       with the same settled steps and prints the step at 6 dB under the
       high range's OP1dB and each range's gain rise. A higher idle current
       flattened the rise (0.14 dB) but took PAE at ss_hot under 15 %, so the
       rise stays near 2 to 4 dB.
     - Row ``step_op`` (11.4 to 12.6 dB) at every corner in ``signoff
       run``: 11.71 dB at tt and 11.89 dB at ss_hot in the first run of the
       final circuits.
   * - E5
     - major
     - ``function`` read each range about 80 ns after its RANGE edge, before
       G2 settled, and gated only the high range's gain, so a slow
       ``jd_rsw`` or lost VCAS_SW decoupling passed.
     - A ``toggle`` bench that starts from a settled bias and holds each
       range long enough to read its settling, with the settled step and
       the settling time after each edge as project rows, and a planted
       fault in the VCAS_SW decoupling. ``function`` no longer prints a
       step.
     - Rows ``toggle_step`` (11.4 to 12.6 dB) and ``toggle_settle`` at every
       corner in ``signoff run``, results in the README. Each range was
       first held 1.1 us against a limit of 1 us; to shorten CI it is now
       held 650 ns and the limit is 500 ns (settling has taken 88 to
       166 ns). The fault ``vcas_sw_decoupling_oversized`` (1.6 nF on
       VCAS_SW) leaves the output unsettled at the next edge and fails
       ``toggle_settle`` (both edges at ff_cold in a scratch ``signoff
       sim``), while the small-signal step moves by 0.2 dB only.
   * - E6
     - minor
     - The recorded ``toggle_full`` predated the package and read the supply
       89 mV low at ff_cold, while this page quoted dips of 17 to 18 mV.
     - ``toggle_full`` on the package at ff_cold and ss_cold, with the bias
       settled for 400 ns before the first edge, the supply's recovery, and
       VDDP, VBN, VBP and G2 through the toggle.
     - ``make toggle_full`` (``runs/toggle_full``): 1.883 V on the die at
       ff_cold and 1.705 V at ss_cold before the toggle. The dips (72 mV at
       ff_cold, 40 and 21 mV at ss_cold) are the RF ripple of the high range,
       and the supply averaged over one period stays within 10 mV at every
       edge, so it needs no time to recover. Through the toggle VDDP moves
       by at most 11.6 mV, VBN by 4.5 mV, VBP by 0.5 mV and G2 by 7.1 mV.
       The stress table in the datasheet takes the worse of the two corners.
   * - Q1
     - critical
     - The page's budget (9 dBm OP1dB with 39.3 mA at 1.71 V) gives a PAE of
       about 11 % at ss_hot, under the 15 % limit.
     - The OP1dB budget restated as 11 dBm at the worst corner, which gives
       about 18 % with that current.
     - A reading of the page. The ``pae`` row at every corner in ``signoff
       run`` (README).
   * - Q2
     - major
     - The second-edge bonds were modelled without the on-die route that
       reaches them. By the reader's estimate 0.7 to 1.0 nH for a route
       across the die would undo most of their effect.
     - The bonds moved to the edge beside the array, and ``lroute`` (0.3 nH)
       added to the package model with its own sweep.
     - ``make ground_sweep`` route sweep (``runs/ground_sweep/route_sim.log``):
       K at least 1.15 up to 0.7 nH at every corner. Scratch sparam decks of
       the earlier design at ff_cold with twice the package gave 1.012 at
       0.7 nH and 0.998 at 1.0 nH.
   * - Q3
     - major
     - The cascode gate resistor was sized at idle, while the pre-driver
       draws about 9 mA at OP1dB and its cascode's gm rises with it.
     - The resistor went from 39 to 58 ohm, which clears 11 GHz with the
       pre-driver at about 9 mA. The loop near 3 GHz that the raised
       pre-driver brings back with the package doubled is open: 120 ohm or
       more damps it, but 160 ohm cost 1.6 dB of OP1dB at ss_hot.
     - ``make ground_sweep``, pre-driver raised by 140 uA
       (``runs/ground_sweep/predrv_raised_sim.log``): K at least 1.008 near
       11 GHz. With the array raised too, K is 0.743 near 2.9 GHz at ff_cold
       and 0.994 at tt with twice the package, and at least 1.13 on the
       modelled package at every corner. On the final circuits, with the
       RFOUT damping, K is at least 1.014 (ff_cold, twice the package,
       2.25 GHz). No transient at full drive was searched for spurious
       tones.
   * - Q4
     - minor
     - The twelve off cells load G2 with about 0.7 mS more conductance in
       the low range, which the page's budget leaves out.
     - ``sparam`` prints G2's conductance in both ranges beside its
       capacitance.
     - ``sparam`` at tt: 2.05 mS in the high range and 2.19 mS in the low
       range at 2.0 GHz. The measured step already holds its effect.
   * - Q5
     - minor
     - The class-J loads on the page do not derive from one Ropt, and Z(f0)
       is at about 36 deg rather than 45 deg.
     - Taken with the class-J stage in the next piece of work.
     - Open, on the pending list as ``z2_real_part``.
   * - Q6
     - minor
     - The pre-driver's 4.0 nH load cannot resonate near 2 GHz with G2
       behind the DC block, so the page's description was wrong.
     - The page says that the load resonates a little below the band, where
       the loop gain peaks, and gives the driver's S21 slope.
     - ``predrv_loop``: |T| peaks near 1.6 GHz. ``sparam`` at ss_hot: S21
       14.1 dB at 1.9 GHz and 15.0 dB at 2.1 GHz.

Review of the class-J network
-----------------------------

F1 to F5 come from a reading of the architecture after the class-J network,
the 1 kohm G2 bias resistor and the settled drive steps
(``doc/architecture.rst``) against the specification, by a reader given only
those two documents, who worked each case by hand and with small ngspice
decks of its own on the kit. The reader did not simulate the whole driver.
The RFOUT damping branch came after this reading, from ``make
ground_sweep`` on the same network.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - F1
     - critical
     - The page's own figures do not close the PAE budget: sixteen cells at
       5 mA peak give at most 40 mA of fundamental current, about 10.2 dBm
       at RFOUT into 20.6 ohm through the network, and PAE near 16.5 % at
       1.71 V. The stage is limited by current, so PAE falls as 1 / VDD, and
       slow transistors at 85 C with 1.89 V is worse than ss_hot. Ropt was
       quoted as both 21 and 18 ohm.
     - One Ropt (Re Z(f0), near 21 ohm) for every budget on the page. A
       ``p1db`` run at ss, 85 C and 1.89 V.
     - ``signoff run``: PAE at OP1dB at ss_hot 17.2 % at ss_hot (OP1dB 10.77 dBm). ``make crossings``
       with ss_hot_hv (ss, 85 C, 1.89 V) added, not yet run on the final
       circuits.
   * - F2
     - major
     - The class-J loads are judged at 2.0 GHz only. X(2 f0) is the small
       difference of two susceptances and moves 2.4 times as fast as
       frequency: about 1.4 times -(3 pi / 8) Ropt at 1.9 GHz and 0.83 times
       at 2.1 GHz by the reader's network model.
     - ``classj`` prints the angle, X(2 f0) / Ropt and Re Z(2 f0) / Ropt at
       1.9 and 2.1 GHz as well. The miss is on the pending list with the
       corner spread.
     - ``classj`` at tt: X(2 f0) / Ropt -1.65 at 1.9 GHz, -1.23 at 2.0 GHz and -0.93 at 2.1 GHz. On the pending list
       (``z2_real_part``, ``jewel_drive:spec:classj_x2``).
   * - F3
     - minor
     - The 2 f0 trap (2.28 nH, 0.76 pF) resonates near 3.8 GHz, not at 2 f0
       as the page said.
     - The page and the netlist's comment give 3.8 GHz, the value that the
       network was solved with.
     - ``classj``: Z(2 f0) as built, above.
   * - F4
     - minor
     - G2 returns through Rb and the replica's 1/gm (about 1 kohm), so its
       time constant is about 35 ns, not 20 ns. G1's bias pole (about
       55 ns) leaves about 6 % of its shift at 150 ns, so a 150 ns reference
       tone is not settled. The model's block runs still use 12 ns steps.
     - The reference tone is held 250 ns, and ``p1db`` prints how far it
       still moves over its last 50 ns. The model's steps stay on the
       pending list (``model_tables_settled``).
     - ``signoff run``: ``settled_drive`` 0.014 to 0.043 dB (0.043 dB at ss_hot), drift of the held
       tone at most 0.012 dB over its last 50 ns.
   * - F5
     - minor
     - Cells 1 to 4 have their cascode gates on VDD and cells 5 to 16 on
       VCAS_SW, which rises above VDD under drive, so the two groups carry
       different currents at drive and the step at drive can move by up to
       0.6 dB by the reader's one-cell run.
     - The step at drive is a row (``step_op``, from ``opstep``), and
       ``toggle_full`` prints VCAS_SW under full drive.
     - ``signoff run``: ``step_op`` 11.60 to 11.87 dB.

Review of the datasheet
-----------------------

G1 comes from a reading of the datasheet against the reader's own runs of
the whole driver in its QFN.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - test or run, and its result
   * - G1
     - major
     - Stress stopped at +3 dBm, ff_cold; toggle column predated the
       circuit; power-up gave no settling time.
     - Peaks over the whole drive to +7 dBm, four corners; toggle figures
       withdrawn; settling printed.
     - ``p1db``: pre-driver CS Vgs 1.948 V at ss_cold.
