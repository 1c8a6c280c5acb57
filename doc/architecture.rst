jewel-drive architecture as built
=================================

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the
50 ohm input of an external PA. It has two gain ranges 12 dB apart, selected by
the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage
is a class-J array of sixteen cascode cells with capacitive harmonic
termination. This page describes the design in ``circuit/`` and the drawn
array in ``layout/``. The section on changes lists where it departs from the
planned architecture.

Signal path
-----------

::

   RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
           DC block,           CS + cascode,        CS gates shared,          choke, 2 f0 trap,    50 ohm
           pi C-L-C            Rf + MIM (FB),       cells 1-4 always on,      series MIM           PA input
                               tuned load on VDDP   cells 5-16 on RANGE
                          VBP -^                    ^- VBN (Rb, 2 pF filter)  DRN -> jd_stab -> G2
   jd_bias: constant-gm core with start-up -> VBN (array replica), VBP (pre-driver replica)
   jd_rsw (in jd_array): RANGE -> two inverters from VDD -> VCAS_SW
   VDDP: VDD through a small res_high_po with 20 pF to VSSO, feeds the pre-driver only
   VSS: ground of jd_inmatch, jd_predrv and jd_bias; VSSO: ground of jd_array, jd_stab,
   jd_outmatch and the decoupling; both downbonded to the paddle of the QFN

Blocks and ports
----------------

============== ==================================== ==================================================================
block          ports                                contents
============== ==================================== ==================================================================
jewel_drive    RFIN RFOUT RANGE VDD VSS VSSO        instantiates jewel_drive_open with FB tied to G1 and SB to G2
jewel_drive_   RFIN RFOUT RANGE VDD VSS VSSO G1 FB  all blocks, 100 pF of VDD decoupling to VSSO, the VDDP filter,
open           G2 SB                                the wire loads between blocks
jd_inmatch     RFIN G1 VSS                          15 ohm series pad, series 0.2 nH (with the 1.0 nH RFIN bond) and 1.23 pF, shunt 7.85 nH to
                                                    a 9 pF MIM, a lossy trap (34 ohm, 3.27 nH, 0.12 pF) at G1
jd_predrv      G1 FB OUT VBP VDD VSS                nfet_01v8 384/0.15 under a g5v0d10v5 1000/0.5 cascode with its
                                                    gate on VDD, held by 58 ohm and a 1.8 pF MIM, 4.0 nH tuned
                                                    load to VDDP, Rf 325 ohm with 3.6 pF
                                                    from the drain to FB, G1 biased from VBP through 2.5 kohm,
                                                    14.5 pF output DC block
jd_array       G2 DRN VBN RANGE VCAS_SW VDD VSS     16 jd_cell, Rb 1 kohm, 2 pF on VBN, gate-bus MIMs (0.8 pF on
                                                    VDD, 4.1 pF on VCAS_SW), jd_rsw
jd_cell        G CG D X VDD VSS                     nfet_01v8 60/0.3 under g5v0d10v5 200/0.5, 33 fF of C_H to VDD;
                                                    X is the cascode source
jd_rsw         RANGE VCAS_SW VDD VSS                two inverters from VDD, the output one of g5v0d10v5 devices
jd_bias        VBN VBP VDD VSS                      beta-multiplier core on res_high_po, start-up, replicas
jd_stab        DRN G2 VSS                           4.3 kohm in series with 0.2 pF
jd_outmatch    DRN RFOUT VDD VSS                    1.63 nH choke to VDD, a trap of 2.28 nH and 0.76 pF resonant
                                                    near 3.8 GHz in series with 2.7 pF to RFOUT,
                                                    50 ohm and 0.2 pF from RFOUT to VSS
jd_decouple    VDD VCAS_SW VSSO                     100 pF from VDD and 16 pF from VCAS_SW to VSSO (in
                                                    ``jewel_drive.sp``, shared with the model's block benches)
jd_vddp_filter VDD VDDP VSS VSSO                    12.6 ohm from VDD to VDDP, 20 pF from VDDP to VSSO
ind_q10        P N                                  L with series R = 2 pi 2.0 GHz L / 10
============== ==================================== ==================================================================

RANGE high turns on all sixteen cells, and RANGE low leaves cells 1 to 4 on.
Every CS gate stays on G2 in both ranges, so the pre-driver sees about 2.35 pF
in either range.

Output stage and class-J load
-----------------------------

Each cell idles at 0.25 mA (about 0.78 V on VBN) and is half-wave rectified
at full drive. The high range's gain rises by about 2 dB before it
compresses. Twice the idle current flattened it to 0.14 dB, but took PAE at
OP1dB under 15 % at ss_hot, so the idle current stays.

Under drive the rectified RF shifts the mean of G2 through the gates'
charge, and G2 returns through Rb (1 kohm) and the replica's 1/gm against
the 14.5 pF DC block with about 35 ns, while G1's bias pole takes about
55 ns. The large-signal
benches therefore hold each 1 dB drive step near compression for 40 ns, and
``p1db`` checks the step 1 dB into compression against a tone held there for
250 ns from the quiescent point (row ``settled_drive``, within 0.05 dB), and
prints how far the held tone still moved over its last 50 ns. The cascode gates of cells 1 to 4 are on VDD, and those of
cells 5 to 16 on VCAS_SW. At the current peak the cascode leaves about 0.3 V
for the CS device, so the CS device (60 um at L 0.3) is sized to carry the
peak of about 5 mA a cell in triode, and the cascode (200 um at L 0.5) to
need only about 1.2 V of Vgs at that current. The stack's knee then stays
near 0.5 V.

The load at DRN is Ropt (1 + j) at f0 and close to -j (3 pi / 8) Ropt at
2 f0, with Ropt (taken as Re Z(f0)) near 21 ohm, one value for every budget on
this page:

================= ======================== =========================================
harmonic          target                   as built (``classj``, tt, extracted array)
================= ======================== =========================================
f0 = 2.0 GHz      Ropt (1 + j)             21.3 + j21.9 ohm (45.7 deg)
2 f0 = 4.0 GHz    -j25.1 ohm, Re <= 2.1    2.62 - j26.2 ohm
================= ======================== =========================================

The choke resonates the drain capacitance (cells, C_H and wiring) and gives
the inductive half of the f0 load. The trap is a parallel LC near 2 f0 in the
series branch (3.8 GHz, a little low, as the network was solved with it),
so at 2 f0 the load is cut off and DRN sees the choke with the
drain capacitance. At f0 the branch is 50 ohm with a small inductive part,
and the drain's real part comes from 50 ohm in parallel with the losses of
the choke and the cells.

Two of the second-harmonic conditions are out of reach with inductors of Q
10, and ``notes/failures.md`` gives the scans behind this. The reactance at
2 f0 is the small difference of the drain capacitance's and the choke's
susceptance, so it moves by about 27 % between the ss corners (high MIM
capacitance, -7.5 % and -9.9 % from -(3 pi / 8) Ropt) and ff_cold (+19 %),
and it moves faster still across the band (-1.6 Ropt at 1.9 GHz and -0.96
Ropt at 2.1 GHz at tt, ``classj`` prints both). And its real part is set by
the choke's and the trap's own losses and by the cells' conductance at
4 GHz, 0.10 to 0.16 Ropt. A 2.28 nH trap keeps that
real part lowest, because its parallel resistance at 2 f0 grows with its
inductance, at some loss at f0.

The class-J loads cost efficiency in this network. Against the earlier
network (38 deg, X(2 f0) = -0.71 Ropt, Ropt 23.8 ohm) the same scratch
compression run at ss_hot (the ``p1db`` deck on the extracted array) gave 0.8 dB less OP1dB and about 4 % less PAE,
because Ropt is lower and the network passes a smaller part of the drain's
power. ``p1db`` prints that part at OP1dB (``network_eff_pct``).

A 50 ohm and 0.2 pF branch from RFOUT to VSS damps the output above the
band. With the package at twice its inductance the output port was nearly
lossless near 7 GHz and K fell to 0.95 at ss_cold with the raised bias. The
trap keeps the branch off DRN at 2 f0, and it takes about 1.5 % of the power
at f0.

The drain power near the knee limit is (VDD - Vknee)^2 / (2 Ropt). With
Ropt = 18 ohm the stage is limited by the current of the cells rather than by
the knee: about 37 mA of fundamental current for 9 dBm at RFOUT. C_H returns
to the decoupled VDD, so that it sees the drain swing about VDD rather than
about VSS (3.8 V peak at 1.89 V).

Pre-driver
----------

The pre-driver is a shunt-feedback stage: a CS device under a cascode with
its gate at VDD, a tuned load, and Rf in series with a MIM from the drain
back to G1. The 4.0 nH load resonates with G2 (2.35 pF, ``cg2_hi_pf`` in
``sparam``, behind the 14.5 pF DC block), the cascode's drain and the
feedback branch a little below the band, and the loop gain peaks near
1.6 GHz (``predrv_loop``). The whole driver's S21 still rises across the
band, from 14.1 dB at 1.9 GHz to 15.0 dB at 2.1 GHz at ss_hot, because the
input match and the output network set its slope. Rf sets the gain and the
input resistance. G1 is biased from VBP through 2.5 kohm, which neither
terminates the input nor takes part in the loop. The input network is a
15 ohm series pad and a band-pass L match, whose series branch is capacitive
in the band, and a lossy trap at G1 that adds loss from 5 to 7 GHz.

With shunt feedback at a conjugately matched input, the return ratio is
T = A / (A + 2) for a bilateral Rf (A = gm RL), which stays under 1 whatever
the input network, because a lossless network keeps the match at every node.
A loop gain over 0 dB therefore needs an input conductance at G1 larger than
the source's. We set the input resistance low within the S11 limit: at
S11 = -10 dB (reflection 0.316) it may be as low as Rs / 1.92, which gives
T = 1.92 A / (A + 2.92), at most +5.7 dB. The series pad does the same with
RFIN matched: it adds to the source resistance that the loop sees at G1 but
not to the amplifier's input, so with 15 ohm the ratio k = (50 + 15) /
(50 - 15) is about 1.9 and T = k A / (k + 1 + A). The loop gain peaks at
1.3 dB at ss_hot and 6.5 dB at ff_cold, and crosses 0 dB just below the band
at the slow corners.

The cascode's gate is held at RF ground by a 1.8 pF MIM to VSS, with 58 ohm
in series. Without the resistor the gate's return through the VSS bonds made
the cascode present a negative resistance at its source near 11 GHz, which
reached RFIN: at ff_cold |S11| was 1.39 at 10.8 GHz with the package doubled.
58 ohm clears it also with the stage raised to the 9 mA it draws at OP1dB.
A larger resistor (120 ohm and more) also damps the loop near 3 GHz that the
raised pre-driver brings back with the package doubled (see the review), but
it lets the gate swing under drive: 160 ohm cost 1.6 dB of OP1dB at ss_hot.

The pre-driver idles at about 5 mA and rises in class AB to 9 to 11 mA at
the driver's OP1dB.

Grounds and package
-------------------

The driver has two ground pins. VSSO carries the array's current: the array,
``jd_stab``, the output network's return and the VDD and VDDP decoupling sit
on it. VSS is the reference of the input: the input match, the pre-driver
and the bias sit on it. On one shared ground the array's current moved the
pre-driver's source against RFIN, a reverse path around the whole driver that
took K to 0.63 at ss_cold with the raised bias. VDDP is decoupled to VSSO, so
the pre-driver's tank, and with it G2, moves with the array's sources.

The driver is assembled in a 16-lead 3 x 3 mm QFN with an exposed paddle,
modelled in ``benches/jd_package.inc`` and used by every bench. Both grounds are
downbonded to the paddle, which is soldered to the board's ground through its
via array (30 pH):

============ ========================================= ============== ==========
pin          bonds                                     inductance     coupling
============ ========================================= ============== ==========
RFIN, RFOUT  lead 0.3 nH, one 0.7 mm bond               1.0 nH         none
RANGE        lead 0.3 nH, one 0.7 mm bond               1.0 nH         none
VDD          lead 0.3 nH, two 1.0 mm bonds              1.0 nH each    0.48
VSSO         eight 0.6 mm downbonds, pads 1 to 8, and     0.6 nH each    0.11 to 0.43;
             four on the edge beside the array, pads               0.12 to 0.29
             31 to 37 at 200 um, behind 0.3 nH of route                there
VSS          two 0.6 mm downbonds, pads 14 and 15       0.6 nH each    0.43, and
                                                                       0.06 to 0.12
                                                                       to VSSO
============ ========================================= ============== ==========

Bonds are 1 nH per mm with 0.18 ohm per mm, the skin resistance of 25 um
gold at 2 GHz. The coupling of two bonds is the mutual inductance of two
parallel wires at the pad distance over the self inductance of one (pads at
100 um pitch). The RF bonds are absorbed into the matches: the RFIN bond
replaces 1.0 nH of the input's series inductor, and the series MIM of the
output network (2.4 pF) is sized with the RFOUT bond in series.

The load current returns from the board through the VSSO bonds, and their
voltage degenerates the array in proportion to its transconductance, so the
high range loses more gain than the low range. The pre-driver's feedback
resistor senses its drain against VSS, so the difference between VSSO and VSS
also feeds back into the pre-driver, again in proportion to the array's
current. The VSS bonds sit in the same row as the VSSO bonds, with pads 9 to
13 left empty, so that their mutual coupling makes VSS follow the right share
of the VSSO bond voltage. Closer VSS bonds overcompensate (the step rises
with frequency), and uncoupled ones leave the high range short (it falls).
The bond order is therefore part of the design, and ``notes/failures.md``
records the orders that were tried. The coupling coefficients come from
``tools/package_coupling.py``.

Four more VSSO bonds come from pads 200 um apart on the die edge beside the
array, at right angles to the first row. They do not couple to the first row,
so they shorten the array's return without moving the balance between VSSO
and VSS. An on-die route of about 0.3 nH (0.4 mm of top metal, 50 um wide)
takes the array's current to them, and the package model carries it as
``lroute``. With the eight bonds
of the first row alone, the array's current through them fed back to G2 and
G1 strongly enough that K fell to 0.75 near 3 GHz at ff_cold with every
package inductance doubled. With twelve, K and mu stay above 1 from 0.1 to
15 GHz at every corner with the package from 0.5 to 2 times its inductance
(``make ground_sweep``).

The step on this package is given in the README at every corner, with the
sweeps of the package (0.5 to 2 times every inductance) and of the paddle's
via array (15 to 100 pH).

Bias
----

The core is a beta multiplier whose gm follows 1/R of a res_high_po. VBN is
the gate of a replica of one cell's CS device at a quarter of its width
(62.5 uA), and VBP is the gate of a replica of the pre-driver's CS device.
The start-up pulls the PMOS gate of the core down only while the core is off.

Drawn array
-----------

``layout/jd_array.py`` draws ``jd_array`` from the kit's own device layouts
(Magic's generators) with gdstk. The four always-on cells sit at the centre of
a 4 x 4 grid and the twelve switched cells around them, so both groups share a
centroid. G2 and DRN are fed symmetrically, every cell has its C_H beside it,
and dummy devices close the rows. The sign-off of the whole driver uses the
extracted array (capacitance only), and the other blocks stay schematics with
estimated wire loads between blocks. VCAS_SW needs about 20 pF to hold the
switched cascodes' gates at RF ground: 4.1 pF is drawn in the array and 16 pF
sits beside it in ``jewel_drive_open`` (not drawn yet), on the port VCAS_SW.

Behavioural model
-----------------

``jdmodel`` cuts the chain at G1 and G2 into three blocks: the input match,
the pre-driver with the bias core and the VDDP filter, and the array with
``jd_stab`` and the output network. The cut at G1 is referenced to VSS and the
one at G2 to VSSO, because the pre-driver's return and the array's sources sit
there. A cut referenced to the board's ground put the VSSO bond's bounce on
every cell's Vgs and read the step 0.5 dB low.

Each block is simulated alone through the corner's netlists
(``benches/model``): its S-parameters from 0.5 to 6 GHz, a stepped drive at
2.0 GHz and ``.noise`` at 2.0 GHz. The input match gives an exact Thevenin
source at G1. The pre-driver is driven from it into the array block's
small-signal input impedance, and its G2 voltage is turned into the EMF
behind its own output impedance. The array block is driven from that EMF
through the same impedance, so its own large-signal input impedance is in its
curve. Two details matter for OP1dB. The source's DC block is taken from the
pre-driver's output impedance at 10 MHz (14.5 pF), because the G2 bias settles
through Rb against it and still moves during each 12 ns drive step of the
block runs. And
each block draws the other's idle current through the package.

The model composes the blocks' tables (gain and phase against drive level, in
dB), never a fit of the whole driver's curve. The model bench runs the whole
driver's stepped drive on transistors beside the blocks and prints the OP1dB
of both. Two tones 1 MHz apart are run through the composed AM-AM and AM-PM as
an envelope, which assumes that the bias networks follow the envelope.

Changes from the planned architecture
-------------------------------------

1. ``jd_cell`` has a VDD port, for C_H.
2. ``jd_stab`` has a VSS port, for the body of its poly resistor.
3. ``jd_predrv`` has an FB port, the feedback return, so that the loop can be
   opened by a testbench. The top level is split into ``jewel_drive_open``
   (with G1, FB, G2 and SB) and ``jewel_drive``, which ties FB to G1 and SB
   to G2. SB is the G2 end of ``jd_stab``, brought out in the same way so
   that the ``stab_loop`` testbench can open the RC feedback around the array.
4. The pre-driver runs from VDDP, and VDD decoupling is 100 pF, to keep the
   output stage's RF current on VDD out of the tuned load.
5. Ropt is about 18 ohm rather than 35 ohm. The output network is a choke,
   a 2 f0 trap and a series MIM, with no shunt element to VSS, because a
   shunt capacitor returned its current through the VSS bond wire and took K
   under 1 near 3.5 GHz.
6. The pre-driver's output DC block is 14.5 pF, so that it does not divide the
   swing with the capacitance of G2.
7. VBN carries a 2 pF MIM, which keeps RF on G2 out of the replica diode.
8. The output inverter of ``jd_rsw`` is built from g5v0d10v5 devices. The
   drain swing couples into VCAS_SW through the cascodes' Cgd and lifts it
   to about 2.3 V at ff_cold, over the rating of a 1.8 V device.
9. Every resistor uses one of the kit's drawn res_high_po widths, so that
   every block can be drawn.
10. The driver has a second ground pin, VSSO, for the output stage.
11. ``jd_array`` has a VCAS_SW port for the outside part of its decoupling,
    and ``jd_cell`` an X port, the cascode source, so that the benches probe
    the same net in the schematic and in the extraction.
12. The package is part of the design: the order of the ground downbonds
    sets the gain step, and the RF bonds are part of the input match and the
    output network.
13. G1 is biased through 2.5 kohm rather than 10 kohm, which moves the pole
    of G1's bias network from about 0.8 MHz to about 3 MHz.
14. VSSO has four more downbonds on the die edge beside the array, and the
    pre-driver's cascode gate returns through 58 ohm, so that the driver is
    stable to 15 GHz with the package's inductance from 0.5 to 2 times.

Budgets
-------

============================================= ======================== ===============================
quantity                                      budget                   limit it serves
============================================= ======================== ===============================
S21, high range, 1.9 to 2.1 GHz               at least 13.5 dB, ss_hot gain at least 12 dB
output network loss                           2 dB                     OP1dB, PAE
OP1dB, high range, 2.0 GHz                    11 dBm at the worst      at least 8 dBm, and PAE
                                              corner                   at least 15 %
supply current at OP1dB, ss_hot: array,       30 + 9 + 0.3 mA          PAE at least 15 %
pre-driver, bias
gain step, 1.9 to 2.1 GHz, on the package     11.75 to 12.25 dB        11.4 to 12.6 dB
pre-driver loop phase margin, every crossing  at least 60 deg          at least 45 deg
jd_stab loop gain, 0.1 to 15 GHz              at most -18 dB           at most -6 dB
K and mu, 0.1 to 6 GHz                        at least 1.2             above 1
K and mu, 0.1 to 15 GHz, package 0.5 to 2x    above 1                  above 1
peak stress, every corner, stepped drive     nfet_01v8 1.95 V, g5v0d10v5 Vdg 5.5 V, MIM 5.0 V
to +7 dBm available
============================================= ======================== ===============================

``README.md`` carries the worst case of every row over the corners, with the
run that made it.
