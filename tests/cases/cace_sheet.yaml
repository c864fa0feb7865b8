# ==============================================================================
# cace_sheet.yaml   CACE datasheet with the idd parameters only
# ==============================================================================
name: anode_preamp
description: idd parameters for the runner and CACE tests
PDK: sky130A
cace_format: 5.2

paths:
  root: ../..
  templates: cace/templates

default_conditions:
  vdd:
    unit: V
    typical: 1.5

parameters:
  idd_tt:
    spec:
      idd_ua: {minimum: {value: any}}
      iout_q_ua: {minimum: {value: any}}
    tool:
      ngspice: {template: idd.sch, format: ascii, suffix: .data, variables: [idd_ua, iout_q_ua]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}
  idd_ss_lv:
    spec:
      idd_ua: {minimum: {value: any}}
      iout_q_ua: {minimum: {value: any}}
    tool:
      ngspice: {template: idd.sch, format: ascii, suffix: .data, variables: [idd_ua, iout_q_ua]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40]}
      vdd: {enumerate: [1.35]}
