jewel-drive architecture as built
=================================

jewel-drive is a 1.9 to 2.1 GHz NB-IoT transmit driver on SKY130 that drives the
50 ohm input of an external PA. It has two gain ranges 12 dB apart, selected by
the pin RANGE, from a 1.71 to 1.89 V supply over -40 to 85 C. The output stage
is a class-J array of sixteen cascode cells with capacitive harmonic
termination. This page describes the first cut as it stands in ``circuit/``.
It follows the planned architecture, and the section on changes lists where it
departs from it.

Signal path
-----------

::

   RFIN -> jd_inmatch -> G1 -> jd_predrv -> G2 -> jd_array (16 cells) -> DRN -> jd_outmatch -> RFOUT
           DC block,           CS + cascode,        CS gates shared,          choke + series       50 ohm
           pi C-L-C            Rf + MIM (FB),       cells 1-4 always on,      L and C, no shunt    PA input
                               tuned load on VDDP   cells 5-16 on RANGE
                          VBP -^                    ^- VBN (Rb, 2 pF filter)  DRN -> jd_stab -> G2
   jd_bias: constant-gm core with start-up -> VBN (array replica), VBP (pre-driver replica)
   jd_rsw (in jd_array): RANGE -> two inverters from VDD -> VCAS_SW
   VDDP: VDD through 12 ohm with 20 pF, feeds the pre-driver only

Blocks and ports
----------------

============== ==================================== ==================================================================
block          ports                                contents
============== ==================================== ==================================================================
jewel_drive    RFIN RFOUT RANGE VDD VSS             instantiates jewel_drive_open with FB tied to G1 and SB to G2
jewel_drive_   RFIN RFOUT RANGE VDD VSS G1 FB G2 SB all blocks, 100 pF of VDD decoupling, the VDDP filter, wire loads
open
jd_inmatch     RFIN G1 VSS                          5 pF DC block, pi section (20 fF, 6.0 nH, 0.47 pF)
jd_predrv      G1 FB OUT VBP VDD VSS                nfet_01v8 192/0.15 with 17 ohm degeneration under a
                                                    g5v0d10v5 400/0.5 cascode, 140 ohm termination to the
                                                    decoupled VBP, 4.7 nH tuned load, 440 ohm damping,
                                                    5 kohm feedback with a MIM to FB, 12 pF output DC block
jd_array       G2 DRN VBN RANGE VDD VSS             16 jd_cell, Rb 3 kohm, 2 pF on VBN, gate-bus MIMs, jd_rsw
jd_cell        G CG D VDD VSS                       nfet_01v8 36/0.3 under g5v0d10v5 150/0.5, 33 fF of C_H to VDD
jd_rsw         RANGE VCAS_SW VDD VSS                two inverters from VDD, the output one of g5v0d10v5 devices
jd_bias        VBN VBP VDD VSS                      beta-multiplier core on res_high_po, start-up, replicas
jd_stab        DRN G2 VSS                           about 4 kohm in series with 0.2 pF
jd_outmatch    DRN RFOUT VDD VSS                    2.74 nH choke, 10.1 nH and 0.89 pF in series to RFOUT
ind_q10        P N                                  L with series R = 2 pi 2.0 GHz L / 10
============== ==================================== ==================================================================

RANGE high turns on all sixteen cells, and RANGE low leaves cells 1 to 4 on.
Every CS gate stays on G2 in both ranges.

Output stage and class-J load
-----------------------------

Each cell idles at 0.25 mA (0.78 V on VBN). The cascode gates of cells 1 to 4
are on VDD, and those of cells 5 to 16 on VCAS_SW. With the cells' own
capacitance and C_H, the network is designed to present 35 + j35 ohm at 2.0 GHz
and about -j39 ohm at 4.0 GHz. The series branch to RFOUT has no shunt element
to VSS. A shunt capacitor there returned its current through the VSS bond wire
and took K under 1 near 3.5 GHz.

C_H returns to the decoupled VDD, not to VSS. At 1.89 V and a 5.7 V drain
peak it then sees about 3.8 V, under the 5.0 V rating of cap_mim_m3_1. Each
cell therefore has a VDD port.

Bias
----

The core is a beta multiplier whose gm follows 1/R of a res_high_po. VBN is
the gate of a replica of one cell's CS device at a quarter of its width
(62.5 uA). VBP is the gate of a replica of the pre-driver's CS device at 1/32
of its width with 32 times its degeneration (187 uA). VBP is decoupled by
5 pF in the pre-driver, so the bias resistor to G1 doubles as the input
termination. The start-up pulls the PMOS gate of the core down only while
the core is off.

Changes from the planned architecture
-------------------------------------

1. ``jd_cell`` has a VDD port, for C_H.
2. ``jd_stab`` has a VSS port, for the body of its poly resistor.
3. ``jd_predrv`` has an FB port, the feedback return, so that the loop can be
   opened by a testbench. The top level is split into ``jewel_drive_open``
   (with G1, FB, G2 and SB) and ``jewel_drive``, which ties FB to G1 and SB
   to G2. SB is the G2 end of ``jd_stab``, brought out in the same way so
   that the ``stab_loop`` testbench can open the RC feedback around the array.
4. The pre-driver runs from VDDP (12 ohm, 20 pF), and VDD decoupling is
   100 pF, to keep the output stage's RF current on VDD out of the tuned load.
5. The output network has no shunt element: choke, series inductor, series
   MIM. The choke is 2.74 nH.
6. The pre-driver is degenerated, has a 140 ohm input termination to the
   decoupled VBP and a damping resistor, and its feedback resistor is about
   5 kohm. It idles at about 6 mA rather than 4 mA. Its output DC block is
   12 pF, so that it does not divide the swing with the 1.33 pF of G2.
7. VBN carries a 2 pF MIM, which keeps RF on G2 out of the replica diode.
8. The output inverter of ``jd_rsw`` is built from g5v0d10v5 devices. The
   drain swing couples into VCAS_SW through the cascodes' Cgd and lifts it
   to about 2.3 V at ff_cold, over the rating of a 1.8 V device.

Budgets
-------

=========================================== ================= ====================
quantity                                    typical           source
=========================================== ================= ====================
pre-driver / array idle / bias current      6 / 4 / 0.3 mA    ``quiescent``
quiescent supply power                      16.4 mW           ``quiescent``
S21 high range, 1.9 to 2.1 GHz              16.1 to 16.7 dB   ``sparam``
gain step, 1.9 to 2.1 GHz                   11.86 to 12.29 dB ``sparam``
OP1dB, high range                           7.89 dBm          ``p1db``
PAE at OP1dB                                14.3 %            ``p1db``
=========================================== ================= ====================

The figures are from schematic runs of ``signoff run signoff/jewel_drive.toml``
at the typical corner. ``README.md`` carries the worst case of every row over
the corners.
