.. ----------------------------------------------------------------------
.. pixel_pwm.rst                    requirements carried into the PWM pixel
.. ----------------------------------------------------------------------

=====================================
PWM pixel: requirements for the design
=====================================

1. Scope
========

The PWM pixel is not built yet. These requirements come from the comparator's characterisation and from the second review of "mespix architecture", and they bind the pixel's circuit and benches when it is drawn. Each one is a row of signoff/pending until a bench covers it.

2. Readout
==========

The readout must deliver every held code onto col, over the whole V_func range (0.4 V to 1.4 V on SKY130, 0.3 V to 0.9 V on SG13G2). An NMOS source follower cannot, because its source cannot fall below ground and the lowest codes would read as 0 V. A PMOS follower fails at the top of the range instead. A select switch from C_SH to a charge amplifier outside the pixel is one readout that covers the range. A column bench must compare the value on col with hold at low, middle and high V_func.

3. Frame end
============

Every frame must end in a defined state. At the end of the schedule V_func holds code 0, and a vramp step then lifts the trip point above V_reset, so that no pixel can trip again and overwrite its held value. vramp stays there until readout ends. The calibration bench must move V_func away from its final level before it reads hold, so that a pixel whose switch is still closed cannot pass unseen.

4. Auto-zero drive
==================

The comparator's offset depends on the edges of az and az_b. On the comparator with its array over the device rows (commit 0b90aa4) the offset row holds for edges from 1 ns to 100 ns at every corner, and its design target of 5 mV holds at every corner for edges from about 8 ns to about 42 ns (the comparator's conditions of use in "mespix", Section 2.1, from runs of ``signoff sim`` outside sign-off). The comparator is signed off with 10 ns edges, so the pixel's drivers of az and az_b must give edges within that range, or the pixel benches must use those drivers.

5. Coupling onto the photodiode
===============================

With the array over the device rows, vin couples to the nets under its bottom plates: 0.79 fF to y, 0.43 fF to out and 0.42 fF to out_b, all of which switch at the decision (the comparator's layout in "mespix", Section 2.2). The comparator's delay bench drives vin from a source and cannot show their effect. The pixel's pulse benches drive the comparator from the photodiode, so the pulse rows of pixel_pwm_sky130 will include it.
