# mespix

mespix is a Python library of layout primitives and the time-domain pixel blocks built from them, on open PDKs. The first block is the auto-zeroed threshold-cancelling comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, on SKY130. Its input vin and the reference line vramp are coupled onto x, the gate of the first stage, through two equal capacitors, C_IN and C_RAMP. The first stage is an NMOS input device whose only load is a PMOS current source on the port vbias, which a bias generator outside the block holds a fixed voltage below vdd. During auto-zero the switch S_AZ shorts x to the stage's output y, so the stage's own switching point is stored on x and the trip point becomes the level of vin at that moment. A second stage of the same input device at the same current, reset by az, and an inverter give out and out_b, with out high while vin stays above the stored reference.

## 1. Blocks

The blocks built so far are listed in the following table.

| block | kit | schematic | layout | sign-off configuration |
|---|---|---|---|---|
| comparator | SKY130 | xschem/sky130/comparator.sch | mespix/blocks/comparator.py | signoff/comparator_sky130.toml |
| primitive test structures | SKY130 | spice/sky130/*.spice | mespix/blocks/structures.py | signoff/primitives_sky130.toml |
| primitive test structures and photodiode | SG13G2 | spice/sg13g2/*.spice | mespix/blocks/structures.py | signoff/primitives_sg13g2.toml |
| PWM pixel | SKY130 | xschem/sky130/pixel_pwm.sch | mespix/blocks/pixel_pwm.py | signoff/pixel_pwm_sky130.toml |

The library holds a kit-neutral cell description (mespix/cell.py), the kit rule values and GDS layers (mespix/kits.py), the SKY130 writer, which renders a Magic Tcl script from a jinja2 template and runs batch Magic (mespix/writers/sky130.py), the SG13G2 writer, which places the kit's SG13_dev PCells with klayout.db and writes the GDS (mespix/writers/sg13g2.py), the primitives switch, unit-capacitor array, guard ring, matched pair and current mirror (mespix/primitives), the layout check of guard rings and supply ties (mespix/checks/guard_rings.py and continuity.py), the V_ref schedule (mespix/schedule.py, Section 5) and a layout picture rendered by KLayout in batch (mespix/picture.py, `make pictures`). The comparator draws its device rows with mespix/primitives/device_rows.py, and the comparator and the pixel join their devices to horizontal metal1 tracks through mespix/primitives/channel.py. The pixel's transmission gates are drawn by the switch primitive and do not use the device rows. The matched pair and the current mirror place single-finger devices in rows with dummies at both ends, drawn by one row module (mespix/primitives/finger_rows.py) that joins the fingers on metal1 tracks with metal2 stubs. The switch, the unit-capacitor array, the matched pair and the current mirror are each signed off as a test structure, and their datasheet is "Layout primitives, SKY130" (doc/primitives_sky130.rst). The unit-capacitor array can be drawn for placement over device rows: it then leaves the bottom plates to the block, gives a contact window on each unit, drops its top plates to metal2 in a widened centre gap, and checks that the block routes nothing in metal3 or metal4 under it outside those windows.

The views of the comparator are listed in the following table. The datasheet, "Auto-zeroed comparator, SKY130" (doc/comparator_sky130.rst), gives its ports, sizes and characteristics at every corner.

| view | source | built by `make` | committed |
|---|---|---|---|
| schematic and symbol | xschem/sky130/comparator.sch, .sym | SPICE netlist, by xschem in batch | the .sch and .sym |
| layout | mespix/blocks/comparator.py | .mag and GDS, by batch Magic | no |
| LEF | Magic's `lef write` from the layout | build/sky130/comparator.lef | lef/sky130/comparator.lef, held equal by the sign-off's rebuilt check |
| behavioural model | models/comparator.va, in continuous time | .osdi, by OpenVAF | the .va |
| characterisation | cace/comparator_sky130.yaml | run folders, by `make cace`, outside CI | the YAML and its report |

## 2. Comparator design

The first stage sets the comparator's speed and its supply rejection. At 100 nA the photodiode falls at about 1 V/us, and the delay from the crossing of V_ref to the falling edge of out adds directly to the pulse width. After auto-zero the stored level on x stays put, so the trip point moves with anything that moves the stage's switching point. In the earlier design, a plain CMOS inverter, the switching point followed vdd by 0.44 V per volt (design review P4), and a 5 % supply step after auto-zero stretched the pixel's pulse by 10.5 % at tt and 11.2 % at ff (the pixel's run on commit 5fd3248). The stage is now M1 with a PMOS current source M2 as its only load. M2's gate is vbias, held a fixed voltage below vdd by the bias generator, so the stage's current, and with it the switching point, does not follow vdd. At 5 % above and below the nominal supply, with the generator on the same supply, the switching point printed by the delay bench (v_sw) lay 0.14 mV to 0.22 mV from its nominal value at tt, ss and ff (`signoff sim signoff/comparator_sky130.toml delay --corner C --at vdd=V` on the extracted comparator, outside sign-off on 2026-12-23 on commit a9b983c).

The second stage repeats the first. M6 is M1's size and M8, M2's size on the same vbias, sets its current, so both stages trip at the same gate voltage (design review S1). M9, switched by az, is in series with M8 and holds the second stage off during auto-zero, while M7 holds out low. The supply current during auto-zero is therefore the first stage's bias current alone.

The device sizes and their reasons are listed in the following table.

| element | devices | W/L (um) | reason |
|---|---|---|---|
| first-stage input | M1 | 1.26/0.3 | kept from the inverter; at 3 uA it works in moderate inversion, with g_m of 53 to 55 uS (g_m/I_D of about 18 /V), and with the output resistances of M1 and M2 the stage's DC gain is 57 to 58 at every corner |
| first-stage source | M2 | 0.42/1 | the only load of M1. L 1 gives the output resistance, and the smallest width keeps small the gate overlap through which y and out kick vbias. With 0.84/2 or 1.68/2 at 3 uA, a decision at 1 mV/us kicked vbias by up to about 45 mV and out toggled several times, while with 0.42/1 and 0.42/0.5 out crossed mid-supply once (transient runs of the comparator's schematic with vin driven from a source, outside the project on 2026-12-23). In the extracted pixel, where pd floats, out is no clean edge at a slow decision (pixel datasheet, Section 7) |
| second-stage input | M6 | 1.26/0.3 | M1's size at M1's current, so it trips at the first stage's switching point |
| second-stage source | M8 | 0.42/1 | M2's size on the same vbias, so it passes M2's current |
| phase device | M9 | 1.68/0.15 | off while az is high, so the second stage draws nothing while y sits at its switching point, and wide, to keep its drop small |
| reset device | M7 | 0.42/0.15 | holds out low during auto-zero |
| output inverter | M10, M11 | 0.42/0.15, 0.84/0.15 | logic levels for the sample switch |
| S_AZ and dummies | M3, M4, M5 | 0.84/0.25, 0.42/0.25 | unchanged; L 0.15 was tried and rejected in plain ngspice runs of the schematic during the first sizing (2 um units, an intermediate first inverter of 0.84/0.35, outside the project), because at ff its leakage over the 150 us hold moved the offset by +2.4 mV |
| C_IN, C_RAMP | C1 to C8 | 4 units of 3 um x 3 um each | 79 fF each, unchanged; in the first sizing the mean offset at ff went from -6.3 mV with 2 um units to -1.0 mV with 3 um units |
| bias current | generator | 3 uA | the delay at 1 V/us stays at about half its 30 ns limit at every corner (13.1 ns to 15.2 ns), and the pixel's supply current stays under its 5 uA target (3.3 uA to 3.5 uA) |

The source stays in saturation at every corner. Its source-drain voltage at the switching point is vdd less the switching point, 1.10, 0.89 and 1.30 V at tt, ss and ff in the sign-off run of Section 4, and it exceeds M2's saturation voltage (0.40, 0.42 and 0.37 V, read from the device model at the end of auto-zero in copies of the delay bench's deck, run outside sign-off on 2026-12-23 on commit a9b983c) by at least 0.47 V, at ss.

How closely the two stages trip together is printed by the delay bench, on a second comparator whose vin is slowed to 1 mV/us for the last 20 mV either side of V_ref, so that y passes both trip points at its DC levels. The first stage's switching point is y at the end of auto-zero, and the second stage trips where out crosses mid-swing. Both are read on vin as y passes them, and their difference is a row of the comparator's own configuration (trip_difference, +/-2 mV at every corner). The figures of the sign-off run of Section 4 are given in the following table.

| corner | switching point (V) | second stage's trip on y (V) | difference on vin (mV) | limit (mV) |
|---|---|---|---|---|
| tt, 1.8 V  | 0.703 | 0.698 | 0.25 | +/-2 |
| ss, 1.62 V | 0.728 | 0.724 | 0.15 | +/-2 |
| ff, 1.98 V | 0.679 | 0.673 | 0.36 | +/-2 |

The second stage trips 3.4 mV to 6.5 mV lower on y, which the first stage's gain and the coupling of vin onto x bring to under 0.4 mV on vin. The earlier NOR2 of smaller devices tripped 13.9 mV below, 4.7 mV above and 35.0 mV below the inverter's switching point at tt, ss and ff, in a DC sweep outside the project on 2026-12-22.

The supply current during auto-zero is printed by the delay bench as idd_az_ua and feeds the pixel's supply-current row. It is given in the following table, from the sign-off run of Section 4, with the earlier inverter's crossover current from the run on commit 0806527.

| corner | bias current during auto-zero (uA) | earlier inverter's crossover current (uA) |
|---|---|---|
| tt, 1.8 V  | 2.98 | 6.95 |
| ss, 1.62 V | 2.95 | 1.23 |
| ff, 1.98 V | 3.00 | 22.0 |

### 2.1 Conditions of use

vbias must be driven by a bias generator that holds it a fixed voltage below vdd: 1.34 V at tt, 1.39 V at ss and 1.31 V at ff for 3 uA, so vbias lies at 0.457 V, 0.233 V and 0.673 V (the delay bench's generator at the end of auto-zero, in the copies of its deck named in Section 2). Every bench uses a diode-connected sky130_fd_pr__pfet_01v8 of 0.42/1, M2's size, fed by an ideal 3 uA sink and supplied from its own source that carries vdd's waveform, so that a supply step moves vbias with vdd and the generator's current is not counted as the comparator's. Each comparator of a bench has its own generator. A decision kicks vbias through the gate overlap of M2 and M8, and in the delay bench at tt vbias moved between 0.441 V and 0.490 V around its level of 0.457 V, in the same copies. A vbias left unconnected fails the simulation (tests/test_bias_generator.py), and in the pixel a comparator whose vbias is off the row line fails lvs (the planted fault vbias_open).

Comparators that share one vbias line disturb each other. In a study of two and four extracted comparators on one generator, outside the project on 2026-12-23, one comparator's decision pulled the shared line down by about 18 mV (47 mV when three of four decided together). A second comparator whose vin fell at 1 mV/us and lay within about 1.5 mV of its trip point (4 mV with three deciding) then crossed mid-swing and recovered after 7 ns to 150 ns, a false decision, and decided again within about 0.1 mV of its trip on the shared line. A capacitor of 1 pF from the line to vdd removed the false decisions of two comparators at every corner, with trip shifts of at most 0.3 mV. For four comparators on a line 1 pF was not enough at tt, and 10 pF removed them there, which was not run at ss and ff. A vbias line shared by a row of pixels therefore needs decoupling of about 10 pF to vdd, or a generator for each pixel, which the 4x4 tile must provide.

The offset depends on the edge time of az and az_b, which are driven from outside. The offset row was run at edge times from 1 ns to 100 ns, with az and az_b switching together, with `signoff sim signoff/comparator_sky130.toml offset --corner C --samples 40 --at tedge=T` on 2026-12-23 on the design of commit 2fd88d5. This run is outside CI. The table below gives mean - 3 sigma and mean + 3 sigma of 40 samples, in mV.

| edge time | tt, 1.8 V | ss, 1.62 V | ff, 1.98 V |
|---|---|---|---|
| 1 ns | -1.74 to 2.55 | -2.48 to 1.70 | 0.27 to 4.91 |
| 2 ns | -1.34 to 2.93 | -2.43 to 1.73 | 0.60 to 5.25 |
| 3 ns | -1.16 to 3.11 | -2.38 to 1.76 | 0.51 to 5.19 |
| 5 ns | -1.07 to 3.23 | -2.30 to 1.81 | 0.03 to 4.78 |
| 10 ns | -1.32 to 3.06 | -2.19 to 1.90 | -1.43 to 3.50 |
| 20 ns | -2.13 to 2.42 | -2.12 to 1.97 | -3.63 to 1.47 |
| 30 ns | -2.86 to 1.82 | -2.17 to 1.98 | -4.78 to 0.21 |
| 50 ns | -3.87 to 0.93 | -2.36 to 1.89 | -5.50 to -0.73 |
| 100 ns | -4.95 to -0.12 | -2.86 to 1.58 | -5.97 to -1.05 |

The row (+/-10 mV) holds over the whole range at every corner, so the comparator may be driven with edges from 1 ns to 100 ns. The design target of half the limit (5 mV) holds over the whole range at tt and ss. At ff it holds at 1 ns and, by linear interpolation in the table, from about 4 ns to about 36 ns, so edges from 4 ns to 36 ns meet the target at every corner. The benches use 10 ns. The earlier inverter met the target at ff only from about 8 ns to about 42 ns (the same study on commit 0b90aa4), so the range now covers all but the first nanosecond of the 3 ns to 30 ns that the comparator was asked to cover.

The delay holds for a load on out of the sample switch SW drawn as NMOS 0.84/0.15 and PMOS 1.68/0.18 with half-size dummies, as in the delay bench.

### 2.2 Layout

The capacitor array lies over the device rows, as the pixel's floor plan needs. The MiM capacitor sits between metal3 and metal4, so the rows and every wire under the array use local interconnect, metal1 and metal2 only, and metal3 there belongs to the bottom plates. The layout generator fails when the block's own routing puts metal3 or metal4 under the array outside a bottom-plate contact window (capacitor_array.keep_clear, with unit tests).

The comparator is 35.65 um x 17.62 um, or 628 um2, against the goal of at most 720 um2 ([[goal]] comparator.area_um2), the same outline as the earlier inverter's.

The NMOS devices lie inside one p+ ring on vss and the PMOS devices inside one n+ ring in n-well on vdd, and the devices carry no rings of their own, because extraction cannot see a missing ring. The guard-ring check (`make rings`, run by `make` before the sign-off) reads the GDS with klayout.db and requires every NMOS channel inside a closed p+ ring on vss and every PMOS channel inside a closed n+ ring on vdd, with no more rings of each kind than the block draws (one for the comparator, two for the pixel, whose own switches have rings beside the comparator's) and with the channel counts equal to the schematic's, counted through its subcircuits, zero included. The planted fault guard_ring_removed leaves both rings out and is caught by this check as a command fault.

The same command then checks the supply ties (mespix/checks/continuity.py). Every substrate and well tap, every guard ring and every MiM plate tied to a supply must reach a vss or vdd label in the top cell through metal and vias alone, p+ taps to vss and n+ taps in n-well to vdd. Conduction through the substrate or the n-well is not counted, because Magic's extraction joins pieces of a supply net through the substrate, so a cut supply strap passes drc and lvs. In the comparator the check covers both rings and the 16 dummy MiM units, and in the pixel the three p+ rings, the two n+ rings, the dummy units and the bottom plate of C_SH. Each failing piece is reported with its layers and its position in um. The planted fault vss_riser_cut opens the pixel's vss riser on metal2 between its two bands in a DRC-legal way and writes the LEF again, and drc and lvs pass on it, but this check fails it as a command fault of pixel_pwm_sky130.

The array keeps its common-centroid order (ABBA over BAAB) and its ring of dummy units. The NMOS row with its p+ ring lies under the lower core row, the PMOS row with its n+ ring under the upper one, and one channel of horizontal metal1 tracks runs between them, under the gap between the core rows. Every device reaches the channel with a metal2 stub, and every unit of C_IN and C_RAMP drops through a via2 in its own bottom plate onto a vin or vramp track below it. x leaves the top plates through a metal3 pad in the widened gap between the two middle columns, which lands on a metal2 line from M1's gate. Below the array, x is no more than that line and one track to the switch. The PMOS row is placed at the nearest position to the x line at which none of its stubs passes a stub of the NMOS row.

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
| 12 | vbias | furthest from x, because a step coupled onto vbias moves the first stage's switching point and reaches vin enlarged by the stage's gain |

The ports lie on metal at the edges where the pixel reaches them, as listed in the following table.

| edge | ports | towards |
|---|---|---|
| north | vin, out, out_b, vbias, vdd (metal2) | the photodiode, the sample switch and the north band of row lines |
| south | vramp, az, az_b (metal2), vss (metal3, the band that ties the dummy units) | the row lines |

x couples to the lines that switch at the end of auto-zero and at the decision. The figures below were read from the extracted netlist at tt written by the sign-off run of Section 4, by summing the capacitors between x and each net.

| coupling of x to | fF |
|---|---|
| az | 0.159 |
| az_b | 0.155 |
| out | 0.032 |
| out_b | 0.010 |
| vbias | 0.030 |
| y | 0.908 |

The az and az_b couplings stay nearly equal, so their opposite edges at the end of auto-zero still cancel on x, with 0.004 fF left over. In the same netlist vin couples 0.73 fF to y, 0.54 fF to out, 0.35 fF to out_b, 0.92 fF to n1, 0.47 fF to az and 1.34 fF to vbias. y carries 7.3 fF of wiring in all, out 10.7 fF and vbias 7.4 fF, of which 2.6 fF is to vdd. The delay bench drives vin from a source, so it does not see y and out pulling vin at the decision. The pixel's pulse benches, with the photodiode on vin, see it.

## 3. Commands

Two commands do all set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | makes the virtual environment, netlists every schematic, draws every layout, runs `signoff run` on every configuration and prints each verdict and signoff/pending |
| `make test` | runs the unit tests, then the same build and sign-off; fails when a unit test or a sign-off fails |

`make` also compiles the Verilog-A model, runs the layout check (guard rings and supply ties, `make rings`) and prints the CPU time of each sign-off run. `make cace` runs the CACE datasheet outside CI, with CACE 2.13.0 (the optional dependency `cace` of the package) given as `CACE=path/to/cace`.

Three studies of the pixel run outside CI, after `make views`, and each writes its report and plot into the pixel's datasheet. They are listed in the following table. The plots need matplotlib, the optional dependency `plot` of the package, which the targets install into the virtual environment.

| command | what it does |
|---|---|
| `make crossings` | `signoff run signoff/pixel_pwm_sky130_crossings.toml --only spec`, every row of the pixel at tt, ss, ff and the six corner crossings, and its report doc/pixel_pwm_crossings.rst |
| `make transfer` | the transfer bench (mespix.transfer) at tt, ss and ff, its report doc/pixel_pwm_transfer.rst and the plot of held code against photocurrent |
| `make widths` | the pulse bench from 0.5 nA to 200 nA at tt, ss and ff, and the plot of pulse width against Eq. (1) |

The project needs these tools on PATH: Magic, xschem, ngspice, netgen, OpenVAF and `signoff`, with the SKY130 and SG13G2 kits under $PDK_ROOT (sky130A and ihp-sg13g2). The SG13G2 writer loads the kit's PCell library from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python into the klayout package of the virtual environment. xschem and ngspice on SG13G2 need PDK=ihp-sg13g2 set, because the kit's xschemrc and .spiceinit otherwise point at SKY130. `signoff` is the project's sign-off. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which CI prints.

## 4. Results

The comparator on SKY130 is signed off (SIGNOFF PASS) by `signoff run signoff/comparator_sky130.toml` (signoff 1.6c), run on 2026-12-23 on commit e986e36, on the extracted netlist (the comparator's run). The figures below were read from that run's spec/values.csv and its run logs. The earlier inverter's figures come from the run on commit 0806527 of 2026-12-22.

The comparator's four benches (offset, offset_charge, delay and model) are shared by both kits. Each takes the kit's devices (the bias generator, the sample switch that loads out and out_b, and a replica of M1) and every kit level and hand-check constant from benches/KIT/kit.sp, which the kit's configuration includes, and a deck run without it fails on an undefined parameter. The SG13G2 comparator (xschem/sg13g2/comparator.sch, drawn by the same generator) is not signed off yet. signoff/pending gives why, and "Comparator on SG13G2, first sizing study" (doc/comparator_sg13g2_study.rst) gives the causes of its offset drift and the sizing now drawn.

The offset figure vos_mv is taken from the falling frame of the offset bench, which is the direction that the pixel uses, and each corner holds 40 mismatch samples. The offset is given in the following table.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | limit (mV) | earlier inverter (mV) |
|---|---|---|---|---|---|---|
| tt, 1.8 V  | 0.87 | 0.73 | -1.32 | 3.06 | +/-10 | -2.08 to 4.07 |
| ss, 1.62 V | -0.15 | 0.68 | -2.19 | 1.90 | +/-10 | -2.55 to 2.79 |
| ff, 1.98 V | 1.03 | 0.82 | -1.43 | 3.50 | +/-10 | -3.09 to 4.29 |

The worst figure, 3.50 mV at ff, is within the design target of half the limit, and sigma fell at every corner against the earlier inverter.

The delay bench auto-zeroes at V_ref, lifts vin to V_reset and lets it fall at 1 V/us through V_ref, with out and out_b loaded by the gates of the sample switch and its dummies. The delay is measured from the crossing of V_ref to out at mid-swing, and it is a row of the comparator's own configuration, at most 30 ns. The delay is given in the following table.

| corner | delay (ns) | limit (ns) | earlier inverter (ns) |
|---|---|---|---|
| tt, 1.8 V  | 13.8 | 30 |  8.2 |
| ss, 1.62 V | 15.2 | 30 | 23.9 |
| ff, 1.98 V | 13.1 | 30 |  5.3 |

The bias current is nearly the same at every corner, so the delay now spreads by 2.1 ns over the corners against 18.6 ns for the inverter, whose current at its switching point ran from 1.23 uA to 22.0 uA. The extraction adds most of the delay. A run of the delay bench on the schematic at tt, outside sign-off on 2026-12-23, gave 4.4 ns, because the wiring of y (7.3 fF) and out (10.7 fF) is larger than the devices' own capacitance on those nodes.

The hand check of the delay follows y along the first stage's DC curve. Near the switching point y is a single pole of output resistance A1 / g_m and capacitance C_y, so it lags the ramp of x by tau1 = C_y A1 / g_m. The second stage's input device is M1's size at M1's current, so past its trip point it sinks g_m A1 slope_x t more than M8 passes, and out falls by half the supply after t2 = sqrt(vdd C_out / (g_m A1 slope_x)). g_m is M1's alone, from two replicas at the bias current and at 1.1 times it, and A1 is read on the slowed comparator 5 mV of vin either side of its first trip point. C_y is 13.2 fF and C_out 17.8 fF, each from the devices' model values and the wiring of the extraction at tt (benches/sky130/kit.sp gives their parts). The delay compared runs from x falling through its switching point, so that the offset stays out of it. The figures at tt are given in the following table.

| figure | tt |
|---|---|
| g_m of M1 (uS) | 53.8 |
| A1 | 58.1 |
| slope of x (V/us) | 0.381 |
| tau1 (ns) | 14.3 |
| t2 (ns) | 5.2 |
| hand estimate tau1 + t2 (ns) | 19.4 |
| delay from x's switching point (ns) | 17.8 |
| ratio (row delay_check, 0.7 to 1.4) | 0.913 |

A factor of 2 in the delay, in g_m, in C_y or in both capacitances takes the ratio outside its band. C_out alone sets only the smaller term t2, and a factor of 2 in it does not. At ss and ff the bench printed 0.939 and 0.887, which are not judged.

The Verilog-A model is compared with the extracted comparator in one deck at tt (bench model). Its trip input lies 0.93 mV below the comparator's (row model_trip_error, within 2 mV), both have the sense of out high above the trip point (rows sense and model_sense), for a vramp step of -100 mV after auto-zero their trip shifts differ by 0.22 mV (row model_shift_error, within 1 mV), and for a vbias step of -10 mV after auto-zero by -0.17 mV (row model_bias_shift_error, within 1 mV).

The same run met the area goal (628 um2, at most 720 um2) and passed drc, lvs, pex, the LEF's lef and rebuilt checks, the hand check of the offset bench (a known charge on x moves vos by 0.929 times -Q / C_IN, where C_IN is the kit model's value for four 3 um x 3 um units) and the three planted faults. The fault az_cap_quarter, which cuts C_IN to one unit, is caught by row model_shift_error, because C_RAMP / C_IN becomes 4. With the current-source stage its offset reached only 9.6 mV at tt, inside the offset row's 10 mV, in a sign-off run of the fault on the design of commit 2fd88d5 on 2026-12-23, before the fault was moved to row model_shift_error. The run took 110 s of user CPU and 7 s of system CPU on 8 cores.

The offset bench's second hand check, row delay_term_check at tt, compares its delay term with the comparator's step response. For the check, vin passes V_ref at 100 mV/us, because at the default 1 mV/us the delay term is under 0.1 mV. Two more frames then step vin across the midpoint of the two crossings, once down and once up, by half the overdrive that the ramp reaches at the decision, which is its mean overdrive over the delay. In `signoff run signoff/comparator_sky130.toml` on commit 66f1cf4 on 2026-12-23, which ended SIGNOFF PASS with this row, the delay term was -2.558 mV, the steps of 1.279 mV either side of the midpoint were decided after 26.2 ns (down) and 23.8 ns (up), and the slope times the mean of these delays gave -2.502 mV, a ratio of 1.022 (0.8 to 1.25). At ss and ff the bench printed 1.043 and 1.002 in runs of `signoff sim` outside sign-off on the same day, which are not judged. A factor of 2 in the delay term, the slope or the step delay moves the ratio to about 2 or 0.5, and the crossings taken in the wrong order make it negative.

The offset over hold times from 10 us to 1 ms at the three corners, nominal and outside CI, is given in the datasheet, Section 8.

### 4.1 Primitive test structures

The five test structures (pair_interdigitated, pair_centroid, mirror_1to4, capacitor_array and switch_az) are signed off (SIGNOFF PASS) by `signoff run signoff/primitives_sky130.toml`, run through `make signoff` on 2026-12-23 on commit 8a6fca7. That run took 80 s of user CPU and 6 s of system CPU on 8 cores. Its characterisation rows are stretch rows, with a hand check of each at tt, and the figures are given in the following table.

| figure | tt | ss | ff | hand check at tt |
|---|---|---|---|---|
| offset of pair_interdigitated, mean +/- 3 sigma of 40 samples (mV) | -5.16 to 5.28 | -5.17 to 5.29 | -5.15 to 5.27 | sigma 0.88 times the Pelgrom estimate of 1.98 mV |
| offset of pair_centroid (mV) | -5.57 to 5.67 | -5.58 to 5.68 | -5.56 to 5.66 | sigma 0.95 times the same estimate |
| ratio error of mirror_1to4 (%) | -2.32 to 2.35 | -2.29 to 2.32 | -2.35 to 2.38 | nominal ratio 1.000 times the drawn 4, sigma 1.20 times gm/I times the threshold spread |

"Layout primitives, SKY130" gives the sizes and the benches in Sections 2 to 4, and what was not run in Section 6.

The same structures and a 9 um x 9 um photodiode are signed off on SG13G2 (SIGNOFF PASS) by `signoff run signoff/primitives_sg13g2.toml` on commit 4fa2e9f on 2026-12-23, at tt (1.2 V), ss (1.08 V) and ff (1.32 V). The same configuration on commit 71c693b, before the capacitor array's pin was drawn again, gave the same figures in 82 s of user CPU on 8 cores. The figures are given in the following table, with a hand check of each at tt against the kit's threshold mismatch of 3.9 mV um for sg13_lv_nmos or the kit's diode model.

| figure | tt | ss | ff | hand check at tt |
|---|---|---|---|---|
| offset of pair_interdigitated, mean +/- 3 sigma of 40 samples (mV) | -6.24 to 7.06 | -6.25 to 7.07 | -6.24 to 7.05 | sigma 1.137 times the Pelgrom estimate of 1.95 mV |
| offset of pair_centroid (mV) | -5.63 to 5.90 | -5.63 to 5.90 | -5.62 to 5.90 | sigma 0.985 times the same estimate |
| ratio error of mirror_1to4 (%) | -2.59 to 2.79 | -2.55 to 2.74 | -2.63 to 2.83 | nominal ratio 1.000 times the drawn 4, sigma 0.995 times gm/I times the threshold spread |
| photodiode capacitance (fF) | 65.3 | 65.3 | 65.3 | 1.033 times the model's junction charge |
| photodiode leakage, mean of 0.9 V and 0.4 V (pA) | 59.4 | 59.4 | 59.4 | 1.000 times the model's soft-breakdown current at 0.9 V |

"Layout primitives, SG13G2" (doc/primitives_sg13g2.rst) gives the writer, the structures with a picture of each, their figures and what was not run.

### 4.2 PWM pixel

The PWM pixel places the photodiode, a reset transmission gate, the signed-off comparator, the sample switch SW with its hold capacitor C_SH of 220 fF and a select transmission gate onto the column line (xschem/sky130/pixel_pwm.sch). Its layout is drawn by mespix/blocks/pixel_pwm.py from the comparator as its generator draws it, the switch and guard-ring primitives and the shared track channel (mespix/primitives/channel.py). Its datasheet, "PWM pixel, SKY130" (doc/pixel_pwm.rst), gives the devices, the frame, the benches and a picture of the layout.

#### 4.2.1 Floor plan

The pixel is 37.15 um x 35.815 um, or 1330.5 um2, within the 40 um x 40 um of the specification. Its regions are listed in the following table, from the south edge up.

| region | x (um) | y (um) | contents |
|---|---|---|---|
| south band | 0 to 37.15 | 0 to 1.94 | row lines vss, vramp, az and az_b on metal1, at the via pitch of 0.46 um |
| comparator | 0 to 35.65 | 2.19 to 19.81 | the signed-off cell, its array over its device rows |
| north band | 0 to 37.15 | 20.15 to 24.15 | row lines vdd, vbias, sel_b, sel, vfunc, rst_b, rst, vrst and vss on metal1 |
| jogs | local | 24.29 to 25.53 | metal1 slots for pd under the photodiode, and out_b and out east of its ring, under the switches |
| photodiode | 0.3 to 10.66 | 24.81 to 35.17 | 9 um x 9 um of n+ on p-substrate inside a p+ ring on vss, no metal over it but the corner of its contact |
| switches | 12.73 to 27.28 | 25.73 to 34.56 | the three transmission gates, NMOS halves in one p+ ring, PMOS halves above in one n+ ring |
| C_SH | 14.03 to 24.35 | 24.9 to 35.22 | one cap_mim_m3_1 of 10.32 um x 10.32 um (its MiM layer) over all 18 switch devices, its bottom plate on vss |
| east strip | 35.65 to 37.15 | 0 to 35.815 | the vss riser that joins both bands and the bottom plate of C_SH, and col on metal2, reached from the select switch on metal1 over the n+ ring |

The pixel is 1330.5 um2 against the goal of at most 1200 um2 (the pending row pixel_pwm_sky130:goals:pixel_pwm.area_um2). With the comparator redrawn, three attempts were made, each on the one before, and each was run through the whole sign-off: the photodiode lowered onto the pd jog with C_SH centred on the switches (1388.5 um2), col taken off the jogs to leave the select switch over the n+ ring, which drops the vss shield between the out and col jogs (1351.3 um2), and the row lines at the via pitch of 0.46 um instead of 0.5 um (1330.5 um2). The comparator fixes the width at 35.65 um, and at every x the height must hold the comparator (17.62 um), the photodiode's ring or the switches under C_SH (about 10.4 um) and the 13 row lines (5.98 um at 0.46 um), so even without margins the pixel stays above about 1210 um2 unless the comparator is redrawn narrower.

The ports lie at the edges where a neighbour or the periphery reaches them, as listed in the following table. Every row line runs from the west edge to the east edge, and col from the south edge to the north edge, so the 4x4 tile is a step and repeat.

| edge | ports | layer |
|---|---|---|
| west and east | vss, vramp, az, az_b, vdd, vbias, sel_b, sel, vfunc, rst_b, rst, vrst (labelled at the west edge) | metal1 |
| south and north | col (labelled at the south edge) | metal2 |
| inner | pd on the photodiode's wire and out above the comparator, for the benches | metal2 |

The nets hold and x are labelled in the top cell for the benches' probes.

#### 4.2.2 Results

The figures below come from `signoff run signoff/pixel_pwm_sky130.toml` (signoff 1.6c) on commit e986e36 on 2026-12-23, on the netlist extracted from the layout, and read from that run's spec/values.csv (the pixel's run). The run ended SIGNOFF OPEN, because the area goal is missed, which is a row of signoff/pending. It passed drc, lvs, pex, the LEF's lef and rebuilt checks and the six planted faults, and took 311 s of user CPU and 15 s of system CPU on 8 cores. In this design the PMOS halves of SW and of the select switch are longer than the NMOS halves (datasheet, Section 3). The inverter stage's figures come from the same command on commit 5fd3248 on 2026-12-23, on that design's extracted layout. Every corner is at 27 C, and the pixel and its calibration are characterised at that temperature only. The figures of every row at tt / ss / ff are given in the following table.

| row | figure | condition | this design | inverter stage, 5fd3248 | limit |
|---|---|---|---|---|---|
| pulse_width_error | pulse.width_error_pct (%) | 1 nA | 0.04 / 0.15 / 0.05 | -0.41 / -0.33 / -0.38 | -5 to 5 |
| pulse_width_error | pulse.width_error_pct (%) | 10 nA | 0.29 / 0.37 / 0.32 | -0.34 / 0.02 / -0.41 | -5 to 5 |
| pulse_width_error | pulse.width_error_pct (%) | 100 nA | 1.28 / 1.33 / 1.38 | 0.16 / 1.73 / -0.19 | -5 to 5 |
| pulse_width_error_low | pulse.width_error_pct (%) | 0.5 nA | -0.01 / 0.19 / -0.01 | not run | -5 to 5 |
| width_spread | spread.width_us, sigma/mean | 10 nA, 40 samples | 0.00111 / 0.00105 / 0.00121 | 0.00134 / 0.00129 / 0.00171 | at most 0.0167 |
| sample_error | hold.sample_error_mv (mV) | V_func 0.4 V, held after the trip | 3.03 / 1.74 / 4.49 | 2.84 / 1.62 / 4.23 | -5 to 5 |
| sample_error | hold.sample_error_mv (mV) | V_func 0.9 V, held after the trip | 1.33 / 0.87 / 2.16 | 1.75 / 1.32 / 2.78 | -5 to 5 |
| sample_error | hold.sample_error_mv (mV) | V_func 1.4 V, held after the trip | 1.82 / 1.56 / 1.98 | 1.65 / 1.07 / 1.57 | -5 to 5 |
| supply_step | supply.width_change_pct (%), stretch | vdd -5 % | -0.14 / -0.07 / -0.20 | 10.52 / 9.66 / 11.23 | -10 to 10 |
| supply_step | supply.width_change_pct (%), stretch | vdd +5 % | 0.15 / 0.09 / 0.21 | -10.26 / -9.53 / -11.11 | -10 to 10 |
| hold_droop | droop.droop_mv (mV), stretch | 1 ms | -0.014 / -0.016 / -0.011 | -0.020 / -0.029 / -0.017 | -2 to 2 |
| hold_droop_low | droop.droop_mv (mV), stretch | 1 ms, 0.4 V held, V_func then at 1.4 V | 0.110 / 0.029 / 0.045 | not run | -2 to 2 |
| supply_current | current.idd_ua (uA), stretch | 10 nA | 3.40 / 3.29 / 3.47 | 2.70 / 0.41 / 10.58 | at most 10 |
| photodiode_capacitance | pulse.cpd_ff (fF) | 10 nA | 148.5 / 167.3 / 129.3 | 150.3 / 169.0 / 131.1 | 100 to 180 |
| readout_error | column.readout_error_mv (mV) | V_func 0.4 V | 0.70 / 1.74 / 0.77 | 0.67 / 0.55 / 0.80 | -5 to 5 |
| readout_error | column.readout_error_mv (mV) | V_func 0.9 V | -0.01 / -0.005 / -0.04 | 0.10 / 0.04 / 0.16 | -5 to 5 |
| readout_error | column.readout_error_mv (mV) | V_func 1.4 V | -0.73 / -1.71 / -0.85 | -0.47 / -0.47 / -0.49 | -5 to 5 |
| frame_end_code | frame_end.zero_error_mv (mV) | no photocurrent | 2.98 / 1.98 / 4.52 | 2.41 / 1.69 / 3.55 | -5 to 5 |
| frame_end_trip | frame_end.trip_margin_us (ns) | no photocurrent | 11.9 / 12.1 / 11.8 | 9.1 / 10.8 / 8.4 | 0 to 1000 |
| calibration_linear, calibration_log | code errors | n = 8 | 0 / 0 / 0 | 0 / 0 / 0 (commit e007b71) | 0 |

Every row is met on the extracted pixel. The supply_step and supply_current stretch rows, which the inverter stage missed, now hold well inside their design targets of 5 % and 5 uA, which the project's own rows supply_step_target and supply_current_target hold at every corner. The 100 nA pulse at ss is shorter than with the inverter stage, because the delay at ss fell from 23.9 ns to 15.2 ns. The sample error at ff and 0.4 V (4.49 mV) and the frame-end code at ff (4.52 mV) are the rows nearest their 5 mV limits. sample_error is read at the frame end with V_func still at the level that it had at the trip. A later move of V_func shifts hold through the open SW, whose extracted wiring alone couples 0.45 fF from vfunc onto hold: after V_func has moved from code 0 to code 7, the calibration's zero-current pixel holds 0.4064 V for code 0 (0.4 V) at ff (Section 5.1). The switches' own wiring couples hold to out, out_b, sel and sel_b by 0.69 fF to 0.73 fF each in the pixel's extraction, and the layout puts a column of each gate net on both sides of a and b, so that the edges of each pair nearly cancel on hold (0.722 fF to out against 0.727 fF to out_b).

The two droop rows hold the ends of the V_func range for 1 ms: hold_droop holds 1.4 V and then moves V_func to code 0, and hold_droop_low, a row of the project's own configuration, holds 0.4 V and then moves V_func to 1.4 V. At 0.4 V held the off PMOS halves of SW and of the select switch have their gates at vdd, 1.58 V above hold at ff, and in the kit's model a 0.15 um PMOS there leaks about 0.3 pA into hold, or about 1.3 mV on hold over 1 ms for each such device. Their PMOS halves are therefore drawn longer (datasheet, Section 3), and both rows now read under 0.12 mV at every corner.

Each bench has a check at one point at tt in a row of the project's own configuration, with the results of the pixel's run given in the following table.

| row | compares | tt | band |
|---|---|---|---|
| cpd_check | C_PD over the diode's junction charge from the model values plus the comparator's load | 1.099 | 0.8 to 1.25 |
| dark_check | i_d of the dark pixel with 10 pA put on its pd, over those 10 pA | 1.075 | 0.8 to 1.25 |
| spread_check | width sigma over mean, against 0.00091 from the comparator's offset sigma | 0.00111 | 0.00055 to 0.00146 |
| hold_check | shift of hold for a known charge over Q / C_SH | 0.879 | 0.8 to 1.25 |
| droop_check | shift of hold for a known current over I t / C_SH | 0.880 | 0.8 to 1.25 |
| supply_check | width change for a vramp step of -40 mV at the supply step over dU C_RAMP / C_IN / (V_reset - V_ref) | 1.046 | 0.8 to 1.25 |
| current_check | supply current over the bias current of the two stages and the later stages' charge | 1.131 | 0.7 to 1.4 |
| readout_check | error of a select gate without dummies over its channel and overlap charge | 0.882 | 0.8 to 1.25 |
| coupling_check | charge onto pd for each volt that V_func falls, from two pulses, over the extracted capacitance of pd to vfunc and hold | 1.003 | 0.8 to 1.25 |

hold_check and droop_check read 0.88 on the layout against 0.98 on the schematic of commit 2153745. The pixel's extraction puts 19.2 fF of wiring on hold, 14.4 fF of it to vss, while the hand figures take C_SH from the kit's model alone. Most of it comes with the MiM itself: in extractions of an earlier state of this layout by batch Magic outside sign-off on 2026-12-23, hold had 14.9 fF to vss with C_SH and 1.5 fF without it. The spread check's band is 0.6 to 1.6 times its hand figure, and 40 samples give sigma to about 11 %, so a draw of other seeds moves the figure by about that much.

#### 4.2.3 Coupling onto the photodiode

pd floats during integration, so a step on a net coupled to it moves the trip time. The couplings below were read from the extracted netlist of the pixel's run, by summing the capacitors between pd and each net. The trip-time shift for a full-swing step is the coupling over C_PD, times the swing, over the slope I_ph / C_PD at 1 nA, which is the coupling times the swing over 1 nA. The couplings and shifts are given in the following table.

| net | coupling to pd (fF) | swing (V) | trip-time shift at 1 nA (ns) | note |
|---|---|---|---|---|
| vfunc | 0.097, and 0.093 more through hold | 1.0, the V_func range | 190 | hold follows vfunc while SW is closed and couples onto pd as well. The calibration measures this coupling (0.190 fF at tt) and its staircase makes it up (Section 5.1). On the earlier switches of commit 66f1cf4, with 0.098 fF to vfunc and as much through hold, a 1 V step of vfunc in the middle of the 1 nA pulse lengthened it by 193 ns against 196 ns from the couplings, in copies of the pulse bench's deck at tt outside sign-off on 2026-12-23 |
| sel | 0.051 | 1.8 | 92 | sel_b moves the other way by 91 ns, so a read in another row moves the trip by about 0.5 ns |
| sel_b | 0.051 | 1.8 | 91 | |
| col | none extracted | | 0 | col runs on the east strip and leaves the select switch over the n+ ring, away from pd |
| vbias | 1.393 | none, but for a dip of 2.0 mV, 3.4 mV and 11.3 mV at 1 nA, 10 nA and 100 nA at the pixel's own decision, back within 1 mV of its level 50 ns after out's mid-swing (copies of the pulse bench's decks at tt, outside sign-off on 2026-12-23 on commit a9b983c) | none lasting | the comparator's vbias wiring runs beside vin under the array |
| vramp | 4.426 | 0.9, the frame-end lift | 3983 | inside the comparator, between the plates of C_IN and C_RAMP, and part of the vramp gain G that the calibration measures and the schedule applies |

In the same extraction the vbias row line couples 4.21 fF to sel_b, the row line above it, and 6.91 fF to vdd. A read of the row therefore kicks vbias. The pixels of a row have decided before their row is read, but on a vbias line shared with rows still integrating the kick would reach their comparators (Section 2.1).

## 5. Calibration schedule

mespix.schedule computes the V_ref schedule of Algorithm 1 of "A Software-Controlled Pixel-Level A-D Conversion Method for Digital Vision Chips", Section 4. It takes the boundary currents i_1 > ... > i_(n-1), C, V_reset, V_min, V_max, t_max, Delta t, Delta V and the P_k, and returns the largest feasible readout times t_k and the levels V_k, with t_n = t_max and V_n = V_max. Where the document terminates abnormally, it raises an error that names k and the condition and returns no schedule. The scales of the document's Section 5 (Eq. (2) and Eq. (3)), their reduced forms of every eighth boundary for n = 8, and the process times P_k = (3 floor(log2 k) + 7) Delta t are part of the module.

The schedule also takes the mean dark current i_d, zero by default, in the boundary slope -(i_k + i_d) / C of the document's Section 3.1, Eq. (1) and Algorithm 1, and the photodiode's charge curve Q(V), the charge that a constant current removes between V_reset and V, in place of C (V_reset - V). The curve is given as measured points from V_reset (Q = 0) down to V_min or below, joined by straight lines and continued on its end segments, and with a straight curve the schedule is exactly that of one C. The photodiode's junction capacitance falls as its reverse bias grows, so one C misplaces the upper boundaries, where the swing V_reset - V_k is short (design review S4). The realised boundary of each k is Q(V_k) / t_k - i_d.

The extracted text of the document does not show whether its brackets round up or down. Both V_k and t_k are rounded up to Delta V and Delta t. Q grows as V falls, so a larger V_k or a later t_k moves the realised boundary to at most one step below i_k, and a pixel at i_k itself gets code n - k, as the document's bins i_k <= i < i_(k-1) ask.

The schedule is printed as a table by a command, for example for the logarithmic scale of the pixel at its typical C_PD with one C and no dark current:

    python -m mespix schedule --scale log --n 8 --cpd 138.4e-15 --i0 1.35e-9 --vreset 1.4 --vmin 0.4 --vmax 1.4

t_max defaults to C (V_reset - V_min) / I_0 and Delta t to t_max / 10000. `--least` raises every P_k to a given time, rounded up to Delta t. The unit tests (tests/test_schedule.py) hold a case of n = 4 worked by hand with both branches of the algorithm, a case with i_d worked by hand, a case just past infeasibility caused by i_d, a curved Q worked by hand, the straight curve against the one-C schedule for both scales at n = 8 and n = 64, cases just past each limit of the algorithm, the document's own setting of n = 64 for both scales and the reduced n = 8 scales at the pixel's levels, and missing, garbled and unordered inputs, among them a negative or garbled i_d and a non-monotonic or garbled curve. The planted fault schedule_swapped exchanges V_min and V_max inside the module, and these tests catch it as a command fault of pixel_pwm_sky130 (`make schedule-tests`). The calibration itself runs in the calibration bench of Section 5.1.

### 5.1 Calibration bench

The calibration bench (mespix/calibration.py) is a command bench of signoff/pixel_pwm_sky130.toml that runs once for each corner on the extracted pixel. One transient of pixels auto-zeroed at V_min measures what the schedule and its staircase need at that corner:

- C_PD from the photodiode's ramp at 10 nA between V_reset - 50 mV and V_min, with the dark current counted in the current,
- the dark current i_d from a pixel without photocurrent, whose fall over the interval in which the 10 nA pixel falls by V_a - V_b gives i_d / (I + i_d),
- the charge curve Q(V) from the times at which the 10 nA pixel crosses each level from V_reset - 50 mV down to V_min in 50 mV steps, the charge counted from the start of integration, so that it holds the charge that the fall of rst injects,
- the vramp gain G from two pulses at 10 nA with and without a vramp step of -0.2 V shortly after rst falls, and the jump J of pd for that step with rst open and no photocurrent,
- a ladder of seven 10 nA pixels whose vramp steps by -0.1 V to -0.7 V as rst opens. Each trips sooner than the plain pixel, and the charge of that time less, found on the charge curve, is the level that the step applies. The plain pixel's own delay drops out of the difference,
- the charge that V_func puts onto pd for each volt that it falls, from a 10 nA pixel whose V_func falls over its range 1 us after rst opens, against the plain pixel.

The bench then asks mespix.schedule for the schedule of each n = 8 scale with I_0 = 1.35 nA, t_max = C_PD (V_reset - V_min) / I_0, the measured i_d and the measured charge curve. Code n - k holds over (t_(k-1), t_k], so V_func steps to it at t_(k-1). The vramp step that applies V_k follows 120 ns later, so that a pixel tripping on the step holds a settled code, and the lead moves no boundary. At ss and 27 C the time constant of SW and C_SH is 31 ns at 0.9 V, where both halves of SW are near threshold, 19 ns at 0.8 V and 8 ns at 1.0 V (small-signal operating points of SW's two devices with 220 fF, in decks of their own with the sign-off's model files and ngspice settings, outside sign-off on 2026-12-23), so the lead is about four time constants at the middle of the range. P_k is the larger of the document's value and that lead plus 0.5 us, so that a pixel just past a boundary, which trips on a vramp step of a few millivolts or ramps slowly through its level, decides while its code still holds. The transfer study found this enough for pixels 2 % from every boundary (pixel datasheet, Section 9). Each V_k is applied through the ladder, at the level where pd holds the charge Q(V_k) plus the charge that V_func has put onto it since the start of the frame. Eight pixels at the middles of the code bins and one without photocurrent run in one transient a scale. After the frame end V_func moves to code 7 before hold is read, and a pixel whose held level is not within half a code of its expected code, or that never tripped, is a code error.

The figures below come from `signoff run signoff/pixel_pwm_sky130.toml` on commit e986e36 on 2026-12-23 (the pixel's run, Section 4.2.2), read from the command's log at each corner. Both calibration rows read 0 code errors at tt, ss and ff with the measured dark current. The measured figures and their checks at one point are given in the following table.

| figure | tt | ss | ff | check at tt |
|---|---|---|---|---|
| C_PD (fF) | 151.5 | 170.8 | 131.8 | 1.020 times the pulse bench's cpd_ff (calibration_cpd_check, 0.9 to 1.1) |
| i_d (pA) | 0.212 | 0.206 | 0.223 | the pulse bench's method reads a known 10 pA as 1.075 times it (dark_check, 0.8 to 1.25) |
| G | -1.345 | -1.357 | -1.337 | 1.024 times -(C_RAMP / C_IN + J) (gain_check, 0.8 to 1.25) |
| J | 0.316 | 0.326 | 0.310 | 1.150 times C_RAMP C_IN / (C_X C_PD) (jump_check, 0.8 to 1.25) |
| V_func's charge onto pd (fF) | 0.190 | 0.190 | 0.190 | 1.003 times the extracted capacitance of pd to vfunc and hold (coupling_check, 0.8 to 1.25) |
| linear_code_errors | 0 | 0 | 0 | |
| log_code_errors | 0 | 0 | 0 | |

The calibration is characterised at 27 C only, and a schedule holds only at the temperature at which C_PD, i_d and the vramp ladder were measured. It fails at ss, 1.62 V and -40 C: in each scale one pixel trips on the vramp step that follows V_func's step to its code by 120 ns and holds the code above its own, because SW with C_SH settles more slowly there than the lead allows (`signoff sim signoff/pixel_pwm_sky130.toml calibration --corner ss --at temp=-40` on commit bc78597, outside sign-off, one code error in each scale).

C_X, C_IN and C_RAMP of the hand checks are read from the netlist that the bench simulates, with the MiM constants of the corner. The hand figure of J takes the gates on x at their full oxide capacitance and leaves out the first stage's Miller effect, and which of these accounts for the measured J lying 1.15 times above it at tt was not tested. The dark current of the SKY130 photodiode is about 0.2 % of the lowest pixel of the logarithmic scale (50 pA).

The charge curve is given against one C at a few of its 20 levels in the following table. Near V_reset it lies 8 % below C (V_reset - V), of which the first 50 mV carry the charge that rst injects, and the charge-averaged capacitance over [V_k, V_reset] lies 4 % to 6 % below C at the levels of 0.9 V and above, as design review S4 gives.

| V (V) | Q tt (fC) | Q / C (V_reset - V) tt | ss | ff |
|---|---|---|---|---|
| 1.35 | 6.95 | 0.918 | 0.922 | 0.913 |
| 1.25 | 21.19 | 0.932 | 0.934 | 0.932 |
| 1.15 | 35.58 | 0.939 | 0.940 | 0.940 |
| 1.00 | 57.50 | 0.949 | 0.949 | 0.950 |
| 0.90 | 72.36 | 0.955 | 0.955 | 0.956 |
| 0.80 | 87.43 | 0.962 | 0.962 | 0.963 |
| 0.60 | 118.28 | 0.976 | 0.976 | 0.976 |
| 0.40 | 150.88 | 0.996 | 0.996 | 0.996 |

The ladder's levels are given beside those of one gain G in the following table. With one G the level of the -0.6 V step would be 30 mV too high at tt, because G is measured near the top of the swing, where C_PD is smallest. In the transfer study before the ladder, the pixels 3 % above the upper boundaries of the linear scale held the code below (pixel datasheet, Section 9).

| vramp step (V) | level tt (V) | with one G tt (V) | level ss (V) | level ff (V) |
|---|---|---|---|---|
| 0.0 | 0.4000 | 0.4000 | 0.4000 | 0.4000 |
| -0.1 | 0.5237 | 0.5345 | 0.5246 | 0.5229 |
| -0.2 | 0.6523 | 0.6691 | 0.6542 | 0.6510 |
| -0.3 | 0.7821 | 0.8036 | 0.7851 | 0.7802 |
| -0.4 | 0.9128 | 0.9382 | 0.9170 | 0.9103 |
| -0.5 | 1.0445 | 1.0727 | 1.0498 | 1.0413 |
| -0.6 | 1.1770 | 1.2072 | 1.1834 | 1.1731 |
| -0.7 | 1.3103 | 1.3418 | 1.3178 | 1.3055 |

The schedules at each corner are given in the following two tables, the linear scale first, with the realised boundary Q(V_k) / t_k - i_d at tt. t_8 = t_max and V_8 = V_max = 1.4 V.

| k | code | i_k (nA) | t_k tt (us) | V_k tt (V) | realised tt (nA) | t_k ss (us) | V_k ss (V) | t_k ff (us) | V_k ff (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 2.268 | 66.525 | 0.40 | 2.268 | 75.010 | 0.40 | 57.876 | 0.40 |
| 2 | 6 | 1.944 | 77.612 | 0.40 | 1.944 | 87.509 | 0.40 | 67.514 | 0.40 |
| 3 | 5 | 1.62 | 93.132 | 0.40 | 1.62 | 105.006 | 0.40 | 81.019 | 0.40 |
| 4 | 4 | 1.296 | 109.707 | 0.45 | 1.296 | 123.983 | 0.45 | 95.148 | 0.46 |
| 5 | 3 | 0.972 | 110.336 | 0.68 | 0.9589 | 124.615 | 0.67 | 95.773 | 0.68 |
| 6 | 2 | 0.648 | 110.964 | 0.91 | 0.6385 | 125.248 | 0.91 | 96.398 | 0.91 |
| 7 | 1 | 0.324 | 111.593 | 1.15 | 0.3186 | 125.881 | 1.15 | 97.023 | 1.15 |

| k | code | i_k (nA) | t_k tt (us) | V_k tt (V) | realised tt (nA) | t_k ss (us) | V_k ss (V) | t_k ff (us) | V_k ff (V) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 7 | 23.103 | 6.531 | 0.40 | 23.1 | 7.376 | 0.40 | 5.683 | 0.40 |
| 2 | 6 | 9.3308 | 16.171 | 0.40 | 9.33 | 18.243 | 0.40 | 14.071 | 0.40 |
| 3 | 5 | 3.7686 | 40.041 | 0.40 | 3.768 | 45.153 | 0.40 | 34.831 | 0.40 |
| 4 | 4 | 1.5221 | 99.114 | 0.40 | 1.522 | 111.762 | 0.40 | 86.224 | 0.40 |
| 5 | 3 | 0.61473 | 110.336 | 0.94 | 0.6016 | 124.615 | 0.93 | 95.773 | 0.94 |
| 6 | 2 | 0.24828 | 110.964 | 1.21 | 0.2424 | 125.248 | 1.21 | 96.398 | 1.21 |
| 7 | 1 | 0.10028 | 111.593 | 1.32 | 0.1003 | 125.881 | 1.33 | 97.023 | 1.32 |

The held level of every pixel is given in the following two tables, the linear scale first, with each pixel's trip time from the start of integration. The pixels of the lower bins trip on the vramp steps of the last intervals, the pixel of the lowest bin when the trip point reaches V_max after t_7, and the zero-current pixel on the frame-end lift.

| pixel (nA) | expected code | tt: trip (us), held (V), code | ss | ff |
|---|---|---|---|---|
| 4.536 | 7 | 33.266, 1.4015, 7 | 37.534, 1.4012, 7 | 28.940, 1.4017, 7 |
| 2.1 | 6 | 71.819, 1.2595, 6 | 81.038, 1.2591, 6 | 62.474, 1.2599, 6 |
| 1.775 | 5 | 84.968, 1.1173, 5 | 95.876, 1.1168, 5 | 73.910, 1.1179, 5 |
| 1.449 | 4 | 98.295, 0.9745, 4 | 110.912, 0.9740, 4 | 84.510, 0.9753, 4 |
| 1.122 | 3 | 109.840, 0.8296, 3 | 124.116, 0.8350, 3 | 95.281, 0.8303, 3 |
| 0.7936 | 2 | 110.468, 0.6873, 2 | 124.748, 0.6868, 2 | 95.906, 0.6884, 2 |
| 0.4582 | 1 | 111.097, 0.5452, 1 | 125.381, 0.5443, 1 | 96.531, 0.5466, 1 |
| 0.162 | 0 | 111.724, 0.4031, 0 | 126.013, 0.4020, 0 | 97.155, 0.4048, 0 |
| 0 | 0 | 111.759, 0.4046, 0 | 126.055, 0.4031, 0 | 97.186, 0.4064, 0 |

| pixel (nA) | expected code | tt: trip (us), held (V), code | ss | ff |
|---|---|---|---|---|
| 46.21 | 7 | 3.281, 1.4021, 7 | 3.700, 1.4018, 7 | 2.856, 1.4023, 7 |
| 14.68 | 6 | 10.293, 1.2596, 6 | 11.612, 1.2593, 6 | 8.956, 1.2600, 6 |
| 5.93 | 5 | 25.453, 1.1172, 5 | 28.717, 1.1168, 5 | 22.143, 1.1178, 5 |
| 2.395 | 4 | 62.971, 0.9745, 4 | 71.053, 0.9739, 4 | 54.777, 0.9752, 4 |
| 0.9673 | 3 | 99.246, 0.8295, 3 | 111.894, 0.8350, 3 | 86.356, 0.8302, 3 |
| 0.3907 | 2 | 110.469, 0.6873, 2 | 124.749, 0.6868, 2 | 95.906, 0.6884, 2 |
| 0.1578 | 1 | 111.100, 0.5455, 1 | 125.383, 0.5444, 1 | 96.534, 0.5471, 1 |
| 0.05014 | 0 | 111.728, 0.4036, 0 | 126.015, 0.4023, 0 | 97.158, 0.4054, 0 |
| 0 | 0 | 111.757, 0.4046, 0 | 126.053, 0.4031, 0 | 97.183, 0.4064, 0 |

## 6. Open items

Every figure not yet met and every part of the specification not built yet is a row of signoff/pending, which `make` and CI print.

`signoff run --release` was run on both SKY130 blocks outside CI, on commit f64ccee on 2026-12-23. comparator_sky130 ended SIGNOFF PASS under the release bars, with every check, its 12 spec rows and its three faults passed. pixel_pwm_sky130 ended SIGNOFF FAIL, because the release bars let no open item stand and its area goal (1330.5 um2 against 1200 um2) is open, while every other check, its 27 spec rows and its six faults passed. No release is cut while signoff/pending holds rows, and it still holds the pixel's area goal, the SG13G2 blocks and the blocks of the later phase.
