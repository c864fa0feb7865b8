* noise_breakdown_badsource.spice   a .noise card that names a source not in the deck
Iin IN 0 dc 0 ac 1
Ra IN 0 1k
.noise v(in) inone dec 10 1k 100meg
.end
