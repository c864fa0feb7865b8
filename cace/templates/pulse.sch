v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* pulse.sch   anode pulse response, peak gain and delay, every code
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {anode_preamp.sym} 600 0 0 0 {name=x1}
N 480 -60 440 -60 {lab=IN}
C {devices/lab_pin.sym} 440 -60 0 0 {name=p1 sig_type=std_logic lab=IN}
N 720 -60 760 -60 {lab=OUT}
C {devices/lab_pin.sym} 760 -60 0 1 {name=p2 sig_type=std_logic lab=OUT}
N 480 0 440 0 {lab=G0}
C {devices/lab_pin.sym} 440 0 0 0 {name=p3 sig_type=std_logic lab=G0}
N 480 20 440 20 {lab=G1}
C {devices/lab_pin.sym} 440 20 0 0 {name=p4 sig_type=std_logic lab=G1}
N 480 40 440 40 {lab=G2}
C {devices/lab_pin.sym} 440 40 0 0 {name=p5 sig_type=std_logic lab=G2}
N 480 60 440 60 {lab=G3}
C {devices/lab_pin.sym} 440 60 0 0 {name=p6 sig_type=std_logic lab=G3}
N 600 -120 600 -160 {lab=VDD}
C {devices/lab_pin.sym} 600 -160 0 0 {name=p7 sig_type=std_logic lab=VDD}
N 600 120 600 160 {lab=GND}
C {devices/gnd.sym} 600 160 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -600 0 0 0 {name=Vdd value="CACE\{vdd\}"}
N -600 -30 -600 -50 {lab=VDD}
C {devices/lab_pin.sym} -600 -50 0 0 {name=p8 sig_type=std_logic lab=VDD}
N -600 30 -600 50 {lab=GND}
C {devices/gnd.sym} -600 50 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -440 0 0 0 {name=Vg0 value="\{CACE\{vdd\}*(floor(code) - 2*floor(code/2))\}"}
N -440 -30 -440 -50 {lab=G0}
C {devices/lab_pin.sym} -440 -50 0 0 {name=p9 sig_type=std_logic lab=G0}
N -440 30 -440 50 {lab=GND}
C {devices/gnd.sym} -440 50 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -320 0 0 0 {name=Vg1 value="\{CACE\{vdd\}*(floor(code/2) - 2*floor(code/4))\}"}
N -320 -30 -320 -50 {lab=G1}
C {devices/lab_pin.sym} -320 -50 0 0 {name=p10 sig_type=std_logic lab=G1}
N -320 30 -320 50 {lab=GND}
C {devices/gnd.sym} -320 50 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -200 0 0 0 {name=Vg2 value="\{CACE\{vdd\}*(floor(code/4) - 2*floor(code/8))\}"}
N -200 -30 -200 -50 {lab=G2}
C {devices/lab_pin.sym} -200 -50 0 0 {name=p11 sig_type=std_logic lab=G2}
N -200 30 -200 50 {lab=GND}
C {devices/gnd.sym} -200 50 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} -80 0 0 0 {name=Vg3 value="\{CACE\{vdd\}*(floor(code/8) - 2*floor(code/16))\}"}
N -80 -30 -80 -50 {lab=G3}
C {devices/lab_pin.sym} -80 -50 0 0 {name=p12 sig_type=std_logic lab=G3}
N -80 30 -80 50 {lab=GND}
C {devices/gnd.sym} -80 50 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 120 0 0 0 {name=Vin value="0"}
N 120 -30 120 -50 {lab=IN}
C {devices/lab_pin.sym} 120 -50 0 0 {name=p13 sig_type=std_logic lab=IN}
N 120 30 120 50 {lab=SRC}
C {devices/lab_pin.sym} 120 50 0 0 {name=p14 sig_type=std_logic lab=SRC}
C {devices/bsource.sym} 240 0 0 0 {name=Bpulse VAR=I FUNC="CACE\{anode_peak\}*(time < \{pulse_at\} ? exp(-0.5*((time - \{pulse_at\})/\{pulse_sigma\})^2) : exp(-(time - \{pulse_at\})/CACE\{pulse_decay\}))" m=1}
N 240 -30 240 -50 {lab=SRC}
C {devices/lab_pin.sym} 240 -50 0 0 {name=p15 sig_type=std_logic lab=SRC}
N 240 30 240 50 {lab=GND}
C {devices/gnd.sym} 240 50 0 0 {name=l7 lab=GND}
C {devices/capa.sym} 360 0 0 0 {name=Cin value="CACE\{cin\}"}
N 360 -30 360 -50 {lab=IN}
C {devices/lab_pin.sym} 360 -50 0 0 {name=p16 sig_type=std_logic lab=IN}
N 360 30 360 50 {lab=GND}
C {devices/gnd.sym} 360 50 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 900 0 0 0 {name=Vsense value="0"}
N 900 -30 900 -50 {lab=OUT}
C {devices/lab_pin.sym} 900 -50 0 0 {name=p17 sig_type=std_logic lab=OUT}
N 900 30 900 50 {lab=CM}
C {devices/lab_pin.sym} 900 50 0 0 {name=p18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 1020 0 0 0 {name=Vcm value="CACE\{vout_cm\}"}
N 1020 -30 1020 -50 {lab=CM}
C {devices/lab_pin.sym} 1020 -50 0 0 {name=p19 sig_type=std_logic lab=CM}
N 1020 30 1020 50 {lab=GND}
C {devices/gnd.sym} 1020 50 0 0 {name=l9 lab=GND}
C {devices/code_shown.sym} -640 380 0 0 {name=control only_toplevel=false value="
* Bin each device on its finger width W/nf, as in the extracted netlist.
* On KLU, dynamic gmin stepping carried a net to some 1e154 V in the ac deck
* at tt, code 11, of the CI run at 33bc0bb, where the square in the
* res_xhigh_po model overflows into an ngspice error that voids the run. The
* sparse solver converges from the run's own guesses without gmin stepping,
* at about 2.6 times the time of KLU with gmin stepping for this deck.
.option wnflag=1 sparse
.param code = 0

* Gaussian rise to the peak at pulse_at, exponential decay after it. The
* Gaussian's 10 to 90 % rise is sigma (sqrt(2 ln 10) - sqrt(2 ln 10/9)).
.param pulse_at = 50n
.param pulse_sigma = \{CACE\{pulse_rise\}/(sqrt(2*ln(10)) - sqrt(2*ln(10/9)))\}
.include CACE\{root\}/cace/op_guesses.spice
.control
set num_threads=1
.include CACE\{root\}/cace/op_prime.spice

* The code moves by alter on the pin sources, which keeps the parsed
* circuit: a reset would read the extracted netlist again for every code.
let supply = @vdd[dc]
save i(vin) i(vsense)
set op_blocks = ( x1 )
set op_ports = ( in out g0 g1 g2 g3 vdd )
set op_tran
set op_sweep = ( 0.5n 120n )

* the delays live in the const plot, which destroy all keeps
setplot const
let delays = vector(16)
let lost = 0
let k = 0
while k < 16
  let level = supply*(k - 2*floor(k/2))
  alter vg0 dc = $&level
  let level = supply*(floor(k/2) - 2*floor(k/4))
  alter vg1 dc = $&level
  let level = supply*(floor(k/4) - 2*floor(k/8))
  alter vg2 dc = $&level
  let level = supply*(floor(k/8) - 2*floor(k/16))
  alter vg3 dc = $&level
.include CACE\{root\}/benches/op_check.spice
  set error = failed
  set delay = failed
  if $op_valid > 0
    let t = time
    let n = length(t)

* rest at 10 ns, where the input is below 1e-9 of its peak
    let rest = 0
    while t[rest] < 10e-9
      let rest = rest + 1
    end
    let ein = i(vin) - i(vin)[rest]
    let eout = i(vsense) - i(vsense)[rest]

* input (w = 0) and output (w = 1): peak and the 50 % point of the rise
    let peaks = vector(2)
    let edges = vector(2)
    let found = 1
    let w = 0
    while w < 2
      if w = 0
        let wave = ein
      else
        let wave = eout
      end

* samples ahead of rest do not count
      let s = 0
      while s < rest
        let wave[s] = 0
        let s = s + 1
      end
      let top = vecmax(wave)
      let m = rest
      while wave[m] < top
        let m = m + 1
      end

* vertex of the parabola through the greatest sample and its neighbours
      let peak = top
      if m > 0 & m < n - 1
        let d01 = (wave[m] - wave[m-1])/(t[m] - t[m-1])
        let d12 = (wave[m+1] - wave[m])/(t[m+1] - t[m])
        let curve = (d12 - d01)/(t[m+1] - t[m-1])
        if curve < 0
          let at = (t[m-1] + t[m])/2 - d01/(2*curve)
          let peak = wave[m-1] + d01*(at - t[m-1]) + curve*(at - t[m-1])*(at - t[m])
        end
      end
      let peaks[w] = peak

* first rise through half the peak after rest, interpolated
      if peak > 0
        let half = peak/2
        let j = rest + 1
        while wave[j] < half
          let j = j + 1
        end
        let part = (half - wave[j-1])/(wave[j] - wave[j-1])
        let edges[w] = t[j-1] + part*(t[j] - t[j-1])
      else
        let found = 0
      end
      let w = w + 1
    end

    if found = 1
      let ratio = 100*((peaks[1]/peaks[0])/((8 + k)/16) - 1)
      let lag = (edges[1] - edges[0])*1e9
      set error = $&ratio
      set delay = $&lag
      let delays[k] = lag
    else
      let lost = lost + 1
    end
  else
    let lost = lost + 1
  end
  echo peak_gain_err_pct = $error
  echo $error >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  echo delay_ns = $delay
  echo \\\"\\\\\\\"\\\\\\\"\\\" $delay >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  destroy all
  let k = k + 1
end

* a failed code leaves the spread undefined, a failed measure
set spread = failed
if lost = 0
  let width = vecmax(delays) - vecmin(delays)
  set spread = $&width
end
echo delay_spread_ns = $spread
echo \\\"\\\\\\\"\\\\\\\"\\\" \\\"\\\\\\\"\\\\\\\"\\\" $spread >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
C {devices/code_shown.sym} -640 -400 0 0 {name=cace only_toplevel=false value="* Result lines mark an empty column of CACE\{filename\}_CACE\{N\}.data with escaped quotes, as echo drops bare ones.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/sim/nodeset.spice
.temp CACE\{temperature\}"}
