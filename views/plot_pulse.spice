* plot_pulse.spice   input and output current of the anode pulse
* ==============================================================================
.option wnflag=1

x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp
Vdd    VDD GND {vdd}
Vg0    G0  GND {vdd*(floor(code) - 2*floor(code/2))}
Vg1    G1  GND {vdd*(floor(code/2) - 2*floor(code/4))}
Vg2    G2  GND {vdd*(floor(code/4) - 2*floor(code/8))}
Vg3    G3  GND {vdd*(floor(code/8) - 2*floor(code/16))}
Vin    IN  SRC 0
Bpulse SRC GND I = {anode_peak}*(time < {pulse_at} ? exp(-0.5*((time - {pulse_at})/{pulse_sigma})^2) : exp(-(time - {pulse_at})/{pulse_decay}))
Cin    IN  GND {cin}
Vsense OUT CM  0
Vcm    CM  GND {vout_cm}
.param code = 0

* Gaussian rise to the peak at pulse_at, as in the pulse bench
.param pulse_at    = 50n
.param pulse_sigma = {pulse_rise/(sqrt(2*ln(10)) - sqrt(2*ln(10/9)))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 15
  alterparam code = $code
  reset
  tran 0.5n 120n
  let input = i(vin)
  let output = i(vsense)
  wrdata pulse_{$code}.txt input output
  destroy all
end
.endc
.GLOBAL GND
.end
