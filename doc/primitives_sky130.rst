.. ----------------------------------------------------------------------
.. primitives_sky130.rst            datasheet of the SKY130 primitives
.. ----------------------------------------------------------------------

===========================
Layout primitives, SKY130
===========================

1. Description
==============

The primitives are the matched pair, the current mirror, the unit-capacitor array and the switch. A primitive computes its placement once from the kit's rule values, and the SKY130 writer draws its devices with Magic's generators. Each of the four is signed off as a test structure with its ports labelled on metal. The transistors of a structure lie inside a p+ substrate ring tied to vss, and the capacitor array, which has no diffusion, needs none. The schematic of each structure is a SPICE netlist in spice/sky130, written apart from the layout. The test structures are drawn by mespix.blocks.structures and judged by ``signoff run signoff/primitives_sky130.toml`` for DRC, LVS and extraction, and their benches run at tt, ss and ff.

The matched pair and the current mirror place single-finger devices in rows, with dummy fingers at both ends of every row. Below each row run the metal1 tracks of its drains and sources, and above it the tracks of its gates. Every finger reaches its tracks with vertical metal2 stubs, the drain and source downwards and the gate upwards, so no two stubs cross. The tracks of one net meet on a metal2 riser beyond the end of the rows. The drain and source columns of a finger must lie far enough apart for two stubs, which needs a channel length of at least 0.17 um, and the drawing fails with a clear error below that.

2. Matched pair
===============

The pair places two devices, A and B, with the same number of fingers. The options are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - option
     - meaning
   * - arrangement
     - interdigitated or centroid, as described below
   * - fingers
     - fingers of each device
   * - dummies
     - dummy fingers at each end of every row, on the body net
   * - lead
     - the device whose finger comes first, A or B
   * - kind, w, l
     - nfet or pfet and the size of one finger

An interdigitated pair is one row, mirror-symmetric where the finger count is even (DABBAD for two fingers each). A common-centroid pair is two rows, the second the first with A and B exchanged (ABBA over BAAB for four fingers each), so it needs an even finger count. The rows of a PMOS pair lie in one n-well. The terminals are da, db, ga, gb, the common source s and the body. In the common-centroid arrangement both devices have their centroid at the centre of the array for every even finger count. An interdigitated pair with an odd finger count is not mirror-symmetric, and its centroids lie one finger apart.

The two test structures are pair_interdigitated (DABABBABAD) and pair_centroid (DABBAD over DBAABD). Each device has four fingers of 2/1 um, and the ports are da, db, ga, gb, s and vss.

The offset is measured by the pair bench (benches/pair_offset.sp), which drives 10 uA into each side of both pairs, with each drain tied to its gate and the sources on vss, and prints the difference of the two gate voltages. Forty mismatch samples with fixed seeds are run at each corner. The offset is given in mV in the following table. The stretch rows allow mean - 3 sigma and mean + 3 sigma within +/-7.5 mV, a quarter beyond the Pelgrom estimate of 3 sigma.

.. list-table::
   :header-rows: 1

   * - structure
     - corner
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - pair_interdigitated
     - tt
     - 0.06
     - 1.74
     - -5.16
     - 5.28
   * - pair_interdigitated
     - ss
     - 0.06
     - 1.74
     - -5.17
     - 5.29
   * - pair_interdigitated
     - ff
     - 0.06
     - 1.74
     - -5.15
     - 5.27
   * - pair_centroid
     - tt
     - 0.05
     - 1.87
     - -5.57
     - 5.67
   * - pair_centroid
     - ss
     - 0.05
     - 1.88
     - -5.58
     - 5.68
   * - pair_centroid
     - ff
     - 0.05
     - 1.87
     - -5.56
     - 5.66

The kit's model varies the threshold alone, with the same seeds at every corner, so the offset barely changes with the corner. The model has no gradients across the die, so the two arrangements differ here only by which samples fall on which finger.

The hand check is the Pelgrom estimate from the kit's threshold mismatch of nfet_01v8 (3.356 mV um for one device) and the drawn area, scaled with W and L as the model scales its threshold shift. For four fingers of 2/1 um a side it is 1.98 mV. The rows pair_sigma_check_interdigitated and pair_sigma_check_centroid hold the sigma of 40 samples at tt within 0.7 to 1.4 times that estimate, and the run gave 0.88 and 0.95. Outside CI, ``signoff sim signoff/primitives_sky130.toml pair --corner tt --samples 300`` on commit e28e01c, whose pair layouts are those of this datasheet, gave 0.94 and 1.02.

3. Current mirror
=================

The mirror places a diode-connected reference R and an output O of an integer ratio, interdigitated in one row. The options are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - option
     - meaning
   * - ratio
     - output fingers for each reference finger, an integer of at least 1
   * - fingers
     - fingers of the reference
   * - dummies
     - dummy fingers at each end of the row, on the body net
   * - kind, w, l
     - nfet or pfet and the size of one finger

The row is mirror-symmetric, with both centroids at its middle, where at most one of the two finger counts is odd (DOOROOD for 1:4 with one reference finger). The terminals are in (the reference's drain and every gate), out, the common source s and the body.

The test structure mirror_1to4 has one reference finger and four output fingers of 2/4 um, with ports in, out, s and vss. The ratio is measured by the mirror bench (benches/mirror_ratio.sp), which drives 10 uA into in and holds out at the voltage of in, so that both devices see one drain voltage. The ratio error is the output current over four times the reference current, less 1. It is given in percent in the following table, for 40 mismatch samples at each corner. The stretch row allows mean - 3 sigma and mean + 3 sigma within +/-5 %.

.. list-table::
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
   * - tt
     - 0.02
     - 0.78
     - -2.32
     - 2.35
   * - ss
     - 0.02
     - 0.77
     - -2.29
     - 2.32
   * - ff
     - 0.02
     - 0.79
     - -2.35
     - 2.38

The first draw of the structure had two reference fingers and eight output fingers of 2/2 um. In a sign-off run of that draw on 2026-12-22, before commit e28e01c and outside the project's history, its 3-sigma ratio error was 5.38 % at tt, over the 5 % of the row. At the same current, longer fingers run further into strong inversion, and the fingers of 2/4 um have a gm/I of 4.45 per volt.

The nominal ratio is compared with the ratio of the drawn widths (row mirror_ratio_check, within 0.95 to 1.05 at tt), and the run gave 1.000. The sigma of the ratio error is compared with gm/I of the reference, taken from a 1 % step of the reference current, times the Pelgrom threshold spread of one reference finger against four output fingers. The estimate is 0.65 %, and the row mirror_sigma_check holds the sigma of 40 samples at tt within 0.7 to 1.4 times it. The run gave 1.20, and 300 samples on commit e28e01c outside CI, with the mirror layout of this datasheet, gave 1.12. The estimate runs low for these fingers. A plain ngspice run outside the project on 2026-12-22 drove 10 uA into one diode-connected 2/4 um nfet for 200 samples, with the models, corner and mismatch settings of the sign-off's deck at tt. Its gate voltage spread by 1.41 mV, against the estimate of 1.31 mV for one device. What causes the difference was not studied.

4. Unit-capacitor array and switch
==================================

The test structure capacitor_array is the comparator's array of C_IN and C_RAMP drawn on its own. It holds four units of 3 um x 3 um for each of a and b, in common-centroid order (ABBA over BAAB), inside a ring of 16 dummy units on vss. Its top plates leave through the widened centre gap to a metal2 pin, as in the comparator. Its bottom plates are joined on the array's own metal2 lines, where the comparator drops each unit onto its tracks below. The ports are top, a, b and vss.

The test structure switch_az is the comparator's S_AZ, an NMOS of 0.84/0.25 um with a dummy of 0.42/0.25 um on each side. Its ports are a, b, phase, complement and vss. The vss label lies on the ring, and the others lie on the switch's own straps inside it.

Both structures are judged for DRC, LVS and extraction only, and no bench measures them.

5. Sign-off
===========

The figures above come from the sign-off run of ``make signoff`` on commit 8a6fca7 on 2026-12-23, which ended SIGNOFF PASS for primitives_sky130 with drc, lvs, pex, lock and spec passing. The run took 80 s of user CPU and 6 s of system CPU on 8 cores. The figures of the pair and the mirror are the same as in the run on commit e28e01c, whose layouts of those structures are equal to these on every layer. The structures are listed in the following table with the area that the run reported (CELL.area_um2).

.. list-table::
   :header-rows: 1

   * - structure
     - devices
     - area (um2)
   * - pair_interdigitated
     - 10
     - 185
   * - pair_centroid
     - 12
     - 231
   * - mirror_1to4
     - 7
     - 279
   * - capacitor_array
     - 24 MiM units
     - 649
   * - switch_az
     - 3
     - 19

LVS merges the parallel fingers of each device and drops the dummy transistors, whose terminals all lie on vss, and the dummy capacitor units, whose plates both lie on vss.

6. What was not run
===================

The following were not run for this datasheet.

- PMOS structures. A one-row PMOS mirror and a two-row PMOS pair are drawn in the unit tests, which check their metal spacing and their one n-well, but no PMOS structure went through DRC, LVS or extraction.
- Gradients across the die, which the kit's models do not carry, so the benefit of the common-centroid arrangement is not measured.
- Temperatures other than 27 C, and the sf and fs corners.
- A bench of the capacitor array or of the switch. Their capacitance and charge injection are measured only inside the comparator.
- The drops of the bottom plates that the comparator uses in place of the array's own lines.
- The ratio at drain voltages other than that of the reference, and the output resistance of the mirror.
