# mespix

mespix is a Python library of layout primitives and the time-domain pixel blocks built from them, on open PDKs. The first block is the auto-zeroed threshold-cancelling inverter comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, on SKY130. Its input vin and the reference line vramp are coupled onto the inverter input x through two equal capacitors, C_IN and C_RAMP. During auto-zero the switch S_AZ shorts x to the inverter output y, so the inverter's own threshold is stored on x and the trip point becomes the level of vin at that moment. A NOR2 with az and an inverter give out and out_b, with out high while vin stays above the stored reference.

## 1. Blocks

The blocks built so far are listed in the following table.

| block | kit | schematic | layout | sign-off configuration |
|---|---|---|---|---|
| comparator | SKY130 | xschem/sky130/comparator.sch | mespix/blocks/comparator.py | signoff/comparator_sky130.toml |
| primitive test structures | SKY130 | spice/sky130/*.spice | mespix/blocks/structures.py | signoff/primitives_sky130.toml |
| PWM pixel | SKY130 | xschem/sky130/pixel_pwm.sch | mespix/blocks/pixel_pwm.py | signoff/pixel_pwm_sky130.toml |

The library holds a kit-neutral cell description (mespix/cell.py), the kit rule values and GDS layers (mespix/kits.py), the SKY130 writer, which renders a Magic Tcl script from a jinja2 template and runs batch Magic (mespix/writers/sky130.py), the primitives switch, unit-capacitor array, guard ring, matched pair and current mirror (mespix/primitives), the guard-ring check (mespix/checks/guard_rings.py), the V_ref schedule (mespix/schedule.py, Section 5) and a layout picture rendered by KLayout in batch (mespix/picture.py, `make pictures`). The comparator draws its device rows with mespix/primitives/device_rows.py, and the comparator and the pixel join their devices to horizontal metal1 tracks through mespix/primitives/channel.py. The pixel's transmission gates are drawn by the switch primitive and do not use the device rows. The matched pair and the current mirror place single-finger devices in rows with dummies at both ends, drawn by one row module (mespix/primitives/finger_rows.py) that joins the fingers on metal1 tracks with metal2 stubs. The switch, the unit-capacitor array, the matched pair and the current mirror are each signed off as a test structure, and their datasheet is "Layout primitives, SKY130" (doc/primitives_sky130.rst). The unit-capacitor array can be drawn for placement over device rows: it then leaves the bottom plates to the block, gives a contact window on each unit, drops its top plates to metal2 in a widened centre gap, and checks that the block routes nothing in metal3 or metal4 under it outside those windows.

The views of the comparator are listed in the following table. The datasheet, "Auto-zeroed comparator, SKY130" (doc/comparator_sky130.rst), gives its ports, sizes and characteristics at every corner.

| view | source | built by `make` | committed |
|---|---|---|---|
| schematic and symbol | xschem/sky130/comparator.sch, .sym | SPICE netlist, by xschem in batch | the .sch and .sym |
| layout | mespix/blocks/comparator.py | .mag and GDS, by batch Magic | no |
| LEF | Magic's `lef write` from the layout | build/sky130/comparator.lef | lef/sky130/comparator.lef, held equal by the sign-off's rebuilt check |
| behavioural model | models/comparator.va, in continuous time | .osdi, by OpenVAF | the .va |
| characterisation | cace/comparator_sky130.yaml | run folders, by `make cace`, outside CI | the YAML and its report |

## 2. Comparator design

The comparator is sized so that its decision is fast enough for the shortest pulse of the pixel. At 100 nA the photodiode falls at about 1 V/us, and the delay from the crossing of V_ref to the falling edge of out adds directly to the pulse width. The first cut drew the first inverter and the NOR inputs at L 1.0, where the first inverter passes only 0.17 uA at its switching point at ss, and its delay at ss was 61.0 ns on the schematic (`signoff sim signoff/comparator_sky130.toml delay --corner ss --schematic`, the delay bench of commit c41e69a on the schematic of commit c6bd8e6, run on 2026-12-22). The sizes below give 23.9 ns at ss after extraction (Section 4).

The device sizes and their reasons are listed in the following table.

| element | devices | W/L (um) | reason |
|---|---|---|---|
| first inverter | M1, M2 | 1.26/0.3, 2.52/0.3 | 1.23 uA at the switching point at ss, seven times the first cut; L 0.3 keeps the DC gain at 53 to 67, so the second stage's mismatch stays small on x |
| NOR inputs | M6, M8 | 0.42/0.3, 0.84/0.3 | the first inverter's length and width ratio at the smallest width, which loads y as little as it can; how closely the trip points match is given below the table |
| NOR phase device | M9 | 1.68/0.15 | twice the width of M8, to keep the series drop small |
| NOR phase device | M7 | 0.42/0.15 | holds out low during auto-zero |
| output inverter | M10, M11 | 0.42/0.15, 0.84/0.15 | logic levels for the sample switch |
| S_AZ and dummies | M3, M4, M5 | 0.84/0.25, 0.42/0.25 | unchanged; L 0.15 was tried and rejected in plain ngspice runs of the schematic during sizing (2 um units, an intermediate first inverter of 0.84/0.35, outside the project), because at ff its leakage over the 150 us hold moved the offset by +2.4 mV, cancelling the charge error only on average, and sigma rose to 2.3 mV |
| C_IN, C_RAMP | C1 to C8 | 4 units of 3 um x 3 um each | 79 fF each; with the stronger first inverter the mean offset at ff moved negative, as it does for slower az edges, which points to more of the channel charge of S_AZ leaving x through the faster auto-zero loop; in the same runs during sizing the mean offset at ff went from -6.3 mV with 2 um units to -1.0 mV with 3 um units |

The second stage matches the first inverter less closely than in the first cut. A DC sweep in plain ngspice of the first inverter and the NOR at the schematic's device sizes, run outside the project and outside sign-off on 2026-12-22, puts the second stage's trip point 13.9 mV below, 4.7 mV above and 35.0 mV below the first inverter's switching point at tt, ss and ff, against 3.2, 1.6 and 6.4 mV below for the first cut. The first inverter is three times as wide as the NOR inputs, and the threshold of these devices depends on their width. Referred to vin through the first inverter's DC gain (64, 67 and 53) and the coupling ratio of about 0.43, the differences are 0.5, 0.2 and 1.5 mV, and they are part of the offset figures below. In the same sweep, a first inverter of the NOR inputs' widths, with M8 moved next to vdd, came within 6 mV at every corner. In the layout that inverter would be three repeated devices in each row, with x joined to every gate, which is not done. Moving M8 next to vdd and widening it to 1.26 um on the present first inverter was tried in a sign-off run outside the project's history and rejected, because the offset at ff reached -6.9 mV.

The stronger first inverter draws more current while auto-zero holds x and y at its switching point. The crossover current is printed by the delay bench as idd_az_ua, and it feeds the pixel's supply-current row. It is given in the following table, from the sign-off run of Section 4.

| corner | crossover current (uA) |
|---|---|
| tt, 1.8 V  | 6.95 |
| ss, 1.62 V | 1.23 |
| ff, 1.98 V | 22.0 |

### 2.1 Conditions of use

The offset depends on the edge time of az and az_b, which are driven from outside. The offset row was run at edge times from 1 ns to 100 ns, with az and az_b switching together, with `signoff sim signoff/comparator_sky130.toml offset --corner C --samples 40 --at tedge=T` on 2026-12-22 on the design of commit 0b90aa4. This run is outside CI. The table below gives mean - 3 sigma and mean + 3 sigma of 40 samples, in mV.

| edge time | tt, 1.8 V | ss, 1.62 V | ff, 1.98 V |
|---|---|---|---|
| 1 ns | -2.06 to 4.14 | -2.95 to 2.29 | -0.57 to 7.07 |
| 2 ns | -1.82 to 4.41 | -2.87 to 2.40 | -0.46 to 7.12 |
| 3 ns | -1.71 to 4.53 | -2.81 to 2.49 | -0.73 to 6.79 |
| 5 ns | -1.68 to 4.53 | -2.70 to 2.62 | -1.52 to 5.91 |
| 10 ns | -2.08 to 4.07 | -2.55 to 2.80 | -3.09 to 4.29 |
| 20 ns | -3.00 to 3.11 | -2.49 to 2.85 | -4.31 to 3.02 |
| 30 ns | -3.58 to 2.49 | -2.56 to 2.76 | -4.77 to 2.54 |
| 50 ns | -4.13 to 1.89 | -2.82 to 2.49 | -5.16 to 2.14 |
| 100 ns | -4.58 to 1.41 | -3.42 to 1.87 | -5.50 to 1.79 |

The row (+/-10 mV) holds over the whole range at every corner, so the comparator may be driven with edges from 1 ns to 100 ns. The design target of half the limit (5 mV) holds over the whole range at tt and ss. At ff it holds, by linear interpolation in the table, from about 8 ns to about 42 ns, so edges from 8 ns to 42 ns meet the target at every corner. The benches use 10 ns. With the array beside the rows (the same study on commit ddcc8ce) the target held at ff only from about 7 ns to about 11 ns. The new range is wider, but at ff it still starts above the 3 ns of the range of 3 ns to 30 ns that the comparator was asked to cover.

The delay holds for a load on out of the sample switch SW drawn as NMOS 0.84/0.15 and PMOS 1.68/0.15 with half-size dummies, as in the delay bench.

### 2.2 Layout

The capacitor array lies over the device rows, as the pixel's floor plan needs. The MiM capacitor sits between metal3 and metal4, so the rows and every wire under the array use local interconnect, metal1 and metal2 only, and metal3 there belongs to the bottom plates. The layout generator fails when the block's own routing puts metal3 or metal4 under the array outside a bottom-plate contact window (capacitor_array.keep_clear, with unit tests).

The comparator is 35.65 um x 17.62 um, or 628 um2, against the goal of at most 720 um2 ([[goal]] comparator.area_um2). With the array beside the rows it was 1547 um2, and 1130 um2 with the first cut's smaller units.

The NMOS devices lie inside one p+ ring on vss and the PMOS devices inside one n+ ring in n-well on vdd, and the devices carry no rings of their own, because extraction cannot see a missing ring. The guard-ring check (`make rings`, run by `make` before the sign-off) reads the GDS with klayout.db and requires every NMOS channel inside a closed p+ ring on vss and every PMOS channel inside a closed n+ ring on vdd, with no more rings of each kind than the block draws (one for the comparator, two for the pixel, whose own switches have rings beside the comparator's) and with the channel counts equal to the schematic's, counted through its subcircuits, zero included. The planted fault guard_ring_removed leaves both rings out and is caught by this check as a command fault.

The array keeps its common-centroid order (ABBA over BAAB) and its ring of dummy units. The NMOS row with its p+ ring lies under the lower core row, the PMOS row with its n+ ring under the upper one, and one channel of horizontal metal1 tracks runs between them, under the gap between the core rows. Every device reaches the channel with a metal2 stub, and every unit of C_IN and C_RAMP drops through a via2 in its own bottom plate onto a vin or vramp track below it. x leaves the top plates through a metal3 pad in the widened gap between the two middle columns, which lands on the metal2 line that joins the gates of M1 and M2. Below the array, x is no more than that line and one track to the switch. Its top plates are shielded from below by the bottom plates, but the middle spine that joins them runs over the channel, between the core rows.

The tracks are listed from the NMOS row upwards in the following table.

| track | net | reason for its place |
|---|---|---|
| 1 | x | next to M1 and the switch, the only devices that it joins |
| 2, 3 | az, out | below the lower vramp track, because the stubs of M7 pass under the last unit of the lower row |
| 4 | vramp | units of the lower core row |
| 5 | az_b | a quiet driven net between the vin and vramp tracks |
| 6 | vin | units of the lower core row |
| 7 | out_b | not a neighbour of out, because the two switch in opposite directions at the decision and their coupling counts twice in the delay |
| 8 | y | kept off the vin tracks, because it moves before the decision while vin, the photodiode in the pixel, floats |
| 9 | vramp | units of the upper core row |
| 10 | n1 | between the upper vin and vramp tracks |
| 11 | vin | units of the upper core row |

The ports lie on metal at the edges where the pixel reaches them, as listed in the following table.

| edge | ports | towards |
|---|---|---|
| north | vin, out, out_b, vdd (metal2) | the photodiode and the sample switch |
| south | vramp, az, az_b (metal2), vss (metal3, the band that ties the dummy units) | the row lines |

x couples to the lines that switch at the end of auto-zero and at the decision. The figures below were read from the extracted netlists written by `signoff run`, by summing the capacitors between x and each net. For this layout they come from the sign-off run of Section 4 (commit 0b90aa4). For the layout with the array beside the rows they come from `signoff run signoff/comparator_sky130.toml --only lvs,pex` on commit 401696e, which carries the layout of commit ddcc8ce, run on 2026-12-22 outside CI.

| coupling of x to | array beside the rows (fF) | array over the rows (fF) |
|---|---|---|
| az | 0.11 | 0.16 |
| az_b | 0.15 | 0.15 |
| out | none extracted | 0.05 |
| out_b | none extracted | 0.03 |

The az and az_b couplings stay nearly equal, so their opposite edges at the end of auto-zero still cancel on x, with 0.012 fF left over. The couplings to out and out_b are new. The middle spine of the top plates runs over the channel, where both have tracks.

The same readings show the other changes that the pixel will see. vin now couples to the nets under its bottom plates: 0.79 fF to y, 0.43 fF to out, 0.42 fF to out_b, 0.75 fF to n1, 0.49 fF to az and 1.39 fF to vdd, against none before. vin to vramp fell from 5.73 fF to 4.37 fF. y carries 7.9 fF of wiring besides its coupling to x, against 7.2 fF, and y to out, which switches the other way at the decision, rose from 0.61 fF to 1.14 fF. out to out_b is 1.10 fF, against 0.8 fF. The delay bench drives vin from a source, so it does not see y and out pulling vin at the decision. The pixel's pulse benches, with the photodiode on vin, will see it.

## 3. Commands

Two commands do all set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | makes the virtual environment, netlists every schematic, draws every layout, runs `signoff run` on every configuration and prints each verdict and signoff/pending |
| `make test` | runs the unit tests, then the same build and sign-off; fails when a unit test or a sign-off fails |

`make` also compiles the Verilog-A model, runs the guard-ring check and prints the CPU time of each sign-off run. `make cace` runs the CACE datasheet outside CI, with CACE 2.13.0 (the optional dependency `cace` of the package) given as `CACE=path/to/cace`.

The project needs these tools on PATH: Magic, xschem, ngspice, netgen, OpenVAF and `signoff`, with the SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which CI prints.

## 4. Results

The comparator on SKY130 is signed off (SIGNOFF PASS) by `signoff run signoff/comparator_sky130.toml` (signoff 1.6c), run through `make` on 2026-12-22 on commit 0806527, on the extracted netlist. The figures below were read from that run's spec/values.csv and its run logs. The layout and devices are those of commit 0b90aa4, whose sign-off run gave the same figures, and the tables that compare layouts name that commit.

The offset figure vos_mv is taken from the falling frame of the offset bench, which is the direction that the pixel uses, and each corner holds 40 mismatch samples. The offset is given in the following table.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | limit (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V  | 1.00 | 1.03 | -2.08 | 4.07 | +/-10 |
| ss, 1.62 V | 0.12 | 0.89 | -2.55 | 2.79 | +/-10 |
| ff, 1.98 V | 0.60 | 1.23 | -3.09 | 4.29 | +/-10 |

The worst figure, 4.29 mV at ff, is within the design target of half the limit. The first-cut sizes gave 4.23 mV at worst (tt) in the sign-off run on commit e034ae9.

The delay bench auto-zeroes at V_ref, lifts vin to V_reset and lets it fall at 1 V/us through V_ref, with out and out_b loaded by the gates of the sample switch and its dummies. The delay is measured from the crossing of V_ref to out at mid-swing, and it is a row of the comparator's own configuration, at most 30 ns. The delay is given in the following table.

| corner | delay (ns) | limit (ns) |
|---|---|---|
| tt, 1.8 V  |  8.2 | 30 |
| ss, 1.62 V | 23.9 | 30 |
| ff, 1.98 V |  5.3 | 30 |

The array over the rows is compared with the array beside them in the following table. The figures of the earlier layout come from the sign-off run of 2026-12-22 on commit ddcc8ce, with the same sizes and benches.

| figure | array beside the rows (ddcc8ce) | array over the rows (0b90aa4) |
|---|---|---|
| offset, mean - 3 sigma to mean + 3 sigma at tt (mV) | -3.59 to 3.76 | -2.08 to 4.07 |
| offset at ss (mV) | -3.97 to 2.56 | -2.55 to 2.79 |
| offset at ff (mV) | -4.92 to 4.01 | -3.09 to 4.29 |
| offset sigma at tt, ss, ff (mV) | 1.22, 1.09, 1.49 | 1.03, 0.89, 1.23 |
| delay at tt, ss, ff (ns) | 7.9, 22.9, 5.5 | 8.2, 23.9, 5.3 |
| area (um2) | 1547 | 628 |

The worst offset fell from 4.92 mV to 4.29 mV, and sigma fell at every corner. The wiring of x to vss fell from 5.7 fF to 3.8 fF with the shorter x, which raises the coupling ratio from vin to x. The delay at ss rose by 1.0 ns. Section 2.2 gives the changed wiring of y, which was not tested as the cause.

The hand check of the delay treats the first stage at its switching point. y starts at vss and must reach the switching point v_sw, and the current into y grows from zero at the crossing as g_m times the slope of x. With g_m = 2 I_sw / (n U_T) in weak inversion, the estimate is sqrt(C_y v_sw n U_T / (I_sw slope_x)). The run gives I_sw, v_sw and slope_x, and C_y is 14.4 fF by hand from the drawn devices and the wiring of this layout's extraction. At ss the estimate is 27.9 ns against the measured 23.9 ns, a ratio of 0.86 inside the row's band of 0.7 to 1.4 (row delay_check), which a factor of 2 in either direction leaves. At tt and ff the first stage is in moderate or strong inversion, where the model does not hold, and the printed ratios of 0.60 and 0.66 are not judged.

The Verilog-A model is compared with the extracted comparator in one deck at tt (bench model). Its trip input lies 0.97 mV below the comparator's (row model_trip_error, within 2 mV), both have the sense of out high above the trip point (rows sense and model_sense), and for a vramp step of -100 mV after auto-zero their trip shifts differ by 0.08 mV (row model_shift_error, within 1 mV).

The same run met the area goal (628 um2, at most 720 um2) and passed drc, lvs, pex, the LEF's lef and rebuilt checks, the hand check of the offset bench (a known charge on x moves vos by 0.929 times -Q / C_IN, where C_IN is the kit model's value for four 3 um x 3 um units) and the three planted faults. It took 111 s of user CPU and 6 s of system CPU on 8 cores.

The offset over hold times from 10 us to 1 ms at the three corners, nominal and outside CI, is given in the datasheet, Section 8. It stays within 1.60 mV.

### 4.1 Primitive test structures

The five test structures (pair_interdigitated, pair_centroid, mirror_1to4, capacitor_array and switch_az) are signed off (SIGNOFF PASS) by `signoff run signoff/primitives_sky130.toml`, run through `make signoff` on 2026-12-23 on commit 8a6fca7. That run took 80 s of user CPU and 6 s of system CPU on 8 cores. Its characterisation rows are stretch rows, with a hand check of each at tt, and the figures are given in the following table.

| figure | tt | ss | ff | hand check at tt |
|---|---|---|---|---|
| offset of pair_interdigitated, mean +/- 3 sigma of 40 samples (mV) | -5.16 to 5.28 | -5.17 to 5.29 | -5.15 to 5.27 | sigma 0.88 times the Pelgrom estimate of 1.98 mV |
| offset of pair_centroid (mV) | -5.57 to 5.67 | -5.58 to 5.68 | -5.56 to 5.66 | sigma 0.95 times the same estimate |
| ratio error of mirror_1to4 (%) | -2.32 to 2.35 | -2.29 to 2.32 | -2.35 to 2.38 | nominal ratio 1.000 times the drawn 4, sigma 1.20 times gm/I times the threshold spread |

"Layout primitives, SKY130" gives the sizes and the benches in Sections 2 to 4, and what was not run in Section 6.

### 4.2 PWM pixel

The PWM pixel places the photodiode, a reset transmission gate, the signed-off comparator, the sample switch SW with its hold capacitor C_SH of 220 fF and a select transmission gate onto the column line (xschem/sky130/pixel_pwm.sch). Its layout is drawn by mespix/blocks/pixel_pwm.py from the comparator as its generator draws it, the switch and guard-ring primitives and the shared track channel (mespix/primitives/channel.py). Its datasheet, "PWM pixel, SKY130" (doc/pixel_pwm.rst), gives the devices, the frame, the benches and a picture of the layout.

#### 4.2.1 Floor plan

The pixel is 37.15 um x 37.91 um, or 1408 um2, within the 40 um x 40 um of the specification. Its regions are listed in the following table, from the south edge up.

| region | x (um) | y (um) | contents |
|---|---|---|---|
| south band | 0 to 37.15 | 0 to 2.1 | row lines vss, vramp, az and az_b on metal1, at a pitch of 0.5 um |
| comparator | 0 to 35.65 | 2.31 to 19.93 | the signed-off cell, its array over its device rows |
| north band | 0 to 37.15 | 20.27 to 24.09 | row lines vdd, sel_b, sel, vfunc, rst_b, rst, vrst and vss on metal1 |
| jogs | local | 24.27 to 26.59 | metal1 slots for pd, out_b, out, a vss shield and col |
| photodiode | 0.3 to 10.66 | 26.79 to 37.15 | 9 um x 9 um of n+ on p-substrate inside a p+ ring on vss, no metal over it but the corner of its contact |
| switches | 12.73 to 26.89 | 26.79 to 35.62 | the three transmission gates, NMOS halves in one p+ ring, PMOS halves above in one n+ ring |
| C_SH | 13.64 to 25.82 | 26.79 to 37.51 | one cap_mim_m3_1 of 10.32 um x 10.32 um over all 18 switch devices, its bottom plate on vss |
| east strip | 35.65 to 37.15 | 0 to 37.91 | the vss riser that joins both bands and the bottom plate of C_SH, and col on metal2 |

The pixel is 1408 um2 against the goal of at most 1200 um2 (the pending row pixel_pwm_sky130:goals:pixel_pwm.area_um2). The comparator's width and height, the photodiode's row, across which no row line may pass, and the two bands fix most of it.

The ports lie at the edges where a neighbour or the periphery reaches them, as listed in the following table. Every row line runs from the west edge to the east edge, and col from the south edge to the north edge, so the 4x4 tile is a step and repeat.

| edge | ports | layer |
|---|---|---|
| west and east | vss, vramp, az, az_b, vdd, sel_b, sel, vfunc, rst_b, rst, vrst (labelled at the west edge) | metal1 |
| south and north | col (labelled at the south edge) | metal2 |
| inner | pd on the photodiode's wire and out above the comparator, for the benches | metal2 |

The nets hold and x are labelled in the top cell for the benches' probes.

#### 4.2.2 Results

The figures below come from `signoff run signoff/pixel_pwm_sky130.toml` (signoff 1.6c), run through `.ci/run` on a clean clone on 2026-12-23 on commit 5fd3248, on the netlist extracted from the layout, and read from that run's spec/values.csv. The run ended SIGNOFF OPEN, because the two calibration rows wait for the calibration bench and the area goal is missed, and each is a row of signoff/pending. It passed drc, lvs, pex, the LEF's lef and rebuilt checks and the four planted faults, and took 248 s of user CPU and 12 s of system CPU on 8 cores. The schematic figures come from the same command on commit 2153745 on 2026-12-23, with the layout not yet drawn. Between the two runs the photodiode was reduced from 10 um x 10 um to 9 um x 9 um, because the extracted layout put C_PD at 189.5 fF at ss against the limit of 180 fF, and the benches' photocurrent, solver tolerance and column replica changed (doc/pixel_pwm.rst, Sections 4 and 5). The figures of every row at tt / ss / ff are given in the following table.

| row | figure | condition | layout, 5fd3248 | schematic, 2153745 | limit |
|---|---|---|---|---|---|
| pulse_width_error | pulse.width_error_pct (%) | 1 nA | -0.41 / -0.33 / -0.38 | -0.54 / -0.51 / -0.42 | -5 to 5 |
| pulse_width_error | pulse.width_error_pct (%) | 10 nA | -0.34 / 0.02 / -0.41 | -0.50 / -0.39 / -0.41 | -5 to 5 |
| pulse_width_error | pulse.width_error_pct (%) | 100 nA | 0.16 / 1.73 / -0.19 | -0.48 / 0.13 / -0.54 | -5 to 5 |
| width_spread | spread.width_us, sigma/mean | 10 nA, 40 samples | 0.00134 / 0.00129 / 0.00171 | 0.00101 / 0.00093 / 0.00125 | at most 0.0167 |
| sample_error | hold.sample_error_mv (mV) | V_func 0.4 V | 2.84 / 1.62 / 4.23 | 1.56 / 0.74 / 2.65 | -5 to 5 |
| sample_error | hold.sample_error_mv (mV) | V_func 0.9 V | 1.75 / 1.32 / 2.78 | 0.62 / 0.24 / 1.37 | -5 to 5 |
| sample_error | hold.sample_error_mv (mV) | V_func 1.4 V | 1.65 / 1.07 / 1.57 | 0.17 / 0.19 / -0.20 | -5 to 5 |
| supply_step | supply.width_change_pct (%), stretch | vdd -5 % | 10.52 / 9.66 / 11.23 | 10.49 / 9.58 / 11.19 | -10 to 10 |
| supply_step | supply.width_change_pct (%), stretch | vdd +5 % | -10.26 / -9.53 / -11.11 | -10.21 / -9.47 / -11.02 | -10 to 10 |
| hold_droop | droop.droop_mv (mV), stretch | 1 ms | -0.020 / -0.029 / -0.017 | -0.027 / -0.036 / -0.025 | -2 to 2 |
| supply_current | current.idd_ua (uA), stretch | 10 nA | 2.70 / 0.41 / 10.58 | 2.54 / 0.39 / 8.85 | at most 10 |
| photodiode_capacitance | pulse.cpd_ff (fF) | 10 nA | 150.3 / 169.0 / 131.1 | 138.4 / 159.4 / 116.8 | 100 to 180 |
| readout_error | column.readout_error_mv (mV) | V_func 0.4 V | 0.67 / 0.55 / 0.80 | 0.14 / 0.07 / 0.21 | -5 to 5 |
| readout_error | column.readout_error_mv (mV) | V_func 0.9 V | 0.10 / 0.04 / 0.16 | 0.14 / 0.07 / 0.21 | -5 to 5 |
| readout_error | column.readout_error_mv (mV) | V_func 1.4 V | -0.47 / -0.47 / -0.49 | 0.14 / 0.07 / 0.21 | -5 to 5 |
| frame_end_code | frame_end.zero_error_mv (mV) | no photocurrent | 2.41 / 1.69 / 3.55 | 0.11 / -0.07 / 0.45 | -5 to 5 |
| frame_end_trip | frame_end.trip_margin_us (ns) | no photocurrent | 9.1 / 10.8 / 8.4 | 7.9 / 8.8 / 7.6 | 0 to 1000 |

Every row but the two calibration rows is met on the extracted pixel. The supply_step stretch row misses its 10 % at tt and ff, because the first inverter's switching point follows vdd (design review P4), and the supply_current stretch row reads 10.58 uA at ff against at most 10 uA. Both gate nothing and are listed as comments in signoff/pending. The sample error grew by 0.9 mV to 1.8 mV on the layout. The switches' own wiring couples hold to out, out_b, sel and sel_b by 0.67 fF to 0.76 fF each in the layout run's extraction, and the layout puts a column of each gate net on both sides of a and b, so that the edges of each pair nearly cancel on hold (0.759 fF to out against 0.742 fF to out_b).

Each bench has a check at one point at tt in a row of the project's own configuration, with the results of the layout run given in the following table.

| row | compares | tt | band |
|---|---|---|---|
| cpd_check | C_PD over the diode's junction charge from the model values plus the comparator's load | 1.107 | 0.8 to 1.25 |
| spread_check | width sigma over mean, against 0.00129 from the comparator's offset sigma | 0.00134 | 0.00077 to 0.00206 |
| hold_check | shift of hold for a known charge over Q / C_SH | 0.882 | 0.8 to 1.25 |
| droop_check | shift of hold for a known current over I t / C_SH | 0.886 | 0.8 to 1.25 |
| supply_check | width change over the switching-point shift divided by k | 0.937 | 0.7 to 1.4 |
| current_check | supply current over the first inverter's and later stages' charge | 1.159 | 0.7 to 1.4 |
| readout_check | error of a select gate without dummies over its channel and overlap charge | 0.956 | 0.8 to 1.25 |

hold_check and droop_check read 0.88 on the layout against 0.98 on the schematic. The layout run's extraction puts 19.3 fF of wiring on hold, 14.6 fF of it to vss, while the hand figures take C_SH from the kit's model alone. Most of it comes with the MiM itself: in extractions of an earlier state of this layout by batch Magic outside sign-off on 2026-12-23, hold had 14.9 fF to vss with C_SH and 1.5 fF without it.

#### 4.2.3 Coupling onto the photodiode

pd floats during integration, so a step on a net coupled to it moves the trip time. The couplings below were read from the extracted netlist of the layout run, by summing the capacitors between pd and each net. The trip-time shift for a full-swing step is the coupling over C_PD, times the swing, over the slope I_ph / C_PD at 1 nA, which is the coupling times the swing over 1 nA. The couplings and shifts are given in the following table.

| net | coupling to pd (fF) | swing (V) | trip-time shift at 1 nA (ns) | note |
|---|---|---|---|---|
| vfunc | 0.098 | 1.0, the V_func range | 98 | 0.09 % of the 1 nA pulse |
| sel | 0.052 | 1.8 | 93 | sel_b moves the other way by 92 ns, so a read in another row moves the trip by about 1 ns |
| sel_b | 0.051 | 1.8 | 92 | |
| col | none extracted | | 0 | col runs on the east strip, away from pd |
| vramp | 4.369 | 0.9, the frame-end lift | 3932 | inside the comparator, between the plates of C_IN and C_RAMP, and part of the vramp gain G that the calibration measures and the schedule applies |

## 5. Calibration schedule

mespix.schedule computes the V_ref schedule of Algorithm 1 of "A Software-Controlled Pixel-Level A-D Conversion Method for Digital Vision Chips", Section 4, with dark current taken as zero. It takes the boundary currents i_1 > ... > i_(n-1), C, V_reset, V_min, V_max, t_max, Delta t, Delta V and the P_k, and returns the largest feasible readout times t_k and the levels V_k, with t_n = t_max and V_n = V_max. Where the document terminates abnormally, it raises an error that names k and the condition and returns no schedule. The scales of the document's Section 5 (Eq. (2) and Eq. (3)), their reduced forms of every eighth boundary for n = 8, and the process times P_k = (3 floor(log2 k) + 7) Delta t are part of the module.

The extracted text of the document does not show whether its brackets round up or down. Both V_k and t_k are rounded up to Delta V and Delta t. A larger V_k or a later t_k moves the realised boundary C (V_reset - V_k) / t_k to at most one step below i_k, so a pixel at i_k itself gets code n - k, as the document's bins i_k <= i < i_(k-1) ask.

The schedule is printed as a table by a command, for example for the logarithmic scale of the pixel at its typical C_PD:

    python -m mespix schedule --scale log --n 8 --cpd 138.4e-15 --i0 1.35e-9 --vreset 1.4 --vmin 0.4 --vmax 1.4

t_max defaults to C (V_reset - V_min) / I_0 and Delta t to t_max / 10000. `--least` raises every P_k to a given time, rounded up to Delta t. The unit tests (tests/test_schedule.py) hold a case of n = 4 worked by hand with both branches of the algorithm, cases just past each limit of the algorithm, the document's own setting of n = 64 for both scales and the reduced n = 8 scales at the pixel's levels, and missing, garbled and unordered inputs. The planted fault schedule_swapped exchanges V_min and V_max inside the module, and these tests catch it as a command fault of pixel_pwm_sky130 (`make schedule-tests`). The calibration itself runs in the calibration bench of Section 5.1.

### 5.1 Calibration bench

The calibration bench (mespix/calibration.py) is a command bench of signoff/pixel_pwm_sky130.toml that runs once for each corner on the extracted pixel. It measures C_PD from the photodiode's ramp at 10 nA down to V_min, the vramp gain G from two pulses at 10 nA with and without a vramp step of -0.2 V shortly after rst falls, and the jump J of pd for that step with rst open and no photocurrent. It then asks mespix.schedule for the schedule of each n = 8 scale with I_0 = 1.35 nA and t_max = C_PD (V_reset - V_min) / I_0, applies each V_k as the vramp step (V_k - V_min) / G and holds V_k with code n - k over (t_(k-1), t_k]. Each V_func step leads its vramp step by 120 ns, about five time constants of SW and C_SH at ss, and P_k is the larger of the document's value and that lead plus the comparator's 30 ns. Eight pixels at the middles of the code bins and one without photocurrent run in one transient a scale. After the frame end V_func moves to code 7 before hold is read, and a pixel whose held level is not within half a code of its expected code, or that never tripped, is a code error.

The figures below come from `signoff run signoff/pixel_pwm_sky130.toml` (signoff 1.6c), run through `.ci/run` on a clean clone on 2026-12-23 on commit e007b71, read from the command's log at each corner. Both calibration rows read 0 code errors at tt, ss and ff. The measured figures and their checks at one point are given in the following table.

| figure | tt | ss | ff | check at tt |
|---|---|---|---|---|
| C_PD (fF) | 152.3 | 171.4 | 132.8 | 1.013 times the pulse bench's cpd_ff (calibration_cpd_check, 0.9 to 1.1) |
| G | -1.336 | -1.350 | -1.325 | 1.021 times -(C_RAMP / C_IN + J) (gain_check, 0.8 to 1.25) |
| J | 0.310 | 0.321 | 0.302 | 1.179 times C_RAMP C_IN / (C_X C_PD) (jump_check, 0.8 to 1.25) |
| linear_code_errors | 0 | 0 | 0 | |
| log_code_errors | 0 | 0 | 0 | |

C_X, C_IN and C_RAMP of the hand checks are read from the netlist that the bench simulates, with the MiM constants of the corner. The measured J is 1.15 to 1.24 times the hand figure at the three corners. The hand figure takes the gates on x at their full oxide capacitance and leaves out the first inverter's Miller effect, and which of these accounts for the difference was not tested.

The schedules at each corner, as the schedule command prints them (`python -m mespix schedule --scale SCALE --n 8 --cpd C --i0 1.35e-9 --vreset 1.4 --vmin 0.4 --vmax 1.4 --least 150e-9` with the measured C_PD), are given in the following two tables, the linear scale first. t_8 = t_max and V_8 = V_max = 1.4 V.

| k | code | i_k (nA) | t_k tt (us) | V_k tt (V) | t_k ss (us) | V_k ss (V) | t_k ff (us) | V_k ff (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 2.268 | 67.143 | 0.40 | 75.575 | 0.40 | 58.538 | 0.40 |
| 2 | 6 | 1.944 | 78.331 | 0.40 | 88.169 | 0.40 | 68.293 | 0.40 |
| 3 | 5 | 1.62 | 93.998 | 0.40 | 105.802 | 0.40 | 81.951 | 0.40 |
| 4 | 4 | 1.296 | 112.157 | 0.45 | 126.292 | 0.45 | 97.704 | 0.45 |
| 5 | 3 | 0.972 | 112.314 | 0.69 | 126.457 | 0.69 | 97.861 | 0.69 |
| 6 | 2 | 0.648 | 112.472 | 0.93 | 126.623 | 0.93 | 98.019 | 0.93 |
| 7 | 1 | 0.324 | 112.630 | 1.17 | 126.788 | 1.17 | 98.176 | 1.17 |

| k | code | i_k (nA) | t_k tt (us) | V_k tt (V) | t_k ss (us) | V_k ss (V) | t_k ff (us) | V_k ff (V) |
|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 23.1 | 6.598 | 0.40 | 7.427 | 0.40 | 5.753 | 0.40 |
| 2 | 6 | 9.331 | 16.320 | 0.40 | 18.370 | 0.40 | 14.229 | 0.40 |
| 3 | 5 | 3.769 | 40.412 | 0.40 | 45.487 | 0.40 | 35.233 | 0.40 |
| 4 | 4 | 1.522 | 100.043 | 0.40 | 112.607 | 0.40 | 87.222 | 0.40 |
| 5 | 3 | 0.6147 | 112.314 | 0.95 | 126.457 | 0.95 | 97.861 | 0.95 |
| 6 | 2 | 0.2483 | 112.472 | 1.22 | 126.623 | 1.22 | 98.019 | 1.22 |
| 7 | 1 | 0.1003 | 112.630 | 1.33 | 126.788 | 1.33 | 98.176 | 1.33 |

The held level of every pixel is given in the following two tables, the linear scale first, with each pixel's trip time from the start of integration. The pixels of the lower bins trip on the vramp steps of the last intervals, the pixel of the lowest bin when the trip point reaches V_max at t_7, and the zero-current pixel on the frame-end lift.

| pixel (nA) | expected code | tt: trip (us), held (V), code | ss | ff |
|---|---|---|---|---|
| 4.536 | 7 | 33.428, 1.4012, 7 | 37.707, 1.4006, 7 | 29.136, 1.3996, 7 |
| 2.1 | 6 | 72.160, 1.2591, 6 | 81.361, 1.2586, 6 | 62.923, 1.2578, 6 |
| 1.775 | 5 | 85.355, 1.1172, 5 | 96.234, 1.1166, 5 | 74.433, 1.1173, 5 |
| 1.449 | 4 | 99.186, 0.9747, 4 | 111.828, 0.9742, 4 | 86.501, 0.9755, 4 |
| 1.122 | 3 | 112.165, 0.8294, 3 | 126.307, 0.8300, 3 | 97.711, 0.8301, 3 |
| 0.7936 | 2 | 112.323, 0.6870, 2 | 126.472, 0.6866, 2 | 97.869, 0.6880, 2 |
| 0.4582 | 1 | 112.482, 0.5449, 1 | 126.638, 0.5443, 1 | 98.027, 0.5462, 1 |
| 0.162 | 0 | 112.640, 0.4029, 0 | 126.804, 0.4021, 0 | 98.184, 0.4044, 0 |
| 0 | 0 | 112.912, 0.4027, 0 | 127.079, 0.4018, 0 | 98.456, 0.4041, 0 |

| pixel (nA) | expected code | tt: trip (us), held (V), code | ss | ff |
|---|---|---|---|---|
| 46.21 | 7 | 3.292, 1.4019, 7 | 3.729, 1.4015, 7 | 2.866, 1.4021, 7 |
| 14.68 | 6 | 10.338, 1.2595, 6 | 11.677, 1.2590, 6 | 9.007, 1.2599, 6 |
| 5.93 | 5 | 25.566, 1.1172, 5 | 28.846, 1.1167, 5 | 22.281, 1.1178, 5 |
| 2.395 | 4 | 63.245, 0.9746, 4 | 71.317, 0.9741, 4 | 55.142, 0.9755, 4 |
| 0.9673 | 3 | 100.053, 0.8293, 3 | 112.620, 0.8300, 3 | 87.230, 0.8299, 3 |
| 0.3907 | 2 | 112.325, 0.6870, 2 | 126.474, 0.6867, 2 | 97.870, 0.6880, 2 |
| 0.1578 | 1 | 112.486, 0.5453, 1 | 126.653, 0.5446, 1 | 98.029, 0.5466, 1 |
| 0.05014 | 0 | 112.648, 0.4039, 0 | 126.837, 0.4029, 0 | 98.188, 0.4054, 0 |
| 0 | 0 | 112.912, 0.4027, 0 | 127.079, 0.4018, 0 | 98.456, 0.4041, 0 |

## 6. Open items

Every figure not yet met and every part of the specification not built yet is a row of signoff/pending, which `make` and CI print.
