.. ----------------------------------------------------------------------
.. comparator_sky130.rst            datasheet of the SKY130 comparator
.. ----------------------------------------------------------------------

===============================
Auto-zeroed comparator, SKY130
===============================

1. Description
==============

The comparator is the threshold-cancelling comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, which ends the pulse of the PWM pixel. The input vin and the reference line vramp are coupled onto x, the gate of the first stage, through two equal capacitors, C_IN and C_RAMP. The first stage is the NMOS M1 with a PMOS current source M2 as its only load, whose gate is the port vbias. A bias generator outside the block holds vbias a fixed voltage below vdd, so the stage's current and its switching point do not follow vdd. While az is high, the switch S_AZ shorts x to the stage's output y, so the stage's own switching point is stored on x. When az falls, the trip point is the level that vin had at that moment, and the stage's mismatch drops out of the decision. A step dU on vramp after auto-zero moves the trip point by -dU C_RAMP / C_IN, which is -dU at the drawn ratio of 1.

The second stage repeats the first, with M6 at M1's size and M8 at M2's size on the same vbias, so it trips at the first stage's switching point. M9, switched by az, holds it off during auto-zero while M7 holds out low, so the block draws only the first stage's bias current while y sits at the switching point. An inverter follows. After auto-zero, out is high while vin stays above the stored level.

2. Ports
========

The ports are listed in the following table. The edge is the side of the cell on which each port's label lies, where the pixel reaches it.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 60

   * - port
     - direction
     - edge, layer
     - function
   * - vin
     - input
     - north, metal2
     - signal, the photodiode node in the pixel
   * - vramp
     - input
     - south, metal2
     - reference line, coupled through C_RAMP
   * - az
     - input
     - south, metal2
     - auto-zero phase, high during auto-zero
   * - az_b
     - input
     - south, metal2
     - complement of az, drives the dummies of S_AZ
   * - out
     - output
     - north, metal2
     - decision, high while vin is above the stored reference, low during auto-zero
   * - out_b
     - output
     - north, metal2
     - complement of out
   * - vbias
     - input
     - north, metal2
     - gate of the current sources M2 and M8, driven by a bias generator outside the block
   * - vdd
     - inout, power
     - north, metal2
     - supply and n-well ring
   * - vss
     - inout, ground
     - south, metal3
     - ground, p+ substrate ring and the dummy capacitor units

3. Devices
==========

The device sizes and the reason for each are listed in the following table. The bias current is set by the generator outside the block.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 46

   * - element
     - devices
     - W/L (um)
     - reason
   * - first-stage input
     - M1
     - 1.26/0.3
     - moderate inversion at 3 uA (g_m of 53 to 55 uS), with a DC gain of the stage of 57 to 58 over the corners
   * - first-stage source
     - M2
     - 0.42/1
     - the only load of M1, long for output resistance and narrow to keep small the gate overlap through which y and out kick vbias; larger sources of 0.84/2 and 1.68/2 let a slow decision toggle out
   * - second-stage input
     - M6
     - 1.26/0.3
     - M1's size at M1's current, so it trips at the first stage's switching point
   * - second-stage source
     - M8
     - 0.42/1
     - M2's size on the same vbias
   * - phase device
     - M9
     - 1.68/0.15
     - off during auto-zero, so the second stage draws no current while y sits at the switching point
   * - reset device
     - M7
     - 0.42/0.15
     - holds out low during auto-zero
   * - output inverter
     - M10, M11
     - 0.42/0.15, 0.84/0.15
     - logic levels for the sample switch
   * - S_AZ
     - M3
     - 0.84/0.25
     - twice the minimum width, with a channel longer than minimum to cut the off-state leakage from x during the hold
   * - dummies of S_AZ
     - M4, M5
     - 0.42/0.25
     - half size, one on each side, source and drain tied to that side, so they absorb the channel charge that S_AZ releases
   * - C_IN, C_RAMP
     - C1 to C4, C5 to C8
     - 4 units of 3 x 3 each
     - 79 fF each, sized for the hold error and the charge injection at the decision 150 us after auto-zero
   * - bias current
     - generator
     - 3 uA
     - a delay of about half its limit at every corner, and a pixel supply current under its 5 uA target

C_IN and C_RAMP are one array of sky130_fd_pr__cap_mim_m3_1 units in common-centroid order (ABBA over BAAB) inside a ring of 16 dummy units tied to vss.

4. Characteristics
==================

Every figure in this section comes from one run of ``signoff run signoff/comparator_sky130.toml`` (signoff 1.6c), run on 2026-12-23 on commit e986e36, on the netlist extracted from the layout, except where a paragraph names another run. That run ended SIGNOFF PASS. The corners are tt at 1.8 V, ss at 1.62 V with high resistance and capacitance, and ff at 1.98 V with low resistance and capacitance, all at 27 C.

The residual offset is measured by the offset bench, which auto-zeroes at V_ref = 0.6 V and decides 150 us later as vin falls slowly through V_ref. Each corner holds 40 mismatch samples with fixed seeds. The offset is given in the following table, in mV.

.. list-table::
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean - 3 sigma
     - mean + 3 sigma
     - limit
   * - tt
     - 0.87
     - 0.73
     - -1.32
     - 3.06
     - +/-10
   * - ss
     - -0.15
     - 0.68
     - -2.19
     - 1.90
     - +/-10
   * - ff
     - 1.03
     - 0.82
     - -1.43
     - 3.50
     - +/-10

The delay is measured by the delay bench from vin crossing V_ref, falling at 1 V/us after auto-zero, to out at mid-swing, with out and out_b loaded by the gates of the pixel's sample switch and its dummies. The bias current is the supply current while auto-zero holds x and y at the switching point. The trip difference is the second stage's trip point less the first stage's, referred to vin, on a second comparator whose vin is slowed to 1 mV/us near V_ref. The three are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ns)
     - delay limit (ns)
     - bias current (uA)
     - trip difference (mV)
     - trip difference limit (mV)
   * - tt
     - 13.8
     - 30
     - 2.98
     - 0.25
     - +/-2
   * - ss
     - 15.2
     - 30
     - 2.95
     - 0.15
     - +/-2
   * - ff
     - 13.1
     - 30
     - 3.00
     - 0.36
     - +/-2

The hand checks and the model comparison are run at one corner each. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 46 10 24

   * - row
     - figure
     - value
     - bounds
   * - delay_check
     - delay from x's switching point over C_y A1 / g_m + sqrt(vdd C_out / (g_m A1 slope_x)), with M1's g_m alone, at tt
     - 0.913
     - 0.7 to 1.4
   * - charge_check
     - offset shift for a known charge on x, over -Q / C_IN, at tt
     - 0.929
     - 0.8 to 1.25
   * - delay_term_check
     - half the difference of the offset bench's crossings at 100 mV/us, over the slope times the mean delay of steps across their midpoint by half the ramp's overdrive at the decision, at tt
     - 1.022
     - 0.8 to 1.25
   * - model_trip_error
     - trip input of the Verilog-A model less that of the comparator, at tt (mV)
     - -0.93
     - -2 to 2
   * - sense, model_sense
     - sense of the comparator (+1 for out high above the trip point), and its product with the model's, at tt
     - 1, 1
     - exactly 1
   * - model_shift_error
     - trip shift of the model less that of the comparator for a vramp step of -100 mV, at tt (mV)
     - 0.22
     - -1 to 1
   * - model_bias_shift_error
     - trip shift of the model less that of the comparator for a vbias step of -10 mV, at tt (mV)
     - -0.17
     - -1 to 1

M2's source-drain voltage at the switching point is vdd less the switching point, 1.10, 0.89 and 1.30 V at tt, ss and ff (the switching points 0.703, 0.728 and 0.679 V, printed by the delay bench). Its saturation voltage there is 0.40, 0.42 and 0.37 V, read from the device model at the end of auto-zero in copies of the delay bench's deck on the extracted comparator, run outside sign-off on 2026-12-23 on commit a9b983c. That leaves at least 0.47 V, at ss, so the source stays in saturation at every corner.

In the delay check, y lags the ramp of x by C_y A1 / g_m, the time constant of its node on the first stage's DC curve, and the second stage then discharges out by half the supply with a current that grows as g_m A1 slope_x t. At tt g_m is 53.8 uS, A1 is 58.1, C_y 13.2 fF and C_out 17.8 fF, which gives 14.3 ns and 5.2 ns, or 19.4 ns against the measured 17.8 ns.

In the delay-term check, vin passes V_ref at 100 mV/us in both frames of the offset bench. Two more frames then step vin across the midpoint of the two crossings, down and up, by half the overdrive that the ramp reaches at the decision, which is the ramp's mean overdrive over its delay. The delay term was -2.558 mV, the steps of 1.279 mV were decided after 26.2 ns and 23.8 ns, and the slope times their mean gives -2.502 mV. These figures come from `signoff run signoff/comparator_sky130.toml` on commit 66f1cf4 on 2026-12-23, which ended SIGNOFF PASS with this row.

The cell measures 35.65 um x 17.62 um, or 628 um2, against the goal of at most 720 um2.

5. Conditions of use
====================

vbias must be held a fixed voltage below vdd by a bias generator outside the block: 1.34 V at tt, 1.39 V at ss and 1.31 V at ff for 3 uA, so vbias lies at 0.457 V, 0.233 V and 0.673 V (the delay bench's generator at the end of auto-zero, in the copies of its deck named in Section 4). The benches use a diode-connected sky130_fd_pr__pfet_01v8 of 0.42/1, M2's size, fed by an ideal 3 uA sink and supplied from its own source with vdd's waveform, and give each comparator its own generator. A decision kicks vbias through the gate overlap of M2 and M8. In the delay bench at tt vbias moved between 0.441 V and 0.490 V around its level of 0.457 V, in the same copies. A vbias left unconnected fails the simulation.

Comparators must not share one vbias line without decoupling. In a study of two and four extracted comparators on one generator, outside the project on 2026-12-23, one comparator's decision pulled the line down by about 18 mV, and another within about 1.5 mV of its trip point at 1 mV/us crossed mid-swing and recovered, a false decision of 7 ns to 150 ns. A capacitor of 1 pF from the line to vdd removed the false decisions of two comparators at every corner, and for four comparators 10 pF removed them at tt, where 1 pF was not enough.

The offset depends on the edge time of az and az_b. With both edges switching together, the offset row (+/-10 mV) holds for edges from 1 ns to 100 ns at every corner, and the design target of half the limit holds from about 4 ns to about 36 ns, and at 1 ns. These ranges come from ``signoff sim signoff/comparator_sky130.toml offset --corner C --samples 40 --at tedge=T``, run outside CI on 2026-12-23 on the design of commit 2fd88d5, which has the layout and devices of this datasheet. The benches use 10 ns edges.

The delay holds for a load on out of the sample switch drawn as NMOS 0.84/0.15 and PMOS 1.68/0.18 with half-size dummies. vin couples to nets under the array (0.73 fF to y, 0.54 fF to out, 0.35 fF to out_b and 1.34 fF to vbias), which the delay bench does not see because it drives vin from a source.

6. Layout and LEF
=================

The layout is drawn by mespix.blocks.comparator through the SKY130 writer, which runs Magic's device generators in batch. The capacitor array lies over the device rows, between metal3 and metal4, and the rows and their wiring use local interconnect, metal1 and metal2 only. The NMOS devices lie inside one p+ substrate ring tied to vss, and the PMOS devices inside one n+ ring in n-well tied to vdd. The devices carry no rings of their own (guard 0).

The project's guard-ring check (``python -m mespix rings``, run by ``make``) reads the GDS with klayout.db and requires every NMOS channel inside a closed p+ ring on vss and every PMOS channel inside a closed n+ ring on vdd, with one ring of each kind for the comparator and the channel counts equal to the schematic's. It finds the 7 NMOS and 4 PMOS channels inside their rings. The planted fault guard_ring_removed, which leaves both rings out of the layout, is caught by this check in every sign-off run.

The LEF, lef/sky130/comparator.lef, is written by Magic's ``lef write`` from the same layout. It gives the size of 35.65 um x 17.62 um, each port as a PIN with its direction and use, and all other metal as obstructions. The committed LEF is held equal to the one just built by the sign-off run's rebuilt check, and the lef check holds it true of the layout.

7. Behavioural model
====================

models/comparator.va is a Verilog-A model in continuous time, compiled by OpenVAF into build/models/comparator.osdi by ``make``. It stores vin, vramp and the source's gate drive vdd - vbias on internal nodes through a conductance that az switches, decides with a steep tanh of V(vin) - V(vin stored) + ratio (V(vramp) - V(vramp stored)) - bias_ratio (gate drive - gate drive stored) - offset, holds out low during auto-zero, and drives out and out_b through a first-order lag and an output resistance. The gate drive is sensed through a lag, because the fall of az kicks vbias for a few nanoseconds and a direct sample would store that kick. vbias draws no current in the model. Its parameters are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - parameter
     - default
     - meaning
   * - offset
     - 0
     - trip point above the stored level, an instance parameter
   * - ratio
     - 1
     - C_RAMP / C_IN
   * - bias_ratio
     - 0.511
     - trip shift on vin per volt of rise of vdd - vbias after auto-zero, the comparator's 5.11 mV for a vbias step of -10 mV at tt on the schematic
   * - bias_lag
     - 300 ns
     - time constant of the sensed gate drive
   * - width
     - 1 mV
     - input range of the decision's tanh
   * - delay
     - 13.8 ns
     - time from a step of the decision to out at mid-swing, the tt delay at 1 V/us
   * - r_out
     - 1 kOhm
     - output resistance of out and out_b
   * - c_vin
     - 60 fF
     - load on vin with y at a rail, from the extracted netlist at tt of the earlier inverter stage

The model is compared with the extracted comparator in one deck at tt (bench model, rows model_trip_error, sense, model_sense, model_shift_error and model_bias_shift_error of Section 4). The deck's third frame steps vbias by -10 mV after auto-zero through a source in series with the generator. In one-off trials on a copy of the model, outside the project, on the earlier inverter, a trip point at half the stored level (-301 mV of trip error), a swapped sense and a doubled vramp ratio (+100 mV of shift error) each failed their row. Those trials were not repeated for this design, and no trial of a wrong bias_ratio was run. The model leaves out the residual offset, which follows mismatch, corner and the az edges, the rise of the vin load near the trip point and during auto-zero, the pull of a vramp step on a floating vin, and the kick of a decision onto vbias.

8. Characterisation over hold time
==================================

The offset was also run over hold times from 10 us to 1 ms at the three corners, by the CACE datasheet cace/comparator_sky130.yaml (CACE 2.13.0), outside CI, on commit 2fd88d5 on 2026-12-23. The runs are nominal, with no mismatch, on the netlist that signoff extracts, with the models of the kit's sky130.lib.spice sections, which keep R and C typical at ss and ff. The report "Comparator offset over the hold time, SKY130" gives the run and its comparison with the sign-off. The nominal offset is given in mV in the following table.

.. list-table::
   :header-rows: 1

   * - hold (us)
     - tt, 1.8 V
     - ss, 1.62 V
     - ff, 1.98 V
   * - 10
     - 0.89
     - -0.15
     - 1.24
   * - 30
     - 0.89
     - -0.15
     - 1.24
   * - 100
     - 0.92
     - -0.13
     - 1.28
   * - 150
     - 0.93
     - -0.12
     - 1.31
   * - 300
     - 0.99
     - -0.08
     - 1.40
   * - 1000
     - 1.27
     - 0.11
     - 1.82

The offset rises with the hold time, by 0.26 mV to 0.58 mV from 10 us to 1 ms, and barely moves below 100 us. The leakage from x would give that rise, but its cause was not run apart. For holds under 98.4 us the offset bench starts its approach nearer V_ref, so x swings less before the decision at 10 us and 30 us than at the longer holds.

9. What was not run
===================

The following were not run for this datasheet.

- Temperatures other than 27 C, and the sf and fs corners.
- Mismatch of the delay. The delay is a nominal figure at each corner.
- Noise, supply rejection and the settling of x during auto-zero as separate figures. The supply step belongs to the pixel's benches.
- A vbias line shared by several comparators in sign-off. Every bench gives each comparator its own generator, and the study of a shared line in Section 5 ran outside the project, at tt only for four comparators with 10 pF.
- The pull of y, out and out_b on a floating vin at the decision, which the pixel's pulse benches will see with the photodiode on vin.
- Antenna and density rules, which the sign-off run leaves out.
- The model at ss and ff, and the model's delay against the comparator's.
