.. ----------------------------------------------------------------------
.. design_review.rst                findings of the reviews and their cover
.. ----------------------------------------------------------------------

=====================
mespix design review
=====================

1. Scope
========

This table follows every finding of "mespix design review", every case of its second review, every finding of its review of the revised pixel plan (Section 6), of its review of the pixel layout and calibration work (Section 7) and of its review of the first stage, the release studies and the SG13G2 port (Section 8), and the cases that the comparator's characterisation set on the pixel. Each row names the test or run that covers the finding and its state. A row stays open until the part that it guards is built, and its open work is a row of signoff/pending or an issue of the work order. The figures come from ``signoff run signoff/comparator_sky130.toml`` and ``signoff run signoff/pixel_pwm_sky130.toml``, run through ``.ci/run`` on a clean clone on 2026-12-23 on commit 33348d2, on the netlists extracted from the layouts (the comparator's run and the pixel's run), with the comparator's first stage loaded by a current source on vbias. Figures of the earlier inverter stage name their own runs: the pixel's run on commit 5fd3248 and the comparator's run on commit 0806527.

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
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) measures the vramp gain G from two pulses at its own corner and applies each V_k as the vramp step (V_k - V_min) / G. G was -1.345, -1.357 and -1.337 at tt, ss and ff in the pixel's run, and the zero-current pixel held code 0 in both scales at every corner.
     - covered
   * - R2
     - The fault dummies_deleted may escape LVS if the dummies are dropped as shorted devices.
     - The fault dummies_deleted, tried on a patched copy with ``signoff run --only lvs`` before it landed: LVS kept both dummies, which have gate, source and drain on different nets, and failed on the copy without them. It stands as a [[fault]] entry of comparator_sky130.
     - covered
   * - R3
     - The fault schedule_swapped crashes the calibration, and a crash is no catch.
     - The fault schedule_swapped is a [[fault]] entry of pixel_pwm_sky130 whose command runs the schedule's unit tests (``make schedule-tests``). Tried first on a copy of the project with the patch applied, it made 15 of the 43 schedule tests fail, and the command's test printed the algorithm's termination at k = 6 (t_7 - t_6 = 0 under P_6), as the finding foresaw. ``signoff run signoff/pixel_pwm_sky130.toml --only faults`` caught it on 2026-12-23.
     - covered
   * - R4
     - Calibration at ss and ff cannot use the typical C_PD.
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) measures C_PD from the photodiode's ramp at 10 nA at its own corner: 151.5, 170.8 and 131.8 fF at tt, ss and ff, and row calibration_cpd_check holds it within 10 % of the pulse bench's cpd_ff at tt (1.014).
     - covered
   * - R5
     - Two hand checks had the wrong sense: reversing the ramp flips only the delay term, and the supply check must divide by k.
     - The offset bench runs both ramp directions and prints the delay term (half the difference of the two crossings). The charge check of the offset bench (row charge_check of comparator_sky130) puts a known charge on x and compares the shift with -Q / C_IN at tt. The supply check of the inverter stage divided its switching-point shift by the measured k = C_IN / C_X (0.937 at tt in the run on commit 5fd3248). With the current-source stage the shift is near zero, so the pixel's supply bench (benches/supply.sp) now tests its own measure with a vramp step of known size at the supply step (design review S3, Section 7).
     - covered
   * - L1
     - V_func and vramp stepped at the same instant leave the held value between codes.
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) steps V_func 120 ns before each vramp step, and mespix.schedule takes P_k as the larger of the document's value and that lead plus the comparator's 30 ns. A lead of 20 ns left 30 mV of a 143 mV code step on hold at ss, in a run of the bench outside sign-off on 2026-12-23, which puts the time constant of SW and C_SH near 22 ns. With 120 ns every held level lay within 5 mV of its code in the pixel's run.
     - covered
   * - L2
     - guard_ring_removed escapes where devices carry their own rings, and a check that finds no channels passes.
     - The comparator is drawn with guard 0 and one ring of each kind encloses its channels (tests/test_comparator.py). The guard-ring check (mespix.checks.guard_rings, ``make rings``) reads the GDS with klayout.db, requires every NMOS channel inside a closed p+ ring on vss and every PMOS channel inside a closed n+ ring on vdd, with no more rings of each kind than the block draws (one for the comparator, two for the pixel), and fails when the channel counts differ from the schematic's, zero included. Its unit tests include per-device rings where one ring is drawn, an empty layout, a wrong top cell and a schematic with one nfet more, each of which fails. The fault guard_ring_removed is a [[fault]] entry of comparator_sky130, caught by the check as a command fault in every sign-off run. It is also an entry of pixel_pwm_sky130, where the check on the pixel's GDS finds 7 of its 16 NMOS channels outside every ring.
     - covered for the comparator
   * - L3
     - c_sh_shrunk at 10 fF may pass every row.
     - The fault c_sh_shrunk of pixel_pwm_sky130 cuts C_SH to 1 um x 1 um, the smallest MiM that capm.1 allows, in schematic and layout. The hand check takes the residual charge of SW at the drawn C_SH (the sample error of 2.84 mV at tt and 0.4 V times the hold node's capacitance of about 244 fF, 0.69 fC) over the patched node's capacitance of about 12 fF and predicts about 57 mV, over ten times the 5 mV limit. The pixel's run on commit 5fd3248 caught it on spec:sample_error with 38.5 mV at ff and 0.4 V, and the pixel's run caught it again.
     - covered
   * - B1
     - CI on a 2-core machine must stay within 90 CPU minutes.
     - Each sign-off run prints its CPU time through ``make``. The whole comparator_sky130 run, faults included, took 90 s of user CPU and 8 s of system CPU in the comparator's run, on 8 cores.
     - covered for the comparator
   * - B2
     - Calibration as separate pixel runs costs about 36 CPU minutes.
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) runs the eight pixels and a zero-current pixel of one scale in one transient, and took about 25 s of CPU at each corner in runs of ``signoff sim`` on 2026-12-23.
     - covered
   * - B3
     - CACE sweeps in CI would overrun the budget.
     - CACE runs outside CI, through ``make cace``. The comparator's datasheet (cace/comparator_sky130.yaml) ran 18 nominal points on 2026-12-23 on commit 2fd88d5, and the whole ``make cace``, views and extraction included, took 97 s of user CPU. Its report is committed.
     - covered for the comparator
   * - B4
     - The second stage drew crossover current during auto-zero.
     - The second stage is switched off by M9 during auto-zero (xschem/sky130/comparator.sch), so the comparator draws only the first stage's bias current, 2.95 uA to 3.00 uA at the three corners in the comparator's run. The pixel's current bench counts the bias current and the later stages' charge in its hand figure. The stretch row supply_current of pixel_pwm_sky130 read 3.40, 3.29 and 3.47 uA at tt, ss and ff in the pixel's run, against at most 10 uA and the target of 5 uA (2.70, 0.41 and 10.58 uA for the inverter stage in the run on commit 5fd3248).
     - covered
   * - B5
     - Log-scale decisions could fall after the 150 us hold.
     - One I_0 of 1.35 nA for both scales (Q3), so t_max is 97.7 us to 126.5 us at the measured C_PD of ff to ss, inside the 150 us of the offset row.
     - covered

3. Cases of the second review
=============================

Each case was checked with the shortest simulation that could show it, or, for a part not built yet, written into the part's description (doc/pixel_pwm.rst) and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - case
     - finding
     - covered by
     - state
   * - 1
     - An NMOS source follower cannot bring codes near the bottom of the V_func range onto col, and no bench looks at col.
     - The pixel reads hold through a select transmission gate into a charge amplifier outside the pixel (doc/pixel_pwm.rst). The column bench (benches/column.sp) reads 0.4, 0.9 and 1.4 V, and the row readout_error of pixel_pwm_sky130 met -0.66 mV to 0.87 mV at every corner in the pixel's run, against +/-5 mV.
     - covered
   * - 2
     - Averaging the falling and rising crossings halves a leakage offset that only the falling frame shows.
     - vos_mv is now the falling frame alone, as the pixel uses it, with the ramp slowed to 1 mV/us for the last 20 mV so that the delay term stays under 1 mV. The rising frame stays for the delay term. The estimated 18 mV did not appear: a DC run of the kit model at ff gave S_AZ 0.06 pA off at 1.1 V across it (L 0.25 um), a run outside sign-off, and on the extracted netlist the two frames differ by at most 0.31 mV in any sample at any corner in the sign-off run of 2026-12-22 on the design of commit 0b90aa4.
     - fixed
   * - 3
     - The end of a frame is not defined, so returning vramp or V_func before readout overwrites held codes.
     - Every pixel bench ends its frame with V_func at code 0 and then the vramp lift. The frame_end bench (benches/frame_end.sp) runs a zero-current pixel, moves V_func to the top code before the read and requires code 0 within 5 mV (row frame_end_code, 1.95 mV to 4.50 mV in the pixel's run) and the decision after the lift (row frame_end_trip, 11.8 ns to 12.1 ns after it). The calibration bench ends its frame the same way and steps V_func to code n - 1 before it reads hold.
     - covered

4. Findings of the review of the revised pixel plan
===================================================

The findings of "mespix design review", Section 6, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - id
     - finding
     - covered by
     - state
   * - P1
     - The first-cut comparator is too slow at ss for the 100 nA pulse, which comes out 8.5 % longer than Eq. (1).
     - Row delay of comparator_sky130: delay at most 30 ns at tt, ss and ff on the extracted netlist (benches/delay.sp), with the hand check delay_check at tt. The first stage's bias current of 3 uA gave 13.8, 15.2 and 13.1 ns at tt, ss and ff in the comparator's run (8.2, 23.9 and 5.3 ns for the inverter stage in the run on commit 0806527). The pixel's pulse bench (benches/pulse.sp) met pulse_width_error from -0.41 % to +0.76 % at 1, 10 and 100 nA at every corner in the pixel's run, the largest at ss and 100 nA.
     - covered
   * - P2
     - The vramp gain taken from the jump of pd is 7.6 times too small for the schedule.
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) measures G from two pulses, G = -I_ph (T_step - T_plain) / (C dU) with dU = -0.2 V, and J apart with rst open and no photocurrent. Row gain_check holds G against -(C_RAMP / C_IN + J) at tt (1.024) and row jump_check holds J against C_RAMP C_IN / (C_X C_PD) at tt (1.150), with C_X, C_IN and C_RAMP read from the netlist that the bench simulates.
     - covered
   * - P3
     - A fixed feedback capacitor reads the MiM corner as up to 73 mV of column error.
     - The column bench's feedback capacitor is a replica of the hold node: a second pixel, its SW and select gate open, its hold joined to the amplifier's input and every other port referred to the amplifier's output (benches/column.sp). Row readout_error met -0.66 mV to 0.87 mV at every corner in the pixel's run. On an earlier state of the extracted pixel, in a sign-off run outside the project's history on 2026-12-23, a replica of a kit MiM with the switch devices alone read -64 mV to +56 mV, because the extraction puts wiring on hold that comes with the MiM, and in variants of the bench run outside sign-off on 2026-12-23 on the schematic, a fixed 220 fF feedback capacitor read up to 75.5 mV at ss and 55.8 mV at ff.
     - covered
   * - P4
     - The supply-step stretch row sits at its 10 % limit.
     - The comparator's first stage is loaded by a current source on vbias, so its switching point does not follow vdd. The stretch row supply_step of the pixel's supply bench (benches/supply.sp) read -0.14 % and +0.15 % at tt, -0.07 % and +0.09 % at ss and -0.20 % and +0.21 % at ff for steps of -5 % and +5 % in the pixel's run, against +10.52 % and -10.26 % at tt and +11.23 % and -11.11 % at ff for the inverter stage in the run on commit 5fd3248. The hand check supply_check read 1.046 at tt.
     - covered

The same section of the review also finds that the first comparator layout routes its track channels on metal3, which cannot stay under a capacitor array placed over the rows. The comparator is now drawn with its array over the device rows and routes below it in local interconnect, metal1 and metal2 only. The layout generator fails when the block's own routing puts metal3 or metal4 under the array outside a bottom-plate contact window (capacitor_array.keep_clear and its unit tests), and the goal comparator.area_um2 of comparator_sky130 holds the area at most 720 um2 (628 um2 in the sign-off run of 2026-12-22 on commit 0b90aa4). This finding is covered.

In the pixel, the comparator is placed as its generator draws it, and the pixel keeps vfunc, sel, sel_b and col away from pd: in the pixel's run the extraction couples pd to vfunc by 0.098 fF, to sel and sel_b by 0.051 fF each and to col not at all, which moves the trip at 1 nA by at most about 98 ns for a full step (README, Section 4.2.3). A vss track lies between the out jog and the col jog, because in an extraction of an earlier state of the layout without it, outside sign-off on 2026-12-23, out coupled 0.9 fF onto col, so a decision in one row would disturb a read in another.

5. Findings of the review of the pixel layout and calibration work
==================================================================

The findings of "mespix design review", Section 7, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - id
     - finding
     - covered by
     - state
   * - Q1
     - Stepping vramp to V_k only at t_k gives one code too many to pixels that cross a run of V_k at V_min.
     - The calibration bench (mespix.calibration, a command bench of pixel_pwm_sky130) holds V_k and code n - k together over (t_(k-1), t_k]. Its unit tests replay both scales with ideal comparators at C_PD of 131, 150, 169 and 180 fF, with no code error, and show the one-code error of stepping only at t_k. The pixel's run held every code at every corner.
     - covered
   * - Q2
     - A pixel whose SW never opened reads code 0 when hold is read with V_func at code 0.
     - The frame_end bench and the calibration bench move V_func to the top code before the read, and a zero-current pixel holds code 0 (rows frame_end_code and calibration_linear and calibration_log). A pixel without a trip counts as a code error in the calibration bench.
     - covered
   * - Q3
     - t_max taken for each scale puts the linear scale's decisions past 150 us.
     - One I_0 of 1.35 nA for both scales in the calibration bench. With the bench's C_PD of 131.8 fF to 170.8 fF, t_max = C_PD (V_reset - V_min) / I_0 was 97.7 us to 126.5 us, and a unit test holds it under 150 us at 180 fF.
     - covered
   * - Q4
     - The supply-current hand check leaves out the first inverter's current during integration.
     - With the current-source stage the supply current is the bias current of the first stage up to the decision and of the second stage after it. The current bench's hand figure counts both and the later stages' charge (doc/pixel_pwm.rst, Section 5), and row current_check met 1.131 at tt in the pixel's run (1.159 for the inverter stage on commit 5fd3248, whose hand figure counted the inverter's current during integration and after the decision).
     - covered
   * - Q5
     - A readout error taken over the drawn C_SH reads the MiM corner again.
     - readout_error_mv is the amplifier's output step, negated, less V_hold - V_cm (benches/column.sp).
     - covered
   * - H1
     - Found after sign-off: with 0.4 V held, the open 0.15 um PMOS devices leaked about 0.6 pA onto hold at ff.
     - Row hold_droop_low; PMOS halves on hold drawn 0.18 um and 0.25 um long.
     - covered

6. Cases from the comparator's characterisation
===============================================

The comparator's characterisation set two cases on the pixel, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - case
     - finding
     - covered by
     - state
   * - az drive
     - The offset met its design target of 5 mV at ff only for az edges from about 8 ns to 42 ns with the inverter stage, and meets it from about 4 ns to 36 ns, and at 1 ns, with the current-source stage (README, Section 2.1).
     - Every pixel bench drives az and az_b with 10 ns edges, the edges of the comparator's sign-off. The drivers are outside the pixel, and the range is a condition of use in the comparator's datasheet.
     - covered for the benches
   * - coupling
     - vin couples to y, out and out_b under the array's bottom plates, which the comparator's delay bench cannot show.
     - The pixel's pulse benches drive the comparator from the photodiode. On the extracted pixel the pulse at ss and 100 nA is 0.76 % longer than Eq. (1) in the pixel's run (1.73 % for the inverter stage on commit 5fd3248, against 0.13 % on its schematic), and every pulse row is met.
     - covered

7. Findings of the review of the first stage, the release studies and the SG13G2 port
=======================================================================================

The findings of "mespix design review", Section 8, are listed in the following table. S2 and S4 belong to the SKY130 release studies, and S5 and the SG13G2 part of S2 to the SG13G2 pixel, which a later issue of the work order builds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 40 20

   * - id
     - finding
     - covered by
     - state
   * - S1
     - Auto-zero stores only the first stage's threshold, so a second stage that trips elsewhere adds to the offset, and a source in series with a load falls into triode at ss.
     - The second stage's input device M6 is M1's size at M1's current, with its pull-up M8 at M2's size on vbias (xschem/sky130/comparator.sch). The delay bench prints the difference of the two trip points referred to vin, and row trip_difference of comparator_sky130 (+/-2 mV at every corner) met 0.25, 0.15 and 0.36 mV at tt, ss and ff in the comparator's run. The source M2 is the first stage's only load, and its source-drain voltage at the switching point exceeds its saturation voltage by at least 0.47 V, at ss (comparator datasheet, Section 4). Row offset_residual met -2.19 mV to 3.50 mV, within the 5 mV design target, and the pixel's stretch row supply_step read at most 0.21 % for a 5 % step.
     - covered
   * - S2
     - C_PD taken from the photodiode's ramp absorbs every constant current on pd, which on SG13G2 makes it read 5.5 % low at 1 nA.
     - The pulse bench carries a pixel without photocurrent, takes i_d from its fall over the interval of the ramp and computes C_PD as (I_ph + i_d)(t_b - t_a) / (V_a - V_b) on a twin pixel whose decision comes after its pd passes V_ref (benches/pulse.sp). It prints i_d, 0.21 pA at tt in the pixel's run on commit 66f1cf4, and row dark_check of pixel_pwm_sky130 reads a known 10 pA on the dark pixel as 1.075 times it. The calibration bench measures i_d at its own corner in the same way and passes it to mespix.schedule, whose boundary slope is -(i_k + i_d) / C (tests/test_schedule.py, tests/test_calibration.py). On SG13G2, where the dark current matters, the issue "PWM pixel on SG13G2 with its calibration and faults, signed off after extraction" applies the same benches.
     - covered on SKY130, open on SG13G2 in that issue
   * - S3
     - The hand checks written for a plain inverter break on the new stage.
     - Every bench's bias generator has its own supply source with vdd's waveform, so its current is not the pixel's (tests/test_bias_generator.py holds each bench to one generator for each comparator or pixel). Row delay_check of comparator_sky130 takes M1's g_m alone and follows y to the second stage's trip point (0.913 at tt). Row current_check of pixel_pwm_sky130 counts the bias current while x lies above the switching point and the second stage's after the decision (1.131 at tt). Row supply_check tests the supply bench's measure with a vramp step of -40 mV at the supply step against dU C_RAMP / C_IN over V_reset - V_ref, within 0.8 to 1.25 (1.046 at tt). All in the runs named in Section 1.
     - covered
   * - S4
     - The study's pixels around C (V_reset - V_k) / t_k fail a correct pixel at the upper boundaries, because the charge-averaged capacitance differs from one C.
     - mespix.schedule takes the charge curve Q(V) in place of C (V_reset - V), and with a straight curve gives exactly the one-C schedule (tests/test_schedule.py). The calibration bench reads Q(V) from its 10 nA ramp at 20 levels, and its curve lies 4 % to 6 % below one C over [V_k, V_reset] at the levels of 0.9 V and above (README, Section 5.1). The transfer study (`make transfer`, mespix/transfer.py) places pixels 3 %, 2 %, 1 % and 0.5 % either side of each realised boundary Q(V_k) / t_k - i_d of both n = 8 scales, with the bin middles, at tt, ss and ff, and sets each realised boundary beside i_k (pixel datasheet, Section 9).
     - covered
   * - S5
     - The SG13G2 pixel as planned is about 41 to 43 um tall, and its 12 um diode gives about 185 fF against 180 fF.
     - The SG13G2 pixel with a diode of about 9 um x 9 um and a height budget for each region: issue "PWM pixel on SG13G2 with its calibration and faults, signed off after extraction". On SKY130 the vbias row line added one row-line track to the pixel, which is now 35.815 um tall after the attempts on its area (README, Section 4.2.1).
     - open, in that issue

