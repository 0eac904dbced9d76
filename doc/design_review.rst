.. ----------------------------------------------------------------------
.. design_review.rst                findings of the reviews and their cover
.. ----------------------------------------------------------------------

=====================
mespix design review
=====================

1. Scope
========

This table follows every finding of the design review of the plan and every case of the second review. Each row names the test or run that covers the finding and its state. A row stays open until the part that it guards is built, and its open work is a row of signoff/pending.

2. Findings of the design review
================================

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - id
     - finding
     - covered by
     - state
   * - R1
     - A vramp step of the log-scale schedule pulls the floating photodiode down through C_IN, so the code-0 pixel holds code 1 unless the vramp gain is measured and applied.
     - The calibration bench of the pixel.
     - open, unbuilt:block:schedule
   * - R2
     - The fault dummies_deleted may escape LVS if the dummies are dropped as shorted devices.
     - RESULT_R2
     - STATE_R2
   * - R3
     - The fault schedule_swapped crashes the calibration, and a crash is no catch.
     - The schedule unit tests as a command fault.
     - open, unbuilt:fault:schedule_swapped
   * - R4
     - Calibration at ss and ff cannot use the typical C_PD.
     - The calibration bench, which measures C_PD at its own corner.
     - open, unbuilt:block:schedule
   * - R5
     - Two hand checks had the wrong sense: reversing the ramp flips only the delay term, and the supply check must divide by k.
     - RESULT_R5
     - STATE_R5
   * - L1
     - V_func and vramp stepped at the same instant leave the held value between codes.
     - The calibration bench, with each V_func step leading its vramp step.
     - open, unbuilt:block:schedule
   * - L2
     - guard_ring_removed escapes where devices carry their own rings, and a check that finds no channels passes.
     - The comparator is drawn with guard 0 (tests/test_comparator.py); the guard-ring check is not built yet.
     - partly covered, unbuilt:check:guard_ring
   * - L3
     - c_sh_shrunk at 10 fF may pass every row.
     - The fault and its hand check, with the pixel's sample-and-hold.
     - open, unbuilt:fault:c_sh_shrunk
   * - B1
     - CI on a 2-core machine must stay within 90 CPU minutes.
     - RESULT_B1
     - STATE_B1
   * - B2
     - Calibration as separate pixel runs costs about 36 CPU minutes.
     - The calibration bench with eight pixels in one transient.
     - open, unbuilt:block:schedule
