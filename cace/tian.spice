* ==============================================================================
* tian.spice   phase margin of the loop by Tian's two injections
* ==============================================================================
* Tian, Visvanathan, Hantgan and Kundert, Striving for small-signal stability.
* Vtian is the series source (tian_y minus tian_x) and Itian the shunt source
* into tian_x, both placed in x1 by benches/loop.tcl. The current plot must
* hold run 1 over tian_sweep (Vtian at AC magnitude 1, every other AC source
* at 0). Where the cubics through the four points one point earlier and one
* later read the phase more than 0.05 deg apart, both runs are repeated over
* 11 linear points across the first fall through 0 dB, so a resonance between
* two coarse points cannot bend the cubic. margin stays failed when the gain
* never falls through 0 dB from above or the phase there is above 0 deg.
* The round counter is a string, since a vector stays in the plot that made
* it and each ac makes a new plot.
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

* cubics one point earlier and later within 0.05 deg: the coarse read stands
  if $tian_round = 0
    let tian_read = cross_read
    let tian_spread = 0
    foreach tian_shift -1 1
      set cross_shift = $tian_shift
.include CACE{root}/cace/crossing.spice
      let tian_gap = abs(cross_read - tian_read)
      if tian_gap > tian_spread
        let tian_spread = tian_gap
      end
    end
    unset cross_shift
    let cross_read = tian_read
    if tian_spread < 0.05
      break
    end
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
