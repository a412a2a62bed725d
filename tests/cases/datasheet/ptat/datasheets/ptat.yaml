# A PTAT core sheet for the datasheet's tests, with one template a bench and none drawn
name: ptat
description: PTAT core of the process and temperature monitor
PDK: ihp-sg13g2

cace_format: 5.2

paths:
  root: ..
  templates: datasheets/templates/ptat
  scripts: datasheets/scripts
  schematic: build/datasheet/ptat/xschem
  netlist: build/datasheet/ptat/netlist
  verilog: build/datasheet/ptat/netlist/schematic
  runs: build/datasheet/ptat/runs

default_conditions:
  corner:
    enumerate: [tt, slow, fast, slow_cold, fast_hot_low, slow_mos_fast_passives, fast_mos_slow_passives]
  iterations:
    minimum: 1
    maximum: 40
    step: linear
    stepsize: 1

parameters:
  operating_point:
    description: Output current into 0.9 V and supply current
    tool:
      ngspice:
        template: dc.sch
        format: ascii
        suffix: .data
        variables: [iout_ua, supply_ua]

  temperature:
    description: Slope and linearity of vptat from -20 to 85 C
    tool:
      ngspice:
        template: tempco.sch
        format: ascii
        suffix: .data
        variables: [slope_ppm, linearity_pct]

  line:
    description: Output current from a 3.0 V to a 3.6 V supply
    tool:
      ngspice:
        template: line.sch
        format: ascii
        suffix: .data
        variables: [iout_change_pct]

  startup:
    description: Output current after a 10 us supply ramp
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: [iout_error_pct]
