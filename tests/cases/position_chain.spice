* ==============================================================================
* position_chain.spice   bare charge-division chain at a 10 ps step
* ==============================================================================
* Ideal current sources on the chain of the position bench, read by the
* greatest sample of each end current.
.param chain_r = 6.6k
.param chain_c = 60f
.param sigma   = {10n/(sqrt(2*ln(10)) - sqrt(2*ln(10/9)))}
.param decay   = 50n
.param at      = 100n
.param node    = 1

Vend_a  ENDA  0     0
Rchain1 ENDA  N1    {chain_r}
Rchain2 N1    N2    {chain_r}
Rchain3 N2    N3    {chain_r}
Rchain4 N3    N4    {chain_r}
Rchain5 N4    N5    {chain_r}
Rchain6 N5    N6    {chain_r}
Rchain7 N6    N7    {chain_r}
Rchain8 N7    N8    {chain_r}
Rchain9 N8    ENDB  {chain_r}
Vend_b  ENDB  0     0
Cnode1  N1    0     {chain_c}
Cnode2  N2    0     {chain_c}
Cnode3  N3    0     {chain_c}
Cnode4  N4    0     {chain_c}
Cnode5  N5    0     {chain_c}
Cnode6  N6    0     {chain_c}
Cnode7  N7    0     {chain_c}
Cnode8  N8    0     {chain_c}

* one pulse of 15 uA on the chosen node, the output of code 8 for 20 uA
Bpulse1 0 N1 I = (abs(node - 1) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse2 0 N2 I = (abs(node - 2) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse3 0 N3 I = (abs(node - 3) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse4 0 N4 I = (abs(node - 4) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse5 0 N5 I = (abs(node - 5) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse6 0 N6 I = (abs(node - 6) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse7 0 N7 I = (abs(node - 7) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))
Bpulse8 0 N8 I = (abs(node - 8) < 0.5)*15u*(time < at ? exp(-0.5*((time - at)/sigma)^2) : exp(-(time - at)/decay))

.control
set num_threads=1
let k = 1
while k <= 8
  alterparam node = $&k
  reset
  tran 10p 400n 0 10p
  let top_a = vecmax(i(vend_a))
  let top_b = vecmax(i(vend_b))
  let offset = ((top_a - top_b)/(top_a + top_b) - (9 - 2*k)/9)/(2/9)*100
  echo err_pct_pitch = $&offset
  destroy all
  let k = k + 1
end
.endc
.end
