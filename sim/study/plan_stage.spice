* plan_stage.spice   input stage of the plan, with ideal bias currents
* ==============================================================================
* One common-source booster at IN, M1 with its body at VSS, a PMOS diode with a
* bleed at D1 and the base leg with its cancel sink, at code 0. The bias currents
* are ideal and their gate lines are held by 10 pF, so only the stage's own
* devices are noisy. Supply 1.35 V.
.param ib = 150u
.param iq = 50u
.param irest = 8u

vdd   vdd 0   1.35
cin   in  0   10p
iin   in  0   dc 0 ac 1

* booster and its load
xb    x   in  0   0   sky130_fd_pr__nfet_01v8_lvt W=600 L=0.5 nf=80
ilr   pl  0   {ib/10}
xlr   pl  pl  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4
xl    x   pl  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=160 L=2 nf=40
cpl   pl  vdd 10p
rz    x   xz  3k
cz    xz  0   0.5p

* input device and sink
xm1   d1  x   in  0   sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=4
ibr   vdd nb  {iq/5}
xbr   nb  nb  0   0   sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
xmb   in  nb  0   0   sky130_fd_pr__nfet_01v8 W=20 L=2 nf=5
cnb   nb  0   10p

* mirror diode, bleed, base leg and cancel sink
xpd   d1  d1  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=16
iblr  pb  0   {(iq-irest)/10}
xpbr  pb  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1
xpbl  d1  pb  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=10
cpb   pb  vdd 10p
xleg  out d1  vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=8
ikr   vdd nk  {irest/2}
xkr   nk  nk  0   0   sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
xk    out nk  0   0   sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1
cnk   nk  0   10p
vsense out cm 0
vcm   cm  0   0.35
hout  no  0   vsense 1

.noise v(no) iin dec 200 1k 100meg
.end
