# mespix

mespix is a Python library of layout primitives and the time-domain pixel blocks built from them, on open PDKs. The first block is the auto-zeroed threshold-cancelling inverter comparator of "Pulse-Modulated Vision Chips with Versatile-Interconnected Pixels", Section 2, on SKY130. Its input vin and the reference line vramp are coupled onto the inverter input x through two equal capacitors, C_IN and C_RAMP. During auto-zero the switch S_AZ shorts x to the inverter output y, so the inverter's own threshold is stored on x and the trip point becomes the level of vin at that moment. A NOR2 with az and an inverter give out and out_b, with out high while vin stays above the stored reference.

## 1. Blocks

The blocks built so far are listed in the following table.

| block | kit | schematic | layout | sign-off configuration |
|---|---|---|---|---|
| comparator | SKY130 | xschem/sky130/comparator.sch | mespix/blocks/comparator.py | signoff/comparator_sky130.toml |

The library holds a kit-neutral cell description (mespix/cell.py), the kit rule values (mespix/kits.py), the SKY130 writer, which renders a Magic Tcl script from a jinja2 template and runs batch Magic (mespix/writers/sky130.py), and the primitives switch, unit-capacitor array and guard ring (mespix/primitives).

## 2. Commands

Two commands do all set-up on a fresh machine.

| command | what it does |
|---|---|
| `make` | makes the virtual environment, netlists every schematic, draws every layout, runs `signoff run` on every configuration and prints each verdict and signoff/pending |
| `make test` | runs the unit tests, then the same build and sign-off; fails when a unit test or a sign-off fails |

The project needs these tools on PATH: Magic, xschem, ngspice, netgen and `signoff`, with the SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is listed in signoff/pending, which CI prints.

## 3. Results

The comparator on SKY130 is signed off (SIGNOFF PASS) by `signoff run signoff/comparator_sky130.toml` (signoff 1.6c), run on 2026-12-22 on the design of commit e034ae9, on the extracted netlist. The offset figure vos_mv is taken from the falling frame of the offset bench, which is the direction that the pixel uses, and each corner holds 40 mismatch samples. The figures below were read from that run's spec/values.csv and its run logs.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | limit (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V  |  1.56 | 0.89 | -1.10 | 4.23 | +/-10 |
| ss, 1.62 V | -0.27 | 0.75 | -2.51 | 1.98 | +/-10 |
| ff, 1.98 V |  0.99 | 1.06 | -2.20 | 4.17 | +/-10 |

The worst figure, 4.23 mV at tt, is within the design target of half the limit. The same run passed drc, lvs, pex, the hand check of the offset bench (a known charge on x moves vos by 0.914 times -Q / C_IN, where C_IN is the kit model's 37 fF and the extracted wiring adds about 3.5 fF) and both planted faults. It took 94 s of user CPU and 8 s of system CPU on 8 cores. `make` prints the CPU time of each sign-off run.

## 4. Open items

Every figure not yet met and every part of the specification not built yet is a row of signoff/pending, which `make` and CI print.
