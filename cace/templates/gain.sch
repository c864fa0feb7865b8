v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* gain.sch   DC current gain, step and law, every code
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
C {devices/isource.sym} 240 0 0 0 {name=Iin value="dc 0"}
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
* On KLU the plain Newton run fails at about half of the code changes of the
* extracted block, and a failed run can carry a net to some 1e154 V, where
* the square in the res_xhigh_po model overflows into an ngspice error that
* voids the run. The sparse solver converges from the run's own guesses, and
* its points agree from code to code: on KLU the steps of the codes that fell
* to gmin stepping moved dnl by up to 0.04 LSB (design notes, section 8.5).
.option wnflag=1 sparse
.param code = 0
.include CACE\{root\}/cace/op_guesses.spice
.control
set num_threads=1
.include CACE\{root\}/cace/op_prime.spice

* The code moves by alter on the pin sources, which keeps the parsed
* circuit: a reset would read the extracted netlist again for every code.
let supply = @vdd[dc]

* Each gain is the chord between two operating points, at +1 uA and -1 uA.
* A code with a point that the operating-point check cannot bring within the
* rails has no gain, and its figures print failed.
save i(vsense) i(vin)
set op_blocks = ( x1 )
set op_ports = ( in out g0 g1 g2 g3 vdd )
setplot const
let gains = vector(16)
let valid = vector(16)
let ends = vector(4)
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
  let valid[k] = 1
  let side = 0
  foreach current 1u -1u
    alter iin dc = $current
.include CACE\{root\}/benches/op_check.spice
    if $op_valid > 0
      let const.ends[2*side] = i(vsense)
      let const.ends[2*side + 1] = i(vin)
    else
      echo no operating point within the rails: code $&k at $current
      let const.valid[k] = 0
    end
    destroy all
    let side = side + 1
  end
  if valid[k] > 0
    let gains[k] = (ends[0] - ends[2])/(ends[1] - ends[3])
  end
  let k = k + 1
end

* a code without a gain, or no step at all, leaves dnl undefined, a failed measure
set ends_ok = 0
set lsb_ok = 0
if valid[0] > 0
  if valid[15] > 0
    set ends_ok = 1
    let lsb = (gains[15] - gains[0])/15
    if abs(lsb) > 0
      set lsb_ok = 1
    end
  end
end
let k = 1
while k < 16
  set step = failed
  if $lsb_ok > 0
    if valid[k] > 0
      if valid[k-1] > 0
        let dnl = (gains[k] - gains[k-1])/lsb - 1
        set step = $&dnl
      end
    end
  end
  echo dnl_lsb = $step
  echo $step >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let k = k + 1
end

set ratio = failed
if $ends_ok > 0
  let ratio = lsb/0.0625
  set ratio = $&ratio
end
echo lsb_ratio = $ratio
echo \\\"\\\\\\\"\\\\\\\"\\\" $ratio >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data

let k = 0
while k < 16
  set error = failed
  if valid[k] > 0
    let deviation = 100*(gains[k]/((8 + k)/16) - 1)
    set error = $&deviation
  end
  echo gain_err_pct = $error
  echo \\\"\\\\\\\"\\\\\\\"\\\" \\\"\\\\\\\"\\\\\\\"\\\" $error >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  let k = k + 1
end
.endc
"}
C {devices/code_shown.sym} -640 -400 0 0 {name=cace only_toplevel=false value="* Result lines mark an empty column of CACE\{filename\}_CACE\{N\}.data with escaped quotes, as echo drops bare ones.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/sim/nodeset.spice
.temp CACE\{temperature\}"}
