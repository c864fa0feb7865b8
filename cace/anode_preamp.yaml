# ==============================================================================
# anode_preamp.yaml   CACE datasheet of the anode preamplifier
# ==============================================================================
name: anode_preamp
description: Regulated common-gate anode preamplifier with a 4-bit gain code
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  netlist: build/cace/netlist
  runs: build/cace/runs

pins:
  IN:
    display: IN
    description: Anode input, sinks the anode current
    type: signal
    direction: input
  OUT:
    display: OUT
    description: Current output into the network node at vout_cm
    type: signal
    direction: output
  G0:
    display: G0
    description: Gain code bit 0, LSB
    type: digital
    direction: input
  G1:
    display: G1
    description: Gain code bit 1
    type: digital
    direction: input
  G2:
    display: G2
    description: Gain code bit 2
    type: digital
    direction: input
  G3:
    display: G3
    description: Gain code bit 3, MSB
    type: digital
    direction: input
  VDD:
    display: VDD
    description: Supply, 1.5 V (1.35 V low case)
    type: power
    direction: inout
  VSS:
    display: VSS
    description: Ground
    type: ground
    direction: inout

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
    description: Level of OUT from the node budget of eight channels; it is held by a voltage source in every bench except the position bench, which holds both ends of its chain at it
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
  chain_r:
    display: Rchain
    description: Resistor of the position bench's chain between adjacent nodes and at each end
    unit: Ohm
    typical: 6.6k
  chain_c:
    display: Cnode
    description: Capacitance of each node of the position bench's chain to VSS
    unit: F
    typical: 60f
  out_low:
    display: Vout min
    description: Lower limit of the position bench's range check; the cancellation sinks are in triode below 0.35 V at ff_hv_hot
    unit: V
    typical: 0.25
  out_high:
    display: Vout max
    description: Upper limit of the position bench's range check; the PMOS output cascodes are in triode at 1.0 V at ss_lv_hot
    unit: V
    typical: 1.0

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Each bench is split into the tt, slow and fast groups of the limits file's
# corners, because CACE runs every combination of its conditions. The kit's .lib
# sections that CACE{corner} selects hold nominal resistors and capacitors, so
# the slow and fast groups are not the high and low R and C of the limits file.
# The limits stay with signoff, so every spec entry is "any". Each template
# appends one line per printed figure to its result file, the figure in the
# column of its name in variables. CACE scales a value by the prefix of its
# unit, so a figure printed in MHz, uA, nA, ns, mV or % names its unit in the
# display text and declares none.
#
# The loop and mc benches have no parameter here, because benches/loop.tcl
# places the Tian probe inside the cell netlist before each run, which a CACE
# template cannot do.
parameters:
  zin_tt:
    display: Input impedance at 10 MHz, tt
    spec:
      zin_ohm: {display: "Zin, tt", unit: Ohm, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: zin.sch, format: ascii, suffix: .data, variables: [zin_ohm]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  zin_ss_lv:
    display: Input impedance at 10 MHz, ss_lv
    spec:
      zin_ohm: {display: "Zin, ss_lv", unit: Ohm, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: zin.sch, format: ascii, suffix: .data, variables: [zin_ohm]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  zin_ff_hv:
    display: Input impedance at 10 MHz, ff_hv
    spec:
      zin_ohm: {display: "Zin, ff_hv", unit: Ohm, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: zin.sch, format: ascii, suffix: .data, variables: [zin_ohm]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  ac_tt:
    display: Bandwidth and peaking with 10 pF at the input, tt
    spec:
      bw_mhz: {display: "Bandwidth (MHz), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      peaking_db: {display: "Peaking, tt", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: ac.sch, format: ascii, suffix: .data, variables: [bw_mhz, peaking_db]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  ac_ss_lv:
    display: Bandwidth and peaking with 10 pF at the input, ss_lv
    spec:
      bw_mhz: {display: "Bandwidth (MHz), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      peaking_db: {display: "Peaking, ss_lv", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: ac.sch, format: ascii, suffix: .data, variables: [bw_mhz, peaking_db]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  ac_ff_hv:
    display: Bandwidth and peaking with 10 pF at the input, ff_hv
    spec:
      bw_mhz: {display: "Bandwidth (MHz), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      peaking_db: {display: "Peaking, ff_hv", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: ac.sch, format: ascii, suffix: .data, variables: [bw_mhz, peaking_db]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  gain_tt:
    display: DC gain steps over the 16 codes, tt
    spec:
      dnl_lsb: {display: "DNL, tt", unit: LSB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      lsb_ratio: {display: "LSB over 1/16, tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      gain_err_pct: {display: "Gain error (%), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: gain.sch, format: ascii, suffix: .data, variables: [dnl_lsb, lsb_ratio, gain_err_pct]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  gain_ss_lv:
    display: DC gain steps over the 16 codes, ss_lv
    spec:
      dnl_lsb: {display: "DNL, ss_lv", unit: LSB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      lsb_ratio: {display: "LSB over 1/16, ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      gain_err_pct: {display: "Gain error (%), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: gain.sch, format: ascii, suffix: .data, variables: [dnl_lsb, lsb_ratio, gain_err_pct]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  gain_ff_hv:
    display: DC gain steps over the 16 codes, ff_hv
    spec:
      dnl_lsb: {display: "DNL, ff_hv", unit: LSB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      lsb_ratio: {display: "LSB over 1/16, ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      gain_err_pct: {display: "Gain error (%), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: gain.sch, format: ascii, suffix: .data, variables: [dnl_lsb, lsb_ratio, gain_err_pct]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  noise_tt:
    display: Input-referred noise, 1 kHz to 100 MHz, tt
    spec:
      in_rms_na: {display: "Input noise (nA rms), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [in_rms_na]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  noise_ss_lv:
    display: Input-referred noise, 1 kHz to 100 MHz, ss_lv
    spec:
      in_rms_na: {display: "Input noise (nA rms), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [in_rms_na]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  noise_ff_hv:
    display: Input-referred noise, 1 kHz to 100 MHz, ff_hv
    spec:
      in_rms_na: {display: "Input noise (nA rms), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: noise.sch, format: ascii, suffix: .data, variables: [in_rms_na]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  idd_tt:
    display: Supply current and output current at rest, tt
    spec:
      idd_ua: {display: "Idd (uA), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      iout_q_ua: {display: "Iout at rest (uA), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: idd.sch, format: ascii, suffix: .data, variables: [idd_ua, iout_q_ua]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  idd_ss_lv:
    display: Supply current and output current at rest, ss_lv
    spec:
      idd_ua: {display: "Idd (uA), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      iout_q_ua: {display: "Iout at rest (uA), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: idd.sch, format: ascii, suffix: .data, variables: [idd_ua, iout_q_ua]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  idd_ff_hv:
    display: Supply current and output current at rest, ff_hv
    spec:
      idd_ua: {display: "Idd (uA), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      iout_q_ua: {display: "Iout at rest (uA), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: idd.sch, format: ascii, suffix: .data, variables: [idd_ua, iout_q_ua]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  startup_tt:
    display: Start-up after a 1 us and a 1 ms supply ramp, tt
    spec:
      settled: {display: "Settled (1 or 0), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: startup.sch, format: ascii, suffix: .data, variables: [settled]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  startup_ss_lv:
    display: Start-up after a 1 us and a 1 ms supply ramp, ss_lv
    spec:
      settled: {display: "Settled (1 or 0), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: startup.sch, format: ascii, suffix: .data, variables: [settled]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  startup_ff_hv:
    display: Start-up after a 1 us and a 1 ms supply ramp, ff_hv
    spec:
      settled: {display: "Settled (1 or 0), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: startup.sch, format: ascii, suffix: .data, variables: [settled]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  pulse_tt:
    display: Response to the 20 uA anode pulse, tt
    spec:
      peak_gain_err_pct: {display: "Peak gain error (%), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_ns: {display: "Delay (ns), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_spread_ns: {display: "Delay spread (ns), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: pulse.sch, format: ascii, suffix: .data, variables: [peak_gain_err_pct, delay_ns, delay_spread_ns]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  pulse_ss_lv:
    display: Response to the 20 uA anode pulse, ss_lv
    spec:
      peak_gain_err_pct: {display: "Peak gain error (%), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_ns: {display: "Delay (ns), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_spread_ns: {display: "Delay spread (ns), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: pulse.sch, format: ascii, suffix: .data, variables: [peak_gain_err_pct, delay_ns, delay_spread_ns]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  pulse_ff_hv:
    display: Response to the 20 uA anode pulse, ff_hv
    spec:
      peak_gain_err_pct: {display: "Peak gain error (%), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_ns: {display: "Delay (ns), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      delay_spread_ns: {display: "Delay spread (ns), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: pulse.sch, format: ascii, suffix: .data, variables: [peak_gain_err_pct, delay_ns, delay_spread_ns]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  psrr_tt:
    display: Supply rejection at 1 MHz, tt
    spec:
      psrr_db: {display: "PSRR, tt", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: psrr.sch, format: ascii, suffix: .data, variables: [psrr_db]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  psrr_ss_lv:
    display: Supply rejection at 1 MHz, ss_lv
    spec:
      psrr_db: {display: "PSRR, ss_lv", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: psrr.sch, format: ascii, suffix: .data, variables: [psrr_db]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  psrr_ff_hv:
    display: Supply rejection at 1 MHz, ff_hv
    spec:
      psrr_db: {display: "PSRR, ff_hv", unit: dB, minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: psrr.sch, format: ascii, suffix: .data, variables: [psrr_db]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}

  position_tt:
    display: Position error on the eight-node chain, tt
    spec:
      err_pct_pitch: {display: "Position error (% of pitch), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      centroid_err_pct_pitch: {display: "Centroid error (% of pitch), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      headroom_mv: {display: "Headroom (mV), tt", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: position.sch, format: ascii, suffix: .data, variables: [err_pct_pitch, centroid_err_pct_pitch, headroom_mv]}
    conditions:
      corner: {enumerate: [tt]}
      temperature: {enumerate: [27]}
      vdd: {enumerate: [1.5]}

  position_ss_lv:
    display: Position error on the eight-node chain, ss_lv
    spec:
      err_pct_pitch: {display: "Position error (% of pitch), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      centroid_err_pct_pitch: {display: "Centroid error (% of pitch), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      headroom_mv: {display: "Headroom (mV), ss_lv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: position.sch, format: ascii, suffix: .data, variables: [err_pct_pitch, centroid_err_pct_pitch, headroom_mv]}
    conditions:
      corner: {enumerate: [ss]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.35]}

  position_ff_hv:
    display: Position error on the eight-node chain, ff_hv
    spec:
      err_pct_pitch: {display: "Position error (% of pitch), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      centroid_err_pct_pitch: {display: "Centroid error (% of pitch), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
      headroom_mv: {display: "Headroom (mV), ff_hv", minimum: {value: any}, typical: {value: any}, maximum: {value: any}}
    tool:
      ngspice: {template: position.sch, format: ascii, suffix: .data, variables: [err_pct_pitch, centroid_err_pct_pitch, headroom_mv]}
    conditions:
      corner: {enumerate: [ff]}
      temperature: {enumerate: [-40, 85]}
      vdd: {enumerate: [1.65]}
