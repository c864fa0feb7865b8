* one_device_floor.spice   one booster device, every other element ideal
* ==============================================================================
* The common-source booster (nfet_01v8_lvt, W = 900 um, L = 0.5 um) is the only
* noisy element. M1 is a noiseless transconductor, the load and the sink are
* ideal current sources, so the integrated noise is the booster's alone.
.param ib = 280u
.param iq = 50u

cin   in  0   10p
iin   in  0   dc 0 ac 1

xb    x   in  0   0   sky130_fd_pr__nfet_01v8_lvt W=900 L=0.5 nf=90
il    vdd x   {ib}
vdd   vdd 0   1.35
rz    x   xz  3k  noisy=0
cz    xz  0   0.5p

gm1   d1  in  x   in  1.1m
imb   in  0   {iq}
vd1   vdd d1  0.4
hout  no  0   vd1 1

.noise v(no) iin dec 200 1k 100meg
.end
