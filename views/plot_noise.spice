* plot_noise.spice   input-referred noise current density at three codes
* ==============================================================================
.option wnflag=1

x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp
Vdd    VDD  GND {vdd}
Vg0    G0   GND {vdd*(floor(code) - 2*floor(code/2))}
Vg1    G1   GND {vdd*(floor(code/2) - 2*floor(code/4))}
Vg2    G2   GND {vdd*(floor(code/4) - 2*floor(code/8))}
Vg3    G3   GND {vdd*(floor(code/8) - 2*floor(code/16))}
Vin    IN   SRC 0
Iin    SRC  GND dc 0 ac 1
Cin    IN   GND {cin}
Vsense OUT  CM  0
Vcm    CM   GND {vout_cm}
Hsense NOUT GND Vsense 1
.param code = 0

* KLU has no noise analysis in ngspice 45, so this deck keeps Sparse 1.3.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 8 15
  alterparam code = $code
  reset
  noise v(nout) iin dec 50 1k 100meg
  setplot noise1
  let density = inoise_spectrum
  wrdata noise_{$code}.txt density
  destroy all
end
.endc
.GLOBAL GND
.end
