# ----------------------------------------------------------------------
# comparator_sky130.yaml           CACE datasheet of the comparator, SKY130
# ----------------------------------------------------------------------

name: comparator
description: >
  Auto-zeroed threshold-cancelling inverter comparator on SKY130. The offset
  bench is run on the netlist that signoff extracts (build/extracted/comparator.spice,
  written by signoff extract), and CACE's own extraction is not used. CACE is run
  with the schematic as its netlist source, the only source for which it extracts
  nothing, and the template never reads that netlist. The runs are nominal, with no
  mismatch, so they show how the offset moves with the hold time and the corner but
  do not replace the offset_residual row of the sign-off, which is judged on mean
  and 3 sigma of 40 mismatch samples.
PDK: sky130A
cace_format: 5.2

authorship: {}

paths:
  root: ..
  schematic: xschem/sky130
  netlist: build/cace/netlist
  templates: cace/templates
  scripts: cace
  runs: build/cace/runs

pins:
  vin:
    description: signal, the photodiode node in the pixel
    type: signal
    direction: input
  vramp:
    description: reference line, coupled through C_RAMP
    type: signal
    direction: input
  az:
    description: auto-zero phase
    type: digital
    direction: input
  az_b:
    description: complement of az
    type: digital
    direction: input
  out:
    description: decision, high while vin is above the stored reference
    type: digital
    direction: output
  out_b:
    description: complement of out
    type: digital
    direction: output
  vbias:
    description: gate of the first and second stages' current sources, held a fixed voltage below vdd by a bias generator outside the block
    type: signal
    direction: input
  vdd:
    description: supply
    type: power
    direction: inout
  vss:
    description: ground
    type: ground
    direction: inout

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

default_conditions:
  corner:
    display: Corner
    description: section of the kit's sky130.lib.spice, with typical R and C
  vdd:
    display: Supply
    unit: V
  hold:
    display: Hold
    description: time from the end of auto-zero to the decision
    unit: s
    enumerate: [10u, 30u, 100u, 150u, 300u, 1m]
  temperature:
    display: Temperature
    unit: °C
    typical: 27

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

# CACE runs every combination of a parameter's conditions and cannot pair a
# corner with its own supply, so each corner is a parameter of its own.
# No unit is given for vos_mv, because CACE would scale the limits to volts
# while the bench prints millivolts.
parameters:
  offset_tt:
    display: Residual offset, tt
    description: offset bench, nominal, over the hold time
    spec:
      vos_mv:
        display: vos_mv at tt (mV)
        description: input at the mid-swing crossing of out in the falling frame, less V_ref
        minimum:
          value: -10
        maximum:
          value: 10
    tool:
      ngspice:
        template: comparator_offset.sch
        format: ascii
        suffix: .data
        variables: []
        script: offset_figures.py
        script_variables: [vos_mv]
        spiceinit_path: cace/templates/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        typical: 1.8

  offset_ss:
    display: Residual offset, ss
    description: offset bench, nominal, over the hold time
    spec:
      vos_mv:
        display: vos_mv at ss (mV)
        description: input at the mid-swing crossing of out in the falling frame, less V_ref
        minimum:
          value: -10
        maximum:
          value: 10
    tool:
      ngspice:
        template: comparator_offset.sch
        format: ascii
        suffix: .data
        variables: []
        script: offset_figures.py
        script_variables: [vos_mv]
        spiceinit_path: cace/templates/spiceinit
    conditions:
      corner:
        enumerate: [ss]
      vdd:
        typical: 1.62

  offset_ff:
    display: Residual offset, ff
    description: offset bench, nominal, over the hold time
    spec:
      vos_mv:
        display: vos_mv at ff (mV)
        description: input at the mid-swing crossing of out in the falling frame, less V_ref
        minimum:
          value: -10
        maximum:
          value: 10
    tool:
      ngspice:
        template: comparator_offset.sch
        format: ascii
        suffix: .data
        variables: []
        script: offset_figures.py
        script_variables: [vos_mv]
        spiceinit_path: cace/templates/spiceinit
    conditions:
      corner:
        enumerate: [ff]
      vdd:
        typical: 1.98
