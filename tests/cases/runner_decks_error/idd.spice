* idd stand-in that reads a source the circuit lacks
.option wnflag=1
Vdd VDD 0 {vdd}
Rload VDD 0 10k
.control
let k = 0
while k < 16
  op
  let idd = -i(vmissing)*1e6
  echo idd_ua = $&idd
  echo iout_q_ua = 0
  destroy all
  let k = k + 1
end
.endc
.end
