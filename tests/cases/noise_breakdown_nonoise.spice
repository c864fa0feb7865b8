* noise_breakdown_nonoise.spice   a candidate deck without a .noise card
Iin IN 0 dc 0 ac 1
Ra IN 0 1k
.end
