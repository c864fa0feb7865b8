* ==============================================================================
* tian.spice   phase margin of the loop by Tian's two injections
* ==============================================================================
* Tian, Visvanathan, Hantgan and Kundert, Striving for small-signal stability.
* Run 1 drives the series source Vtian (tian_y minus tian_x), run 2 the
* shunt source Itian into tian_x; benches/loop.tcl places both in cell x1.
* The current plot holds run 1 over the sweep tian_sweep, with Vtian at AC
* magnitude 1 and Itian at 0, and every other AC source at 0. These lines run
* run 2 over the same sweep, and then both runs again over 11 linear points
* between the two points of tian_sweep around the first fall of the loop gain
* through 0 dB, so that a resonance between two coarse points cannot bend
* the cubic that reads the phase there. margin is the phase margin in degrees
* at the first fall, or failed when the gain starts at or below 0 dB, never
* falls through it, or the phase there is above 0 deg (positive feedback).
* The round counter is a string variable, since a vector stays in the plot
* that made it and each ac makes a new one.
set margin = failed
set tian_now = ( $tian_sweep )
set tian_round = 0
while $tian_round < 2
  if $tian_round > 0
    alter @v.x1.vtian[acmag] = 1
    alter @i.x1.itian[acmag] = 0
    ac $tian_now
  end
  let vx = v(x1.tian_x)
  let vy = v(x1.tian_y)
  set tian_voltage = $curplot
  alter @v.x1.vtian[acmag] = 0
  alter @i.x1.itian[acmag] = 1
  ac $tian_now
  let vx = {$tian_voltage}.vx
  let vy = {$tian_voltage}.vy
  let iv = -i(v.x1.vtian)

* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vx/vy from run 1 and
* Ti = (1 - iv)/iv from run 2, iv flowing from tian_x to tian_y. It is
* written without dividing by iv, which is zero at an ideal gate.
  let tloop = -(vx*(1 - iv) + iv*vy)/(vy*(1 + iv) - vx*iv)
  let cross_scale = log10(real(frequency))
  let cross_wave = db(tloop)
  let cross_other = cph(tloop)*180/pi
  let cross_level = 0
.include CACE{root}/cace/crossing.spice
  if $cross_found = 0
    break
  end
  let tian_low = 10^cross_scale[cross_j - 1]
  let tian_high = 10^cross_scale[cross_j]
  set tian_now = ( lin 11 $&tian_low $&tian_high )
  let tian_next = $tian_round + 1
  set tian_round = "$&tian_next"
end
if $cross_found > 0
  let pm = 180 + cross_read
  if pm <= 180
    set margin = $&pm
  end
end
