* plot_ac.spice   current gain against frequency at three codes
* ==============================================================================
.option wnflag=1

x1 IN OUT G0 G1 G2 G3 VDD GND anode_preamp
Vdd    VDD GND {vdd}
Vg0    G0  GND {vdd*(floor(code) - 2*floor(code/2))}
Vg1    G1  GND {vdd*(floor(code/2) - 2*floor(code/4))}
Vg2    G2  GND {vdd*(floor(code/4) - 2*floor(code/8))}
Vg3    G3  GND {vdd*(floor(code/8) - 2*floor(code/16))}
Vin    IN  SRC 0
Iin    SRC GND dc 0 ac 1
Cin    IN  GND {cin}
Vsense OUT CM  0
Vcm    CM  GND {vout_cm}
.param code = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 8 15
  alterparam code = $code
  reset
  ac dec 50 1k 1g
  let gain_db = db(i(vsense)/i(vin))
  wrdata ac_{$code}.txt gain_db
  destroy all
end
.endc
.GLOBAL GND
.end
