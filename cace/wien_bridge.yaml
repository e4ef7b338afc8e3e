name: wien_bridge
description: Wien-bridge front end of the resistor-based temperature sensor, after extraction
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  runs: build/cace/runs

pins:
  CKP:
    description: clock of the P driver, 500 kHz square wave from VSS to VDD
    type: digital
    direction: input
    Vmin: VSS
    Vmax: VDD
  CKN:
    description: clock of the N driver, the complement of CKP
    type: digital
    direction: input
    Vmin: VSS
    Vmax: VDD
  OUTP:
    description: output current of the P half into a virtual ground at VDD/2
    type: analog
    direction: output
  OUTN:
    description: output current of the N half into a virtual ground at VDD/2
    type: analog
    direction: output
  VDD:
    description: supply of the drivers
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  VSS:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: process corner of the locked limits file, which also sets the supply and the temperature unless the parameter sweeps them
    typical: tt

parameters:
  f0_typical:
    display: Centre frequency at tt
    description: zero-phase frequency of the output currents against the drive, by AC on wien_core at tt and 27 C, which CI runs against signoff's figure
    unit: kHz
    spec:
      f0:
        display: f0
        minimum:
          value: 350
        maximum:
          value: 700
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [null, f0, null]
    conditions:
      corner:
        enumerate: [tt]
      temperature:
        unit: °C
        enumerate: [27]

  f0:
    display: Centre frequency
    description: zero-phase frequency of the output currents against the drive, by AC on wien_core, at each corner and at -40, 27 and 85 C
    unit: kHz
    spec:
      f0:
        display: f0
        minimum:
          value: 350
        maximum:
          value: 700
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [null, f0, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, 27, 85]

  phase:
    display: Phase at 500 kHz
    description: phase of the differential output current against the differential drive at f_drive, by AC on wien_core, at each corner and the 14 temperatures of the sweep bench
    unit: °
    spec:
      phase:
        display: phase
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        variables: [null, null, phase]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
      temperature:
        unit: °C
        enumerate: [-40, -30, -20, -10, 0, 10, 20, 30, 40, 50, 60, 70, 80, 85]

  zout:
    display: Driver output impedance
    description: small-signal output impedance at f_drive of each driver of driver_pair, with its output held low and held high, at each corner's own supply and temperature
    unit: Ω
    spec:
      zout:
        display: zout
        maximum:
          value: 20
    tool:
      ngspice:
        template: zout.sch
        format: ascii
        suffix: .data
        variables: [null, zout, zout, zout, zout]
    conditions:
      corner:
        enumerate: [tt, ss, ff]

  supply_current:
    display: Supply current
    description: average supply current of wien_bridge over a whole drive period at 500 kHz, outputs at a virtual ground of VDD/2, at each corner's own supply and temperature
    unit: µA
    spec:
      idd:
        display: IDD
        maximum:
          value: 100
    tool:
      ngspice:
        template: power.sch
        format: ascii
        suffix: .data
        variables: [null, idd, null]
    conditions:
      corner:
        enumerate: [tt, ss, ff]

  supply_current_vdd:
    display: Supply current against VDD
    description: the same average supply current at tt and 27 C, at the lowest, nominal and highest supply
    unit: µA
    spec:
      idd:
        display: IDD
        maximum:
          value: 100
    tool:
      ngspice:
        template: power.sch
        format: ascii
        suffix: .data
        variables: [null, idd, null]
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        display: VDD
        unit: V
        enumerate: [3.0, 3.3, 3.6]

  delay:
    display: Driver delay
    description: clock to bridge input delay of each driver chain of wien_bridge (mean of rise and fall at mid-rail) and their difference, at each corner's own supply and temperature, without mismatch
    unit: ps
    spec:
      delay_p:
        display: delay of the P chain
        minimum:
          value: any
        maximum:
          value: any
      delay_n:
        display: delay of the N chain
        minimum:
          value: any
        maximum:
          value: any
      mismatch:
        display: P less N
        minimum:
          value: any
        maximum:
          value: any
      skew:
        display: skew
        maximum:
          value: 22
    tool:
      ngspice:
        template: delay.sch
        format: ascii
        suffix: .data
        variables: [null, delay_p, delay_n, mismatch, skew]
    conditions:
      corner:
        enumerate: [tt, ss, ff]
