.. ----------------------------------------------------------------------
.. comparator_sg13g2_study.rst      sizing study of the SG13G2 comparator
.. ----------------------------------------------------------------------

==========================================
Comparator on SG13G2, first sizing study
==========================================

1. Purpose
==========

The SG13G2 comparator keeps the circuit, the instance names and the benches of SKY130. Its first cut (mespix/blocks/comparator.py, SIZES["sg13g2"], and xschem/sg13g2/comparator.sch) is drawn and clean in DRC and LVS, but it fails the offset, because x drifts over the 150 us hold. This report gives the causes found and the best sizing found so far, as the start of the comparator's design on this kit. It is no sign-off. Every figure comes from ``signoff sim`` of the shared benches on candidate schematics, outside sign-off and outside the repository, on the working tree of commit 7d16d31 on 2026-12-23, unless a sentence names a trial deck.

2. Causes of the drift
======================

The leakage paths onto x are listed in the following table, at ff (1.32 V) in trial decks with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - path
     - current
     - note
   * - thin-oxide auto-zero switch M3, gate at az = 0 V, y pulled to vss
     - 0.2 nA to 0.5 nA
     - the device is off with no gate-source voltage, and a longer L does not help (0.45 nA at L = 0.5 um, 0.52 nA at 1 um, 0.36 nA at 0.3/2 um)
   * - thin-oxide dummy M4, gate at az_b = vdd over x
     - about 40 pA
     - gate tunnelling into its own channel
   * - M1's thin-oxide gate, x 0.25 V above the switching point
     - about 10 pA for each um2
     - area-proportional tunnelling

A thick-oxide switch and dummies (sg13_hv_nmos) remove the first two paths. They settle auto-zero at ss within its 1 us only while the first stage's switching point there lies at about 0.45 V or lower, which sets M1 to a low current for its width.

3. Best sizing found
====================

The best candidate, G13, uses thick oxide for M3, M4 and M5 alone, a bias current of 0.5 uA, and four units of 5 um x 5 um for each of C_IN and C_RAMP. Its devices are listed in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - flavour
     - W/L (um)
   * - M1, first stage
     - sg13_lv_nmos
     - 2.0/0.25
   * - M2 and the generator's PMOS
     - sg13_lv_pmos
     - 0.5/2.0
   * - M3, auto-zero switch
     - sg13_hv_nmos
     - 2.0/0.45
   * - M4 and M5, dummies
     - sg13_hv_nmos
     - 1.3/0.45 and 2.0/0.45
   * - M6 and M8, second stage
     - sg13_lv_nmos, sg13_lv_pmos
     - 4.0/0.25 and 2.5/2.0
   * - M7 and M9, reset of the second stage
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.3/0.13 and 1.2/0.13
   * - M10 and M11, output inverter
     - sg13_lv_nmos, sg13_lv_pmos
     - 0.3/0.13 and 0.6/0.13

Its figures on the schematic are given in the following table. The offset is the mean and 3 sigma of 40 mismatch samples at 150 us.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 1.2 V
     - ss, 1.08 V
     - ff, 1.32 V
     - bound
   * - offset, mean - 3 sigma to mean + 3 sigma (mV)
     - -2.77 to 2.21
     - -5.05 to 4.16
     - 0.46 to 5.53
     - +/-10, design target +/-5
   * - delay (ns)
     - 19.5
     - 19.3
     - 18.4
     - at most 30
   * - trip difference (mV)
     - -1.31
     - -0.31
     - 0.87
     - +/-2
   * - M2's V_sd - V_dsat at the switching point (V)
     - 0.72
     - 0.54
     - 0.89
     - at least about 0.15
   * - charge_check
     - 0.992
     - not judged
     - not judged
     - 0.8 to 1.25 at tt
   * - delay_check
     - 0.569
     - not judged
     - not judged
     - 0.7 to 1.4 at tt

Auto-zero settles at ss to under 0.1 uV of x - y within the 1 us, from x and y 0.9 V apart either way, in a trial deck. The first stage draws 0.5 uA, and the comparator 2.4 uA after the decision.

4. G13 after extraction
=======================

The comparator is drawn at G13 by the same generator (mespix/blocks/comparator.py, SIZES["sg13g2"], with M3 to M5 thick-oxide, M4 and M5 at widths of their own and M8 apart from M2) and netlisted from xschem/sg13g2/comparator.sch. It is 75.10 um x 30.32 um (2277 um2), set by the 6 x 4 array of 5 um units, and it passes signoff's drc, lvs and pex and the project's layout check. The spec rows of ``signoff run signoff/comparator_sg13g2.toml --only spec`` on commit 866e8cc on 2026-12-23 on the extracted layout are given in the following table. The run is no sign-off, and the configuration is not in CI.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - bound
     - verdict
   * - offset_residual, mean - 3 sigma to mean + 3 sigma of 40 samples (mV)
     - -3.47 to 3.78
     - -4.66 to 1.97
     - -0.42 to 7.32
     - +/-10
     - met, over the 5 mV target at ff
   * - delay (ns)
     - 31.7
     - 33.3
     - 29.1
     - at most 30
     - missed at tt and ss
   * - trip_difference (mV)
     - 0.09
     - -2.80
     - 1.01
     - +/-2
     - missed at ss
   * - delay_check
     - 1.020
     - not judged
     - not judged
     - 0.7 to 1.4
     - met
   * - charge_check
     - 0.960
     - not judged
     - not judged
     - 0.8 to 1.25
     - met
   * - model_trip_error, model_shift_error (mV)
     - -0.18, 0.50
     - not judged
     - not judged
     - +/-2, +/-1
     - met
   * - model_bias_shift_error (mV)
     - -2.14
     - not judged
     - not judged
     - +/-1
     - missed, the model's values are still those of the first cut
   * - delay_term_check
     - no value
     - not judged
     - not judged
     - 0.8 to 1.25
     - the step frames find no crossing

The extraction adds the wiring of the larger array to y and out, which takes the delay from about 19 ns on the schematic to 29 ns to 33 ns.

5. Open points
==============

The candidate meets the offset limit, but not its design target at ss and ff on the schematic, and not at ff after extraction. On the schematic its delay check read 0.57, with the study's device capacitances on y and out and no wiring, where the estimate takes M6's gate at 2/3 W L C_ox while M6 runs in weak inversion. After extraction, with the capacitances recomputed in the kit's bench file and the extracted layout's own load, it reads 1.02, and why the two differ was not studied. M8 is five times M2 while M6 is twice M1, so the second stage does not run at M1's current density as design review S1 asks, and that offset is what holds the trip difference within 2 mV. C_IN of about 153 fF adds about 40 fF to the pixel's pd over the first cut, which the SG13G2 pixel's C_PD window of 100 fF to 180 fF must hold. The bias current is now a level of each kit's bench file (0.5 uA on SG13G2), and the writer and the device rows place thick-oxide devices beside thin-oxide ones. The delay after extraction, the trip difference at ss, the model's bias shift and the delay-term check must come back within their rows, and the model's values must be measured on the extracted comparator.
