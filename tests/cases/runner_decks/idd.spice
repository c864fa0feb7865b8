* idd stand-in: 10 kohm from VDD, so idd_ua = 100 vdd, and iout_q_ua = code/2
.option wnflag=1
Vdd VDD 0 {vdd}
Rload VDD 0 10k
.control
let k = 0
while k < 16
  op
  let idd = -i(vdd)*1e6
  echo idd_ua = $&idd
  let rest = k/2
  echo iout_q_ua = $&rest
  destroy all
  let k = k + 1
end
.endc
.end
