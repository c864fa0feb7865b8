# ==============================================================================
# anode_preamp.yaml   CACE datasheet stub with the bench defaults
# ==============================================================================
name: anode_preamp
description: Regulated common-gate anode preamplifier with a 4-bit gain code
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  netlist: netlist

default_conditions:
  vdd:
    display: Vdd
    description: Supply voltage
    unit: V
    typical: 1.5
  cin:
    display: Cin
    description: Anode capacitance from IN to VSS
    unit: F
    typical: 10p
  vout_cm:
    display: Vout
    description: Voltage of the network node that OUT drives, from the node budget of eight channels
    unit: V
    typical: 0.35
  anode_peak:
    display: Ipeak
    description: Peak anode current sunk from IN, as a pulse peak or as a DC level
    unit: A
    typical: 20u
  pulse_rise:
    display: Rise
    description: 10 to 90 % rise time of the anode pulse
    unit: s
    typical: 10n
  pulse_decay:
    display: Decay
    description: Exponential decay time constant of the anode pulse
    unit: s
    typical: 50n
  idd_floor_ua:
    display: Idd floor
    description: Least supply current of a settled start-up, half the tt operating current
    unit: uA
    typical: 40
