.. ----------------------------------------------------------------------
.. primitives_sg13g2.rst            datasheet of the SG13G2 primitives
.. ----------------------------------------------------------------------

===========================
Layout primitives, SG13G2
===========================

1. Description
==============

The primitives of "Layout primitives, SKY130" are drawn on SG13G2 by the same generators, with the kit's rule values and layers from mespix/kits.py and the SG13G2 writer (mespix/writers/sg13g2.py). The writer places the kit's SG13_dev PCells with klayout.db, converts each instance to a static cell and writes the GDS under build/sg13g2 without context information. Six test structures are signed off by ``signoff run signoff/primitives_sg13g2.toml``: the matched pairs, the 1:4 mirror, the unit-capacitor array and the auto-zero switch, as on SKY130, and the photodiode of the size that the SG13G2 pixel will use. The transistors and the photodiode of a structure lie inside a p+ substrate ring tied to vss. The schematics are SPICE netlists in spice/sg13g2, written apart from the layout, with the kit's devices as X lines.

2. Writer
=========

The writer has the interface of the SKY130 writer. It writes a cell's devices, shapes, contacts and labels, and it gives each device's outline and terminal pins, from which the primitives compute their placement. A device's footprint is read back from the same drawing code in a scratch layout, so it always matches what is written. The devices are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - kind
     - drawn as
     - notes
   * - nfet, pfet
     - PCells nmos and pmos (sg13_lv_nmos, sg13_lv_pmos)
     - w of the PCell is the total over all fingers. The PCells draw no gate contact, so the writer adds a GatPoly pad with one contact and a Metal1 pad above and below every finger, 0.18 um from the body. A pfet gets NWell over its whole outline.
   * - nfet_thick, pfet_thick
     - PCells nmosHV and pmosHV (sg13_hv_nmos, sg13_hv_pmos)
     - drawn as nfet and pfet, with the gate pads of the writer. The ThickGateOx of nmosHV lies 0.27 um beside the Activ and 0.52 um beyond it, and that of pmosHV lies 0.62 um all round, with its NWell. The outline reaches 0.13 um past the oxide. The smallest device is 0.3 um wide, 0.45 um long for the nfet and 0.4 um long for the pfet.
   * - mim
     - PCell cmim (cap_cmim)
     - the bottom plate is Metal5 and the top plate TopMetal1. Beside the MIM the writer adds a 1.64 um TopMetal1 square on one TopVia1 over an extension of the Metal5 plate, which brings the bottom plate up as the SKY130 MiM's metal4 strip does.
   * - photodiode
     - Activ under the diode recognition layer (dantenna)
     - drawn by the writer, because the dantenna PCell covers the whole diode with contacts and Metal1. One row of contacts at a 1 um pitch lies 0.1 um inside one edge under a Metal1 strip, the diode's only metal.

A PCell is looked up by name and every parameter by its declared name, and every length must carry its unit, because the kit's library answers an unknown name with its default device and draws a bare 1.0 as 1 m. Contacts are arrays of cuts that fill their box at the kit's cut size and spacing. An ntap is Activ inside NWell without pSD, and a ptap is Activ under pSD 0.03 um larger. The writer joins n-wells closer than NW.b1 of "SG13G2 Layout Rules" (1.8 um), so that a PMOS and its tap lie under one n-well, as the kit's LVS and its latch-up rules ask. In the same way it merges ThickGateOx shapes closer than TGO.e (0.86 um), keeping the fill 0.34 um off thin-oxide Activ. Labels are text on the label datatype 25 of their metal, over metal of the top cell, and ports also carry a shape on the pin datatype.

The primitives take from the kit what differs between the two kits: the wiring stack for via stacks, the path from a tap to metal1 (SKY130 passes through li, SG13G2 contacts metal1 directly), the MiM plate layers, and the rule values. The SG13G2 rule values are those of the kit's own DRC decks, named as in "SG13G2 Layout Rules". The finger pitch is l + 0.38 um for fingers of 0.3 um and wider, and the outline is w + 0.96 um tall with the gate pads. The unit tests of the writer (tests/test_writer_sg13g2.py) hold that a bare number given as a PCell length fails, that an unknown PCell name fails, that a PMOS and its tap come out under one n-well, that footprints agree with the written GDS, that the ThickGateOx of a thick device encloses it by TGO.a and TGO.c, and that a wrong kit name (the made-up nokit) is refused.

3. Test structures
==================

The structures and their sizes are listed in the following table, with the area and the extracted wiring of the sign-off run (CELL.area_um2 and CELL.wiring_fF). The pairs and the mirror keep the SKY130 sizes. The switch and the unit capacitor are first cuts for the SG13G2 comparator, which sets its own sizes.

.. list-table::
   :header-rows: 1

   * - structure
     - devices
     - area (um2)
     - wiring (fF)
   * - pair_interdigitated
     - 4 fingers of 2/1 um a side, DABABBABAD
     - 175
     - 33.5
   * - pair_centroid
     - 4 fingers of 2/1 um a side, DABBAD over DBAABD
     - 223
     - 39.5
   * - mirror_1to4
     - 1 reference and 4 output fingers of 2/4 um
     - 262
     - 37.6
   * - capacitor_array
     - 4 + 4 units of 3.5 um x 3.5 um, ABBA over BAAB, ring of 16 dummy units
     - 1541
     - 47.7
   * - switch_az
     - NMOS 0.6/0.25 um with dummies of 0.3/0.25 um
     - 15
     - 2.9
   * - photodiode
     - 9 um x 9 um dantenna
     - 102
     - 2.0

Each structure is shown below as ``make pictures`` renders it from the built GDS with the kit's KLayout layer properties, on commit 4fa2e9f.

pair_interdigitated and pair_centroid:

.. image:: primitives_sg13g2_pair_interdigitated.png
   :width: 60 %

.. image:: primitives_sg13g2_pair_centroid.png
   :width: 60 %

mirror_1to4, switch_az and capacitor_array:

.. image:: primitives_sg13g2_mirror_1to4.png
   :width: 60 %

.. image:: primitives_sg13g2_switch_az.png
   :width: 30 %

.. image:: primitives_sg13g2_capacitor_array.png
   :width: 80 %

photodiode:

.. image:: primitives_sg13g2_photodiode.png
   :width: 40 %

The capacitor array's unit pitch is 10.72 um x 6.56 um, set by the TopMetal1 square of each unit, where the SKY130 array of 3 um units needs 649 um2. The SG13G2 pixel must plan for this.

4. Characterisation
===================

The figures below come from ``signoff run signoff/primitives_sg13g2.toml`` on commit 4fa2e9f on 2026-12-23 (the structures' run), at tt (1.2 V), ss (1.08 V, R, C and HBT wcs) and ff (1.32 V, bcs), 27 C, on the netlists extracted from the layouts. The pair and mirror benches are the SKY130 decks, with the kit's threshold mismatch of sg13_lv_nmos (3.9 mV um for one device) given by the configuration. The kit's model applies it without a further dependence on W and L.

The offsets of the pairs at 10 uA a side, the ratio error of the mirror at 10 uA and their checks are given in the following table, from 40 mismatch samples at each corner. The stretch rows allow mean - 3 sigma and mean + 3 sigma within +/-7.5 mV and +/-5 %.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - check at tt
   * - offset of pair_interdigitated, mean - 3 sigma to mean + 3 sigma (mV)
     - -6.24 to 7.06
     - -6.25 to 7.07
     - -6.24 to 7.05
     - sigma 2.22 mV, 1.137 times the Pelgrom estimate of 1.95 mV (0.7 to 1.4)
   * - offset of pair_centroid (mV)
     - -5.63 to 5.90
     - -5.63 to 5.90
     - -5.62 to 5.90
     - sigma 1.92 mV, 0.985 times the same estimate
   * - ratio error of mirror_1to4 (%)
     - -2.59 to 2.79
     - -2.55 to 2.74
     - -2.63 to 2.83
     - sigma 1.00 times gm/I times the threshold spread, and the nominal ratio 1.000 times the drawn 4 (0.95 to 1.05)

The Pelgrom estimate for four fingers a side is sqrt(2/4) 3.9 mV um / sqrt(2 um2), or 1.95 mV. The interdigitated pair spreads 15 % more than the centroid pair, whose mean offset is also smaller (0.14 mV against 0.41 mV at tt), and the interdigitated pair's mean + 3 sigma at ss (7.07 mV) lies within 0.5 mV of its stretch band. The kit carries no gradient across the die, so the difference is that of the two draws of 40 samples, and 40 samples give sigma only to about 11 %.

The photodiode bench (benches/photodiode.sp) discharges a released photodiode from V_reset (0.9 V) by 10 nA and holds two more at V_reset and at V_ref (0.4 V) for their leakage. C_PD is the ramp's (I + i_leak)(t_b - t_a) / (V_a - V_b) between V_reset - 50 mV and V_ref, so that the leakage is not absorbed into it. Its figures are given in the following table. The kit's diode models are the same at every corner, and so are the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, ss, ff
     - check at tt
   * - capacitance (fF)
     - 65.3
     - 1.033 times the junction charge of the model's area and perimeter diodes over the swing, 63.3 fF (0.9 to 1.1)
   * - leakage at V_reset (pA)
     - 71.0
     - 1.000 times the soft-breakdown current of the area diode, ibv exp(-(bv - V) / (nbv V_t)) (0.8 to 1.25)
   * - leakage at V_ref (pA)
     - 47.8
     - none
   * - mean leakage (pA)
     - 59.4
     - stretch row at most 100 pA

The extraction adds 2.0 fF of wiring to the diode's 63.3 fF, which is the difference in the capacitance check. The leakage does not scale with the diode's area, because the model's breakdown current does not, and at 59 pA it is about 6 % of 1 nA. The SG13G2 pixel's calibration counts it as dark current.

5. Layout check
===============

The project's layout check (``make rings``) runs on the SG13G2 structures with the kit's layers. SG13G2 has one Activ layer for diffusion and taps and no n-implant layer for NMOS, so the kit derives its check layers: a tap is an Activ piece that no GatPoly overlaps, a p+ tap lies under pSD outside NWell, and an n+ tap lies inside NWell without pSD. Every NMOS channel of the four transistor structures lies inside its closed p+ ring on vss (10, 12, 7 and 3 channels), and every ring, the photodiode's ring and the 16 dummy capacitor units reach their vss label through metal and vias alone. The capacitor array and the photodiode hold no transistor, and their schematics hold none either, so the guard-ring half of the check passes them only with ``--no-transistors``, which the Makefile gives them. The unit tests (tests/test_layout_check_sg13g2.py) draw an SG13G2 nmos inside its ring, which passes, and the same nmos without it, which fails.

A thick-oxide channel is GatPoly over Activ as well, so the check counts it as an NMOS or PMOS channel, and the schematic's sg13_hv_nmos and sg13_hv_pmos count with sg13_lv_nmos and sg13_lv_pmos.

6. What was not run
===================

The following were not run for this datasheet.

- PMOS structures, as on SKY130. The writer's PMOS and its tap under one n-well passed drc and lvs in trial cells, outside the project's configurations.
- Thick-oxide structures. A trial cell outside the project's configurations passed drc and lvs. It holds one row of a thin nmos, a thick switch of 2/0.45 with dummies of 1/0.45 and a second thin nmos inside a p+ ring, and a thick pmos with its n+ ring under one n-well. A second trial cell, a thick pmos switch between two thin pmos in one row inside an n+ ring, passed both as well.
- Gradients across the die, temperatures other than 27 C and the sf and fs corners.
- A bench of the capacitor array or of the switch, whose figures the SG13G2 comparator will measure.
- The photodiode under light: the kit's diode model carries no photocurrent, and the pixel's benches add it as a current source.
- Antenna and density rules, which the sign-off does not run on these cells.
