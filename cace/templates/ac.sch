v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ac.sch   current gain bandwidth and peaking, every code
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
* keepopinfo writes the operating point of each ac sweep into a plot of its
* own, which the operating-point check reads.
* On KLU, dynamic gmin stepping carried a net to some 1e154 V at code 11 at
* tt in the CI run at 33bc0bb, where the square in the res_xhigh_po model
* overflows into an ngspice error that voids the run. The sparse solver
* converges from the run's own guesses without gmin stepping.
.option wnflag=1 keepopinfo sparse
.param code = 0
.include CACE\{root\}/cace/op_guesses.spice
.control
set num_threads=1
.include CACE\{root\}/cace/op_prime.spice

* The code moves by alter on the pin sources, which keeps the parsed
* circuit: a reset would read the extracted netlist again for every code.
let supply = @vdd[dc]
save i(vsense) i(vin)
set op_blocks = ( x1 )
set op_ports = ( in out g0 g1 g2 g3 vdd )
set op_ac
set op_sweep = ( dec 50 1k 1g )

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
  set bandwidth = failed
  set peaking = failed
  if $op_valid > 0
    let freq = real(frequency)
    let rel = db(i(vsense)/i(vin))
    let rel = rel - rel[0]

* first fall below -3 dB, interpolated in log frequency
    let n = length(rel)
    let j = 1
    while j < n
      if rel[j] <= -3
        let m = j - 1
        let part = (-3 - rel[m])/(rel[j] - rel[m])
        let edge = 10^(log10(freq[m]) + part*(log10(freq[j]) - log10(freq[m])))/1e6
        set bandwidth = $&edge
        break
      end
      let j = j + 1
    end

* rel[0] is 0, so the peak is never below 0 dB
    let peak = vecmax(rel)
    set peaking = $&peak
  end
  echo bw_mhz = $bandwidth
  echo $bandwidth >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  echo peaking_db = $peaking
  echo \\\"\\\\\\\"\\\\\\\"\\\" $peaking >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  destroy all
  let k = k + 1
end
.endc
"}
C {devices/code_shown.sym} -640 -400 0 0 {name=cace only_toplevel=false value="* Result lines mark an empty column of CACE\{filename\}_CACE\{N\}.data with escaped quotes, as echo drops bare ones.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{root\}/sim/nodeset.spice
.temp CACE\{temperature\}"}
