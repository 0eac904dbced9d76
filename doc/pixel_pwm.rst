.. ----------------------------------------------------------------------
.. pixel_pwm.rst                    datasheet of the SKY130 PWM pixel
.. ----------------------------------------------------------------------

===================
PWM pixel, SKY130
===================

1. Description
==============

The pixel is the pulse-width-modulation pixel of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, drawn around the signed-off comparator (schematic xschem/sky130/pixel_pwm.sch, layout mespix/blocks/pixel_pwm.py). The photodiode is reset to V_reset and discharges under its photocurrent. The comparator, auto-zeroed with the photodiode held at V_ref, ends the pulse when pd crosses V_ref, so the pulse is T = C_PD (V_reset - V_ref) / I_ph. While the pulse is high the sample switch SW tracks the line vfunc onto the hold capacitor C_SH, and at the trip it opens and C_SH holds the value that vfunc had at that moment, less the charge that SW releases. The row sample_error reads that difference at the frame end, with V_func still at the level that it had at the trip. A later move of V_func shifts hold through the open SW, whose extracted wiring alone couples 0.45 fF from vfunc onto hold: the calibration bench moves V_func from code 0 to code 7 before it reads hold, and its zero-current pixel then holds 0.4064 V for code 0 (0.4 V) at ff (README, Section 5.1). A select switch delivers the held charge onto the column line.

The pixel is 37.15 um x 35.815 um, and its rows are held on the netlist extracted from its layout. The cell contains no ideal element. The photocurrent, the column amplifier, the bias generator of vbias and every line driver are in the benches.

2. Ports
========

The ports are listed in the following table, in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - function
   * - pd
     - inout
     - photodiode node, where the benches apply the photocurrent
   * - vrst
     - input
     - reset line, V_ref during auto-zero and V_reset before integration
   * - rst, rst_b
     - input
     - reset switch phase and its complement
   * - az, az_b
     - input
     - comparator auto-zero phase and its complement
   * - vramp
     - input
     - schedule line of the comparator
   * - vbias
     - input
     - gate of the comparator's current sources, held a fixed voltage below vdd by a bias generator outside the pixel
   * - vfunc
     - input
     - transfer-function line, sampled at the end of the pulse
   * - out
     - output
     - the PWM pulse, high from the end of reset until the trip
   * - sel, sel_b
     - input
     - row select of the readout and its complement
   * - col
     - inout
     - column line, held at V_cm by the column amplifier outside the pixel
   * - vdd, vss
     - supply
     - supply and ground

The benches probe the hold node hold and the comparator's node x (x1.x).

3. Devices
==========

The devices and the reason for each size are listed in the following table. All three switches are transmission gates drawn by the switch primitive, with a half-size dummy on each side of each device, so each has the instance names of the primitive (prefix NM, NDA, NDB, PM, PDA, PDB).

.. list-table::
   :header-rows: 1
   :widths: 18 14 22 46

   * - element
     - devices
     - size
     - reason
   * - photodiode
     - D1
     - sky130_fd_pr__diode_pw2nd_05v5, 9 um x 9 um (area 81 um2, perimeter 36 um)
     - C_PD with the comparator's input load lies between 100 fF and 180 fF at every corner. 10 um x 10 um gave 189.5 fF at ss on the extracted layout, where pd carries about 28 fF of wiring
   * - reset switch
     - MRST*
     - NMOS and PMOS 0.84/0.15, dummies 0.42/0.15
     - passes V_ref through the NMOS and V_reset through the PMOS at every corner, and its dummies take up the channel charge released onto pd when rst falls
   * - comparator
     - x1
     - the signed-off cell, its first stage loaded by a current source on vbias
     - vin on pd, out driving SW
   * - sample switch SW
     - MSW*
     - NMOS 0.84/0.15, PMOS 1.68/0.18, dummies 0.42/0.15 and 0.84/0.18
     - the load on out with which the comparator's delay row was signed off, driven by out and out_b. The PMOS is 0.18 um long, so that it leaks little onto hold with 0.4 V held, while its threshold stays low enough for SW to track V_func at ss
   * - hold capacitor C_SH
     - C1
     - sky130_fd_pr__cap_mim_m3_1, 10.32 um x 10.32 um
     - 219.8 fF at tt, top plate on hold and bottom plate on vss
   * - select switch
     - MSEL*
     - NMOS 0.84/0.15, PMOS 1.26/0.25, dummies 0.42/0.15 and 0.63/0.25
     - delivers the whole V_func range onto col, and its dummies take up most of its channel charge. The PMOS is 0.25 um long, so that it leaks little onto hold, and 1.26 um wide, so that the read settles at ss

The V_func range (0.4 V to 1.4 V) lies inside the rails, so the open switches on hold are held off with a reverse gate bias of at least 0.4 V at tt and ff, and 0.22 V for the PMOS devices at ss and at 1.62 V.

The PMOS halves on hold are longer than the NMOS halves because of their gate-induced drain leakage. With 0.4 V held, the gates of the open PMOS devices lie at vdd, 1.58 V above hold at ff. In the kit's binned models, run as the sign-off runs them, a PMOS of 1.68 um held so leaks 0.311 pA into hold at 0.15 um, 0.003 pA at 0.18 um and 0.003 pA at 0.25 um, and one of 0.84 um 0.325 pA at 0.15 um. The figure at 0.18 um lies at a bin edge of the model: at 0.17 um the same device leaks 0.202 pA, which would still keep the droop under 1 mV over 1 ms. The longer device also has a higher threshold, and at ss and 0.9 V, where both halves of SW are near threshold, the time constant of SW with 220 fF is 15 ns with a 0.15 um PMOS, 31 ns at 0.18 um and 83 ns at 0.25 um. SW takes 0.18 um, and the select switch, which only reads into the column amplifier, 0.25 um with a wider PMOS. These figures come from operating points of the devices alone at 27 C, in decks of their own with the sign-off's model files and ngspice settings, outside sign-off on 2026-12-23.

4. Frame
========

Every bench runs the frame of "mespix architecture", Section 3.2. With rst high and vrst at V_ref (0.6 V), az is high for 1 us and the comparator auto-zeroes with pd at V_ref. az and az_b switch with 10 ns edges. 0.2 us later vrst moves to V_reset (1.4 V) in 100 ns, and pd follows through the reset switch. rst falls 1 us after az, which starts integration and the pulse. The pulse ends at the fall of out, each edge taken at half the supply.

vbias is held by a bias generator outside the pixel, a diode-connected sky130_fd_pr__pfet_01v8 of 0.42/1 fed by an ideal 3 uA sink, on its own supply source that carries the waveform of the pixel's vdd. A supply step therefore moves vbias with vdd, and the generator's current is not counted as the pixel's. Each pixel of a bench has its own generator, because a decision kicks vbias through the gates of the comparator's sources.

The frame ends in a defined state. The frame end comes after the pulse that the largest allowed C_PD (180 fF) would give at the bench's current. V_func then returns to code 0 (0.4 V), and 100 ns later vramp steps from 0.9 V to 0 V, which lifts the trip point well above V_reset, so every pixel that has not yet tripped trips and holds code 0. vramp stays there until the read ends.

The photocurrent of the benches falls smoothly to zero as pd nears vss, within 0.2 % of its value above 0.2 V. Held at its full value after the decision, it forward-biases the junctions on pd, and the solver stops. hold floats until out first rises, so the benches start it at V_func. The droop bench closes the reset switch again after the lift, as the next frame's reset would, because pd left below vss for a millisecond stops the solver at ff.

Every bench runs at 27 C, and the pixel and its calibration are characterised at that temperature only. A calibration schedule holds only at the temperature at which C_PD, i_d and the vramp ladder were measured. At ss, 1.62 V and -40 C the calibration fails: in each scale one pixel trips on the vramp step that follows V_func's step to its code by 120 ns, and holds the code above its own, because there SW with C_SH has not settled within that lead (README, Section 5.1).

The benches use a relative tolerance of 1e-4, not the offset bench's 1e-5. At 1e-5 the solver stops at ff when the lift pulls pd below vss, and at tt the figures of the pulse and hold benches moved by under 0.003 % and 2 uV between the two (runs of ``signoff sim`` on 2026-12-23, outside sign-off).

5. Benches
==========

The benches are plain ngspice decks under benches/, run by ``signoff run signoff/pixel_pwm_sky130.toml``. Every bench but frame_end has a check at one point at tt, against a hand calculation or a known input, in a row of the project's own configuration. The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 30 18 40

   * - bench
     - drives
     - prints
     - check at one point (row)
   * - pulse
     - one frame at 0.5, 1, 10 and 100 nA, with a twin pixel auto-zeroed 100 mV lower and a pixel without photocurrent
     - width_us, cpd_ff, i_dark_pa, width_error_pct, out_fall_ns
     - C_PD against the diode's junction charge from the kit's model values plus C_IN in series with the rest of x (cpd_check, 0.8 to 1.25), and i_d of the dark pixel with a known 10 pA on its pd against those 10 pA (dark_check, 0.8 to 1.25)
   * - spread
     - one frame at 10 nA, 40 mismatch samples
     - width_us, trip_mv
     - sigma over mean of the width against the comparator's offset sigma at tt over V_reset - V_ref (spread_check, 0.6 to 1.6 times)
   * - hold
     - a frame at 10 nA with V_func flat at 0.4, 0.9 and 1.4 V
     - sample_error_mv
     - the shift of hold for 1 fF stepped by vdd against Q / C_SH (hold_check, 0.8 to 1.25)
   * - droop
     - a frame that holds 1.4 V, then V_func at code 0 for 1 ms (hold_droop); and one that holds 0.4 V, then V_func at 1.4 V (hold_droop_low)
     - droop_mv
     - the shift of hold for 1 pA over 1 ms against I t / C_SH (droop_check, 0.8 to 1.25)
   * - supply
     - two pixels at 10 nA, one with vdd stepped by -5 % or +5 % 0.5 us after auto-zero
     - width_change_pct
     - a third pixel, on the unstepped supply, whose vramp steps by -40 mV at the moment of the supply step, against dU C_RAMP / C_IN over V_reset - V_ref (supply_check, 0.8 to 1.25)
   * - current
     - one frame at 10 nA, readout off
     - idd_ua
     - the first stage's bias current up to the decision, the second stage's after it, plus the later stages (current_check, 0.7 to 1.4)
   * - column
     - a frame at 100 nA holding 0.4, 0.9 and 1.4 V, then a read into the column amplifier
     - readout_error_mv
     - a copy of the select gate without dummies against its NMOS less PMOS charge over C_SH (readout_check, 0.8 to 1.25)
   * - frame_end
     - one frame with no photocurrent, then V_func at the top code before the read
     - zero_error_mv, trip_margin_us
     - none, the figures are levels and times read directly
   * - calibration
     - a command bench (mespix.calibration): C_PD, i_d, the charge curve, G, J, the vramp ladder and V_func's coupling onto pd at the corner, then the eight pixels and a zero-current pixel of each n = 8 scale in one transient
     - cpd_ff, dark_current_pa, vramp_gain, vramp_jump, vfunc_coupling_ff, linear_code_errors, log_code_errors
     - J and G against the netlist's C_X, C_IN and C_RAMP, V_func's coupling against the netlist's capacitance of pd to vfunc and hold, C_PD against the pulse bench (jump_check, gain_check, coupling_check, calibration_cpd_check)

The width is measured against Eq. (1) with C_PD from the photodiode's own ramp, C_PD = (I_ph + i_d)(t_b - t_a) / (V_a - V_b) between V_a = V_reset - 50 mV and V_b = V_ref, so that a constant current on pd is not absorbed into C_PD (design review S2). The ramp is read on a twin pixel of the same current whose comparator is auto-zeroed 100 mV below V_ref, so that its decision comes after its pd has passed V_ref. On the pixel itself at 0.5 nA, and at ff at 1.62 V at 1 nA, out falls before pd reaches V_ref, and out_b then couples back onto pd. The first stage's input load also grows as x nears its switching point, so the pixel's own ramp read C_PD 0.6 % higher at tt than the twin (149.4 fF against 148.5 fF at 10 nA, in copies of the bench's deck at tt outside sign-off on 2026-12-23 on the extracted pixel of commit 4e726c0, which later commits leave unchanged, with the twin auto-zeroed 0 mV, 20 mV, 50 mV, 100 mV and 200 mV lower reading 149.4, 148.9, 148.6, 148.5 and 148.4 fF). That charge near the trip is part of the pulse and appears as a width error. The dark current i_d comes from a third pixel without photocurrent, which sits near V_reset. Its fall over the interval from t_a to t_b, a share r of V_a - V_b, gives i_d = I_ph r / (1 - r). The junction is smaller near V_reset than over the ramp, so the method reads a known current about 5 % high, and dark_check holds it with a known 10 pA. The width against Eq. (1) of "A Software-Controlled Pixel-Level A-D Conversion Method", which counts i_d, is printed as width_dark_error_pct. The hand check of C_PD takes the comparator's load as C_IN (79 fF) in series with the rest of x (C_X of 179 fF, less C_IN), or 44 fF, plus 14.3 fF of vin's wiring to nets other than x, read from the comparator's extracted layout. On the schematic, which has no wiring, the ratio reads about 0.89.

The spread's hand figure is the comparator's offset sigma at tt (0.73 mV) over 0.8 V, or 0.00091. The bench also prints the trip level on pd (trip_mv), which spreads more than the comparator's offset (1.06 mV against 0.73 mV at tt in the pixel's run). Two layouts of the pixel that differ only in its own wiring read 0.80 mV and 1.06 mV in sign-off runs on 2026-12-23 (commits 2fd88d5 and fd0d4ff), so the draw of the 40 samples, which follows the order of the devices in the extracted netlist, moves the figure by about a third. The pixel decides 11 us after auto-zero rather than 150 us, and its vin is the floating photodiode rather than a source, and which of these accounts for the rest of the difference was not tested.

The charge of SW over C_SH, the hand check that "mespix architecture", Section 6, gives for the hold bench, predicts about zero, because the dummies take the channel charge of the main devices. The droop's hand figure is a small difference of the n+ and p+ junction leakages on hold, which flow in opposite directions, and of the gate-induced drain leakage of the open PMOS devices (Section 3). Neither gives a ratio that can be bounded, so both benches check their measure with a known input instead, against C_SH from the kit's MiM model at the same corner.

The supply bench runs three pixels: one on the plain supply, one whose vdd, logic lines and bias generator step by -5 % or +5 % 0.5 us after auto-zero, and a third on the plain supply whose vramp steps by dU = -40 mV at that moment. While rst still holds pd, a vramp step couples onto x and moves the trip point on pd by -dU C_RAMP / C_IN, so the third pixel's width changes by dU C_RAMP / C_IN over V_reset - V_ref, -5 % at the drawn ratio of 1. The bench's measure of the width change is checked against that figure (supply_check), which a factor of 2 or a swapped sign leaves outside its band. With the current-source stage the supply step itself moves the switching point by well under a millivolt, so it gives no hand figure to divide by.

The current bench's hand figure has three parts: the bias current through the first stage from the start of auto-zero to the decision, while x lies above the switching point, the bias current through the second stage from the decision to the frame's end, when M6 is on and M8 sets the current, and about 20 fF of the out and out_b nodes charged once a frame. During auto-zero M9 holds the second stage off. The generator's current flows from its own supply source and is not counted. The frame of this bench runs from the start of auto-zero to 1 us after the lift, 18.2 us at 10 nA. At tt the hand figure is 3.00 uA against the measured 3.40 uA (current_check 1.131 in the pixel's run), and the charge of the reset, select and sample switches' gates, which the drivers outside the pixel supply, is not in either.

The column amplifier is an ideal op-amp with one pole at a unity-gain frequency of 1 GHz, reset until 50 ns before sel rises. Its feedback capacitor is a replica of the hold node: a second pixel, the same extracted cell, with az high so that out holds SW open and with its select gate open, as the pixel stands before sel rises. Its hold joins the amplifier's input, and every other port is referred to the amplifier's output through an ideal source of its level less V_cm. The replica's hold then moves against its own rails as the pixel's hold does, so its MiM, wiring, junction and channel charges follow the pixel's over the same swing, and the MiM corner cancels. A replica of a kit MiM with the switch devices alone read -64 mV to +56 mV on an earlier state of the extracted pixel, in a sign-off run outside the project's history on 2026-12-23. The extraction puts wiring on hold that comes with the MiM: in extractions of that state by batch Magic, hold had 14.9 fF to vss with C_SH and 1.5 fF without it. readout_error_mv is the amplifier's output step, negated because the amplifier inverts, less V_hold - V_cm. In runs of variants of this bench outside sign-off, on the schematic of commit 2153745 on 2026-12-23, a fixed 220 fF feedback capacitor read +75.5 mV and -73.9 mV at ss and -54.3 mV and +55.8 mV at ff at the ends of the range, and replica devices tied to the rails read about 10 mV at every corner.

6. Layout
=========

The floor plan, the ports by edge and pd's couplings are given in the README, Section 4.2. The picture below is rendered from the built GDS by ``make pictures`` (mespix.picture, KLayout in batch with the kit's layer properties), on commit e986e36.

.. image:: pixel_pwm_sky130.png
   :width: 100 %

The comparator lies between a south band of row lines (vss, vramp, az, az_b) and a north band (vdd, vbias, sel_b, sel, vfunc, rst_b, rst, vrst, vss), and the photodiode and the switches lie above. The three transmission gates stand side by side, their NMOS halves in one p+ ring and their PMOS halves above in one n+ ring, under C_SH. Each gate's nets run on metal2 columns: a and b on their stubs, the PMOS gate's net through the middle gap of both halves and the NMOS gate's net beside both sides of the gate, so that each of a and b lies between one column of each gate net and the two edges of a decision or a read couple equally onto hold and col. The columns reach the row lines and three local jog slots above the north band, all drawn by the shared track channel: pd under the photodiode, and out_b and out east of its ring. col leaves the select switch on metal1 over the n+ ring, away from the out jog. The guard-ring check finds the comparator's 7 NMOS and 4 PMOS channels in its own rings and the 9 NMOS and 9 PMOS channels of the switches in theirs. The supply-tie check (README, Section 2.2) finds the three p+ rings on vss, the two n+ rings on vdd, the 16 dummy MiM units and the bottom plate of C_SH tied to their labels through metal alone, so the vss tracks of both bands and the east riser that joins them are each on metal to the vss label. The planted fault vss_riser_cut opens that riser between the bands and is caught by this check, while drc and lvs pass on it.

7. Characteristics
==================

The figures of every row at tt, ss and ff on the extracted layout, from the run named there, are given in the README, Section 4.2. The figures of this section come from that run, the pixel's run, except where a sentence names another run. The calibration bench's figures, the schedule at each corner and the held code of every pixel are given in the README, Section 5.1.

The width error is -0.01 % to +0.19 % at 0.5 nA, +0.04 % to +0.15 % at 1 nA, +0.29 % to +0.37 % at 10 nA and +1.28 % to +1.38 % at 100 nA over the corners. At low currents the first 50 mV, which the measurement of C_PD leaves out and where the junction is smallest, discharge faster than Eq. (1) assumes, and the charge that the first stage's input load takes near the trip makes the pulse longer. At 100 nA the comparator's delay of 13 ns to 15 ns adds about 1.1 %. C_PD is 148.5 fF, 167.3 fF and 129.3 fF at tt, ss and ff, and the dark current on pd is 0.20 pA to 0.22 pA, under 0.05 % of 0.5 nA.

A supply step of 5 % after auto-zero changes the width by at most 0.21 % (at ff), against 10.5 % to 11.2 % at tt and ff with the earlier inverter stage, whose switching point followed vdd (design review P4). The supply current is 3.29 uA to 3.47 uA, nearly the comparator's bias current, against up to 10.58 uA with the inverter stage.

out falls slowly at low photocurrents. Its fall from 90 % to 10 % of vdd, printed by the pulse bench as out_fall_ns, is given in the following table from the pixel's run, in ns.

.. list-table::
   :header-rows: 1

   * - photocurrent
     - tt
     - ss
     - ff
   * - 0.5 nA
     - 980
     - 1168
     - 791
   * - 1 nA
     - 511
     - 610
     - 416
   * - 10 nA
     - 62.6
     - 69.6
     - 53.8
   * - 100 nA
     - 10.9
     - 11.3
     - 10.3

From 0.5 nA to 10 nA the fall follows the slope of pd, I_ph / C_PD. The comparator's out moves from 90 % to 10 % while vin moves by 2.1 mV to 2.4 mV over the corners, as the delay bench's slowed comparator shows in runs outside sign-off on 2026-12-23, which at 1 nA and tt, with 2.19 mV and C_PD of 149 fF, is about 330 ns. When out falls past the output inverter's threshold, out_b rises and couples 0.35 fF back onto the floating pd, which lifts pd by a few millivolts and lengthens the fall, while out's own fall, coupled by 0.55 fF, shortens it. In runs of the pulse bench at tt and 1 nA outside sign-off on 2026-12-23, on the pixel's extracted netlist, removing the pd to out_b capacitors cut the fall to 194 ns, and removing the pd to out capacitors lengthened it to 1046 ns (copies of the deck on commit a9b983c). At 100 nA the fall is set by the comparator's own output stage. SW opens on this edge, and the sample_error row holds with it.

At a slow decision out can cross mid-supply more than once before it settles low, because pd floats and out and out_b couple back onto it, so out is no clean logic edge at low light. In copies of the pulse bench's deck at 1 nA on the extracted pixel of commit e986e36, outside sign-off on 2026-12-23, out crossed mid-supply three times within 82 ns at ss and once at tt and ff. The pulse bench takes the first fall of out through mid-supply as the end of the pulse.

8. Corner crossings
===================

Every bench of the pixel and the calibration bench also ran at the corner crossings of "mespix architecture", Section 6.1, by ``make crossings``. Every row of the pixel, binding and stretch, and the project's own rows are met at every crossing. Both droop rows read under 0.3 mV over 1 ms at every crossing, the highest 0.29 mV for hold_droop_low at ss and 1.98 V. The crossings vary process, supply, resistance and capacitance at 27 C only; the pixel is not characterised at other temperatures, and the calibration fails at ss, 1.62 V and -40 C (Section 4). The report of the run follows.

.. include:: pixel_pwm_crossings.rst

9. Transfer curve
=================

The transfer study of "mespix architecture", Section 6.1, applies the calibration bench's schedules to pixels placed either side of each realised boundary, by ``make transfer``. Every pixel 3 % above a boundary holds code n - k and every pixel 3 % below it code n - k - 1, for both scales at tt, ss and ff. The margin that remains is set at the top boundaries of the logarithmic scale, whose swing V_reset - V_k is 80 mV, so that the comparator's offset of about 1 mV alone is 1 % of the charge.

The study changed the calibration. Its runs outside sign-off on 2026-12-23, each on the working tree before commit 66f1cf4, are listed in the following table, each on the one before.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - calibration
     - pixels 2 % or 3 % from a boundary that held another code
     - cause
   * - one gain G, V_func leading vramp by 120 ns, P_k at least 150 ns (tt alone)
     - above the linear boundaries k = 6 and 7 at 2 % and 3 % and k = 5 at 2 %, and above the logarithmic k = 5 to 7 at 2 % and 3 %, each one code low
     - G is measured near the top of the swing, where C_PD is smallest, so one G applied the upper levels up to 30 mV low
   * - the vramp ladder, P_k at least 620 ns
     - above the logarithmic k = 1 at 2 % at every corner, one code low, and below the logarithmic k = 7 at 2 % at every corner and at 3 % at ff, one code high
     - V_func left code 7 120 ns before t_1, 1.8 % of t_1 = 6.5 us, and the cause of the next row
   * - vramp 120 ns after V_func, the code changing at t_k
     - below the logarithmic k = 7 at 2 % at every corner and at 3 % at tt and ff, one code high
     - each V_func step of 143 mV puts 0.028 fC onto pd through vfunc and hold, 0.17 fC by the last interval, 1.5 % of Q(V_7)
   * - the staircase making up V_func's charge (commit 66f1cf4)
     - none
     - every boundary holds at 2 % and 3 %

The report of the last run follows. One realised boundary was worked by hand: at tt the charge curve of the pixel's run gives Q(1.32 V) = 6.953 fC + 0.6 (14.050 fC - 6.953 fC) = 11.211 fC between its levels of 1.35 V and 1.30 V, and with the run's t_7 = 111.593 us and i_d = 0.21 pA the logarithmic boundary k = 7 is 0.10047 nA - 0.00021 nA = 0.10025 nA, as the report gives to four figures.

.. include:: pixel_pwm_transfer.rst

10. Pulse width against photocurrent
====================================

.. include:: pixel_pwm_widths.rst

The difference from Eq. (1) grows with the current, because the comparator's delay of 13 ns to 15 ns is a larger share of a shorter pulse.

11. Requirements and their cover
================================

The comparator's characterisation and the second review of "mespix architecture" set five requirements on the pixel. Their cover is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - requirement
     - rule
     - cover
   * - readout
     - every held code reaches col over the whole V_func range
     - the column bench reads 0.4, 0.9 and 1.4 V through the select gate into a charge amplifier at V_cm, row readout_error at every corner
   * - frame end
     - V_func returns to code 0, then vramp lifts the trip point above V_reset until the read ends
     - every bench ends its frame so, and the frame_end bench holds code 0 in a zero-current pixel after V_func has moved to the top code (rows frame_end_code and frame_end_trip). The calibration bench ends its frame the same way and moves V_func to code n - 1 before it reads hold.
   * - auto-zero drive
     - az and az_b switch with edges in the range over which the offset meets its design target (4 ns to 36 ns at every corner)
     - every bench drives them with 10 ns edges, the edges of the comparator's sign-off
   * - bias
     - vbias is held a fixed voltage below vdd by a generator outside the pixel that follows vdd
     - every bench gives each pixel a diode-connected PMOS of the comparator's source size at 3 uA on its own supply source with vdd's waveform, and tests/test_bias_generator.py holds each bench to it
   * - coupling onto the photodiode
     - the pulse rows include the coupling of y, out and out_b onto vin
     - the pulse benches drive the comparator from the photodiode, and every pulse row is met on the extracted layout

12. What was not run
====================

The area goal of 1200 um2 is missed at 1330.5 um2 after three recorded attempts (README, Section 4.2.1) and stands in signoff/pending with its reason. The transfer study and the crossings run outside CI, and the crossings run no mismatch but the spread's. The dark current of the SKY130 photodiode is about 0.2 pA, so the dark-current path of the calibration is exercised here with a small i_d, and its check with a known current (dark_check) stands in for a larger one. A vbias line shared by several pixels, as in a row of the 4x4 tile, was not run in sign-off. Antenna rules and density rules are not run by the sign-off. The 4x4 tile is not built, so abutment of the pixel with its neighbours has not been checked.
