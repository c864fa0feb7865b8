* headroom.spice   node voltages and device headroom at rest and at 20 uA
* ==============================================================================
* Not a specification bench: the figures are printed for the design notes only.
.option wnflag=1
.param ia = 0

vdd   vdd 0 {vdd}
vg0   g0  0 {vdd}
vg1   g1  0 {vdd}
vg2   g2  0 {vdd}
vg3   g3  0 {vdd}
x1  in out g0 g1 g2 g3 vdd 0 anode_preamp
ianode in 0 dc {ia}
vsense out vcm 0
vcm   vcm 0 0.5

.control
set num_threads=1

* rest, then the 20 uA anode peak
foreach current 0 20e-6
  alterparam ia = $current
  reset
  op
  let v_in    = v(in)
  let v_gm1   = v(x1.gm1)
  let v_d1    = v(x1.d1)
  let v_x     = v(x1.x)
  let v_s     = v(x1.s)
  let v_vc    = v(x1.vc)
  let v_vref  = v(x1.vref)
  let vds_m1  = v(x1.d1) - v(in)
  let vgs_m1  = v(x1.gm1) - v(in)
  let vsd_pa  = v(x1.s) - v(x1.x)
  let vsd_pr  = v(x1.s) - v(x1.dr)
  let vsd_ci  = v(x1.pi) - v(x1.d1)
  let vsd_pi  = v(vdd) - v(x1.pi)
  let vsd_pb  = v(vdd) - v(x1.pb)
  let vsd_mf  = v(vdd) - v(x1.gm1)
  let vsd_mt  = v(vdd) - v(x1.s)
  let iout_ua = 1e6 * i(vsense)
  print v_in v_gm1 v_d1 v_x v_s v_vc v_vref vds_m1 vgs_m1 vsd_pa vsd_pr vsd_ci vsd_pi vsd_pb vsd_mf vsd_mt iout_ua
end
.endc
.end
