* noise_breakdown_control.spice   a candidate deck that runs its own control block
Iin IN 0 dc 0 ac 1
Ra IN 0 1k
.control
noise v(in) iin dec 10 1k 100meg
.endc
.end
