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

RESULTS_TABLE
