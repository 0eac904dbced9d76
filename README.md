# mespix

mespix is a Python library of layout primitives and the time-domain pixel blocks built from them, on open PDKs. The first block is the auto-zeroed threshold-cancelling inverter comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, on SKY130. Its input vin and the reference line vramp are coupled onto the inverter input x through two equal capacitors, C_IN and C_RAMP. During auto-zero the switch S_AZ shorts x to the inverter output y, so the inverter's own threshold is stored on x and the trip point becomes the level of vin at that moment. A NOR2 with az and an inverter give out and out_b, with out high while vin stays above the stored reference.

## 1. Blocks

The blocks built so far are listed in the following table.

| block | kit | schematic | layout | sign-off configuration |
|---|---|---|---|---|
| comparator | SKY130 | xschem/sky130/comparator.sch | mespix/blocks/comparator.py | signoff/comparator_sky130.toml |

The library holds a kit-neutral cell description (mespix/cell.py), the kit rule values (mespix/kits.py), the SKY130 writer, which renders a Magic Tcl script from a jinja2 template and runs batch Magic (mespix/writers/sky130.py), and the primitives switch, unit-capacitor array and guard ring (mespix/primitives).

## 2. Comparator design

The comparator is sized so that its decision is fast enough for the shortest pulse of the pixel. At 100 nA the photodiode falls at about 1 V/us, and the delay from the crossing of V_ref to the falling edge of out adds directly to the pulse width. The first cut drew the first inverter and the NOR inputs at L 1.0, where the first inverter passes only 0.17 uA at its switching point at ss, and its delay at ss was 61.0 ns on the schematic (`signoff sim signoff/comparator_sky130.toml delay --corner ss --schematic`, the delay bench of commit c41e69a on the schematic of commit c6bd8e6, run on 2026-12-22). The sizes below give 22.9 ns at ss after extraction.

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

The stronger first inverter draws more current while auto-zero holds x and y at its switching point. The crossover current is printed by the delay bench as idd_az_ua, and it feeds the pixel's supply-current row.

| corner | crossover current (uA) |
|---|---|
| tt, 1.8 V  | 6.95 |
| ss, 1.62 V | 1.23 |
| ff, 1.98 V | 22.0 |

The larger units make the comparator 1547 um2, against 1130 um2 for the first cut. In the pixel the array is to be placed over the device rows.

In the layout, out and out_b run on tracks that are not neighbours, because they switch in opposite directions at the decision and their coupling counts twice in the delay. In sign-off runs of the same sizes before and after this change (the first outside the project's history), it took their extracted coupling from 4.3 fF to 0.8 fF and the delay at ss from 23.8 ns to 22.9 ns.

### 2.1 Conditions of use

The offset depends on the edge time of az and az_b, which are driven from outside. The offset row was run at edge times from 1 ns to 100 ns, with az and az_b switching together, with `signoff sim signoff/comparator_sky130.toml offset --corner C --samples 40 --at tedge=T` on 2026-12-22 on the design of commit ddcc8ce. This run is outside CI. The table below gives mean - 3 sigma and mean + 3 sigma of 40 samples, in mV.

| edge time | tt, 1.8 V | ss, 1.62 V | ff, 1.98 V |
|---|---|---|---|
| 1 ns | -3.69 to 3.73 | -4.45 to 2.01 | -2.44 to 6.69 |
| 2 ns | -3.41 to 4.03 | -4.35 to 2.13 | -2.30 to 6.77 |
| 3 ns | -3.28 to 4.16 | -4.27 to 2.23 | -2.55 to 6.46 |
| 5 ns | -3.23 to 4.18 | -4.15 to 2.37 | -3.35 to 5.61 |
| 10 ns | -3.59 to 3.76 | -3.97 to 2.56 | -4.92 to 4.01 |
| 20 ns | -4.50 to 2.82 | -3.88 to 2.64 | -6.16 to 2.75 |
| 30 ns | -5.09 to 2.21 | -3.93 to 2.57 | -6.62 to 2.29 |
| 50 ns | -5.66 to 1.63 | -4.17 to 2.31 | -7.01 to 1.89 |
| 100 ns | -6.11 to 1.16 | -4.75 to 1.71 | -7.33 to 1.56 |

The row (+/-10 mV) holds over the whole range at every corner, so the comparator may be driven with edges from 1 ns to 100 ns. The design target of half the limit (5 mV) holds at every corner only for edges near 10 ns, which is what the benches use. By linear interpolation in the table, it holds at ff from about 7 ns to about 11 ns, and at tt up to about 28 ns.

The delay holds for a load on out of the sample switch SW drawn as NMOS 0.84/0.15 and PMOS 1.68/0.15 with half-size dummies, as in the delay bench.

## 3. Commands

Two commands do all set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | makes the virtual environment, netlists every schematic, draws every layout, runs `signoff run` on every configuration and prints each verdict and signoff/pending |
| `make test` | runs the unit tests, then the same build and sign-off; fails when a unit test or a sign-off fails |

The project needs these tools on PATH: Magic, xschem, ngspice, netgen and `signoff`, with the SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which CI prints.

## 4. Results

The comparator on SKY130 is signed off (SIGNOFF PASS) by `signoff run signoff/comparator_sky130.toml` (signoff 1.6c), run on 2026-12-22 on the design of commit ddcc8ce, on the extracted netlist. The figures below were read from that run's spec/values.csv and its run logs.

The offset figure vos_mv is taken from the falling frame of the offset bench, which is the direction that the pixel uses, and each corner holds 40 mismatch samples. The offset is given in the following table.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | limit (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V  |  0.08 | 1.22 | -3.59 | 3.76 | +/-10 |
| ss, 1.62 V | -0.70 | 1.09 | -3.97 | 2.56 | +/-10 |
| ff, 1.98 V | -0.46 | 1.49 | -4.92 | 4.01 | +/-10 |

The worst figure, 4.92 mV at ff, is within the design target of half the limit. The first-cut sizes gave 4.23 mV at worst (tt) in the sign-off run on commit e034ae9.

The delay bench auto-zeroes at V_ref, lifts vin to V_reset and lets it fall at 1 V/us through V_ref, with out and out_b loaded by the gates of the sample switch and its dummies. The delay is measured from the crossing of V_ref to out at mid-swing, and it is a row of the comparator's own configuration, at most 30 ns. The delay is given in the following table.

| corner | delay (ns) | limit (ns) |
|---|---|---|
| tt, 1.8 V  |  7.9 | 30 |
| ss, 1.62 V | 22.9 | 30 |
| ff, 1.98 V |  5.5 | 30 |

The hand check of the delay treats the first stage at its switching point. y starts at vss and must reach the switching point v_sw, and the current into y grows from zero at the crossing as g_m times the slope of x. With g_m = 2 I_sw / (n U_T) in weak inversion, the estimate is sqrt(C_y v_sw n U_T / (I_sw slope_x)). The run gives I_sw, v_sw and slope_x, and C_y is 13.7 fF by hand from the drawn devices and the wiring of the extraction. At ss the estimate is 28.5 ns against the measured 22.9 ns, a ratio of 0.80 inside the row's band of 0.7 to 1.4 (row delay_check), which a factor of 2 in either direction leaves. At tt and ff the first stage is in moderate or strong inversion, where the model does not hold, and the printed ratios of 0.57 and 0.66 are not judged.

The same run passed drc, lvs, pex, the hand check of the offset bench (a known charge on x moves vos by 0.930 times -Q / C_IN, where C_IN is the kit model's value for four 3 um x 3 um units) and both planted faults. It took 103 s of user CPU and 5 s of system CPU on 8 cores. `make` prints the CPU time of each sign-off run.

## 5. Open items

Every figure not yet met and every part of the specification not built yet is a row of signoff/pending, which `make` and CI print.
