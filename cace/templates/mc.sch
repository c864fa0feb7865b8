v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* mc.sch   one mismatch sample: zin, bw, dnl and the loop margin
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
C {devices/isource.sym} 240 0 0 0 {name=Iin value="dc 0 ac 1"}
N 240 -30 240 -50 {lab=SRC}
C {devices/lab_pin.sym} 240 -50 0 0 {name=p15 sig_type=std_logic lab=SRC}
N 240 30 240 50 {lab=GND}
C {devices/gnd.sym} 240 50 0 0 {name=l7 lab=GND}
C {devices/capa.sym} 360 0 0 0 {name=Cin value="CACE\{cin\}"}
N 360 -30 360 -50 {lab=SRC}
C {devices/lab_pin.sym} 360 -50 0 0 {name=p16 sig_type=std_logic lab=SRC}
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
* keepopinfo writes the operating point of each ac sweep into a plot of its
* own, which the operating-point check reads.
* On KLU the plain Newton run fails at about half of the code changes of the
* extracted block, and a failed run can carry a net to some 1e154 V, where
* the square in the res_xhigh_po model overflows into an ngspice error that
* voids the run. The sparse solver converges from the run's own guesses;
* sample 1 at ss_lv_cold took 57 s on it against 33 s on KLU, eight runs at
* a time on this machine.
.option wnflag=1 keepopinfo sparse
.param code = 0
.param tian_v = 0
.param tian_i = 0

* limits that ok is judged against, from the locked specification
.param zin_max = CACE\{limit_zin_max\}
.param bw_min  = CACE\{limit_bw_min\}
.param dnl_min = CACE\{limit_dnl_min\}
.param dnl_max = CACE\{limit_dnl_max\}
.include CACE\{root\}/cace/op_guesses.spice
.control
set num_threads=1
.include CACE\{root\}/cace/op_prime.spice

* One sample, so the code moves by alter on the pin sources and the drawn
* mismatch stays. Cin sits ahead of Vin, so i(vin) is the block's own
* current and i(vsense) the output for the 1 A source: one sweep of 10 points
* a decade gives the gain at 1 kHz, zin at 10 MHz and bw on the cubic of
* cace/crossing.spice. benches/loop.tcl places the Tian probe in the cell
* and judges ok.
let supply = @vdd[dc]
save v(in) i(vin) i(vsense) v(x1.tian_x) v(x1.tian_y) i(v.x1.vtian)
set op_blocks = ( x1 )
set op_ports = ( in out g0 g1 g2 g3 vdd )
set op_ac
setplot const
let gains = vector(16)
let valid = vector(16)
let k = 0
while k < 17
  let code = k
  if k = 16
    let code = 0
  end
  let level = supply*(code - 2*floor(code/2))
  alter vg0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vg1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vg2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vg3 dc = $&level
  alter @iin[acmag] = 1
  alter @v.x1.vtian[acmag] = 0
  alter @i.x1.itian[acmag] = 0
  if k = 16
    set op_sweep = ( lin 1 1k 1k )
  else
    set op_sweep = ( dec 10 1k 1g )
  end
.include CACE\{root\}/benches/op_check.spice

* the code revisited at the end must give the same gain
  if k = 16
    set repeat = failed
    if $op_valid > 0
      if valid[0] > 0
        let gain = real(i(vsense)/i(vin))
        let drift = 1e6*(gain/const.gains[0] - 1)
        set repeat = $&drift
      end
    end
    echo repeat_gain_diff_ppm = $repeat
    destroy all
    break
  end

  set impedance = failed
  set bandwidth = failed
  if $op_valid > 0
    let gain = real(i(vsense)/i(vin))
    let const.gains[k] = gain[0]
    let const.valid[k] = 1

    let freq = real(frequency)
    let n = length(freq)
    let j = 0
    let near = 0
    while j < n
      if abs(freq[j] - 10e6) < abs(freq[near] - 10e6)
        let near = j
      end
      let j = j + 1
    end
    if abs(freq[near]/10e6 - 1) < 1e-6
      let zin = mag(v(in)[near]/i(vin)[near])
      set impedance = $&zin
    end

* first fall below -3 dB
    let cross_scale = log10(freq)
    let cross_wave = db(i(vsense))
    let cross_wave = cross_wave - cross_wave[0]
    let cross_other = cross_scale
    let cross_level = -3
.include CACE\{root\}/cace/crossing.spice
    if $cross_found > 0
      let edge = 10^cross_at/1e6
      set bandwidth = $&edge
    end
  end
  echo zin_ohm = $impedance
  echo bw_mhz = $bandwidth
  destroy all

* Tian's two injections at codes 0 and 15, with the anode source quiet
  if (k = 0) | (k = 15)
    set margin = failed
    if $op_valid > 0
      alter @iin[acmag] = 0
      alter @v.x1.vtian[acmag] = 1
      alter @i.x1.itian[acmag] = 0
      set tian_sweep = ( dec 10 10k 2g )
      ac $tian_sweep
.include CACE\{root\}/cace/tian.spice
    else
      echo no operating point within the rails: code $&k pass 0
    end
    echo pm_deg = $margin
    destroy all
  end
  let k = k + 1
end

* a code without a gain, or no step at all, leaves dnl undefined, a failed measure
set lsb_ok = 0
if (valid[0] > 0) & (valid[15] > 0)
  let lsb = (gains[15] - gains[0])/15
  if abs(lsb) > 0
    set lsb_ok = 1
  end
end
let k = 1
while k < 16
  set step = failed
  if $lsb_ok > 0
    if (valid[k] > 0) & (valid[k-1] > 0)
      let dnl = (gains[k] - gains[k-1])/lsb - 1
      set step = $&dnl
    end
  end
  echo dnl_lsb = $step
  let k = k + 1
end
.endc
"}
