.. ----------------------------------------------------------------------
.. comparator_sky130.rst            datasheet of the SKY130 comparator
.. ----------------------------------------------------------------------

===============================
Auto-zeroed comparator, SKY130
===============================

1. Description
==============

The comparator is the threshold-cancelling inverter comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, which ends the pulse of the PWM pixel. The input vin and the reference line vramp are coupled onto the inverter input x through two equal capacitors, C_IN and C_RAMP. While az is high, the switch S_AZ shorts x to the inverter output y, so the inverter's own switching threshold is stored on x. When az falls, the trip point is the level that vin had at that moment, and the inverter's mismatch and the supply level drop out of the decision. A step dU on vramp after auto-zero moves the trip point by -dU C_RAMP / C_IN, which is -dU at the drawn ratio of 1.

The second stage is a NOR2 of y and az, followed by an inverter. out is held low during auto-zero, and the NOR draws no crossover current while y sits at the switching point. After auto-zero, out is high while vin stays above the stored level.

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

The device sizes and the reason for each are listed in the following table. The first inverter and the NOR inputs are sized for current at ss, so that the decision is fast enough for the shortest pulse of the pixel.

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 46

   * - element
     - devices
     - W/L (um)
     - reason
   * - first inverter
     - M1, M2
     - 1.26/0.3, 2.52/0.3
     - 1.23 uA at the switching point at ss, with a DC gain of 53 to 67 over the corners
   * - NOR inputs
     - M6, M8
     - 0.42/0.3, 0.84/0.3
     - the first inverter's length and width ratio at the smallest width, which loads y least
   * - NOR phase devices
     - M9, M7
     - 1.68/0.15, 0.42/0.15
     - M9 at twice the width of M8 keeps the series drop small, M7 holds out low during auto-zero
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

C_IN and C_RAMP are one array of sky130_fd_pr__cap_mim_m3_1 units in common-centroid order (ABBA over BAAB) inside a ring of 16 dummy units tied to vss.

4. Characteristics
==================

Every figure in this section comes from one run of ``signoff run signoff/comparator_sky130.toml`` (signoff 1.6c) on commit 0806527, run on 2026-12-22, on the netlist extracted from the layout. That run ended SIGNOFF PASS. The corners are tt at 1.8 V, ss at 1.62 V with high resistance and capacitance, and ff at 1.98 V with low resistance and capacitance, all at 27 C.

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
     - 1.00
     - 1.03
     - -2.08
     - 4.07
     - +/-10
   * - ss
     - 0.12
     - 0.89
     - -2.55
     - 2.79
     - +/-10
   * - ff
     - 0.60
     - 1.23
     - -3.09
     - 4.29
     - +/-10

The delay is measured by the delay bench from vin crossing V_ref, falling at 1 V/us after auto-zero, to out at mid-swing, with out and out_b loaded by the gates of the pixel's sample switch and its dummies. The crossover current is the supply current while auto-zero holds x and y at the switching point. Both are given in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - delay (ns)
     - delay limit (ns)
     - crossover current (uA)
   * - tt
     - 8.2
     - 30
     - 6.95
   * - ss
     - 23.9
     - 30
     - 1.23
   * - ff
     - 5.3
     - 30
     - 22.0

The hand checks and the model comparison are run at one corner each. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 46 10 24

   * - row
     - figure
     - value
     - bounds
   * - delay_check
     - delay over the hand estimate of the first stage in weak inversion, at ss
     - 0.857
     - 0.7 to 1.4
   * - charge_check
     - offset shift for a known charge on x, over -Q / C_IN, at tt
     - 0.929
     - 0.8 to 1.25
   * - model_trip_error
     - trip input of the Verilog-A model less that of the comparator, at tt (mV)
     - -0.97
     - -2 to 2
   * - sense, model_sense
     - sense of the comparator (+1 for out high above the trip point), and its product with the model's, at tt
     - 1, 1
     - exactly 1
   * - model_shift_error
     - trip shift of the model less that of the comparator for a vramp step of -100 mV, at tt (mV)
     - 0.08
     - -1 to 1

The cell measures 35.65 um x 17.62 um, or 628 um2, against the goal of at most 720 um2.

5. Conditions of use
====================

The offset depends on the edge time of az and az_b. With both edges switching together, the offset row (+/-10 mV) holds for edges from 1 ns to 100 ns at every corner, and the design target of half the limit holds from about 8 ns to about 42 ns. These ranges come from ``signoff sim signoff/comparator_sky130.toml offset --corner C --samples 40 --at tedge=T``, run outside CI on 2026-12-22 on the design of commit 0b90aa4, which has the layout and devices of this datasheet. The benches use 10 ns edges.

The delay holds for a load on out of the sample switch drawn as NMOS 0.84/0.15 and PMOS 1.68/0.15 with half-size dummies. vin couples to nets under the array (0.79 fF to y, 0.43 fF to out and 0.42 fF to out_b), which the delay bench does not see because it drives vin from a source.

6. Layout and LEF
=================

The layout is drawn by mespix.blocks.comparator through the SKY130 writer, which runs Magic's device generators in batch. The capacitor array lies over the device rows, between metal3 and metal4, and the rows and their wiring use local interconnect, metal1 and metal2 only. The NMOS devices lie inside one p+ substrate ring tied to vss, and the PMOS devices inside one n+ ring in n-well tied to vdd. The devices carry no rings of their own (guard 0).

The project's guard-ring check (``python -m mespix rings``, run by ``make``) reads the GDS with klayout.db and requires every NMOS channel inside a closed p+ ring on vss and every PMOS channel inside a closed n+ ring on vdd, with one ring of each kind for the comparator and the channel counts equal to the schematic's. It finds the 7 NMOS and 4 PMOS channels inside their rings. The planted fault guard_ring_removed, which leaves both rings out of the layout, is caught by this check in every sign-off run.

The LEF, lef/sky130/comparator.lef, is written by Magic's ``lef write`` from the same layout. It gives the size of 35.65 um x 17.62 um, each port as a PIN with its direction and use, and all other metal as obstructions. The committed LEF is held equal to the one just built by the sign-off run's rebuilt check, and the lef check holds it true of the layout.

7. Behavioural model
====================

models/comparator.va is a Verilog-A model in continuous time, compiled by OpenVAF into build/models/comparator.osdi by ``make``. It stores vin and vramp on internal nodes through a conductance that az switches, decides with a steep tanh of V(vin) - V(vin stored) + ratio (V(vramp) - V(vramp stored)) - offset, holds out low during auto-zero, and drives out and out_b through a first-order lag and an output resistance. Its parameters are listed in the following table.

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
   * - width
     - 1 mV
     - input range of the decision's tanh
   * - delay
     - 8.2 ns
     - time from a step of the decision to out at mid-swing, the tt delay at 1 V/us
   * - r_out
     - 1 kOhm
     - output resistance of out and out_b
   * - c_vin
     - 60 fF
     - load on vin with y at a rail, from the extracted netlist at tt

The model is compared with the extracted comparator in one deck at tt (bench model, rows model_trip_error, sense, model_sense and model_shift_error of Section 4). In one-off trials on a copy of the model, outside the project, a trip point at half the stored level (-301 mV of trip error), a swapped sense and a doubled vramp ratio (+100 mV of shift error) each failed their row. The model leaves out the residual offset, which follows mismatch, corner and the az edges, the rise of the vin load to about 99 fF near the trip point and during auto-zero, and the pull of a vramp step on a floating vin.

8. Characterisation over hold time
==================================

The offset was also run over hold times from 10 us to 1 ms at the three corners, by the CACE datasheet cace/comparator_sky130.yaml (CACE 2.13.0), outside CI, on commit c593faf on 2026-12-22. The runs are nominal, with no mismatch, on the netlist that signoff extracts, with the models of the kit's sky130.lib.spice sections, which keep R and C typical at ss and ff. The report "Comparator offset over the hold time, SKY130" gives the run and its comparison with the sign-off. The nominal offset is given in mV in the following table.

.. list-table::
   :header-rows: 1

   * - hold (us)
     - tt, 1.8 V
     - ss, 1.62 V
     - ff, 1.98 V
   * - 10
     - 0.90
     - 0.06
     - 0.84
   * - 30
     - 0.90
     - 0.06
     - 0.84
   * - 100
     - 0.93
     - 0.08
     - 0.88
   * - 150
     - 0.95
     - 0.09
     - 0.92
   * - 300
     - 1.03
     - 0.14
     - 1.04
   * - 1000
     - 1.38
     - 0.37
     - 1.60

The offset rises with the hold time, by 0.31 mV to 0.76 mV from 10 us to 1 ms, and barely moves below 100 us. The leakage from x would give that rise, but its cause was not run apart. For holds under 98.4 us the offset bench starts its approach nearer V_ref, so x swings less before the decision at 10 us and 30 us than at the longer holds.

9. What was not run
===================

The following were not run for this datasheet.

- Temperatures other than 27 C, and the sf and fs corners.
- Mismatch of the delay. The delay is a nominal figure at each corner.
- Noise, supply rejection and the settling of x during auto-zero as separate figures. The supply step belongs to the pixel's benches.
- The pull of y, out and out_b on a floating vin at the decision, which the pixel's pulse benches will see with the photodiode on vin.
- Antenna and density rules, which the sign-off run leaves out.
- The model at ss and ff, and the model's delay against the comparator's.
