# ==============================================================================
# runner_sheet.yaml   CACE datasheet with the idd parameters only
# ==============================================================================
name: anode_preamp
description: idd parameters for the runner tests
PDK: sky130A
cace_format: 5.2

paths:
  root: ../..

default_conditions:
  vdd:
    unit: V
    typical: 1.5

parameters:
  idd_tt:
    spec:
      idd_ua: {minimum: {value: any}}
    tool:
      ngspice: {template: idd.sch, variables: [idd_ua]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}
  idd_ss_lv:
    spec:
      idd_ua: {minimum: {value: any}}
    tool:
      ngspice: {template: idd.sch, variables: [idd_ua]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40]}
      vdd: {enumerate: [1.35]}
