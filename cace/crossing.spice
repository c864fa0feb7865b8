* ==============================================================================
* crossing.spice   first fall through a level, on a cubic
* ==============================================================================
* cross_wave falls through cross_level between two points of cross_scale. The
* cubic through the four points around them, two each side where the sweep
* has them, places the crossing by bisection, and cross_read is the cubic
* through cross_other at that place. On the extracted block at tt, code 0, the
* phase margin read on 10 points a decade was 45.2329 deg against 45.2338 deg
* on 40. A resonance between two points bends the cubic: the stand-in of
* tests loop-1.3 and loop-1.4 read 131 and 133 deg against 114.6 and 116.2 deg
* from the stand-in's own loop gain, so cace/tian.spice can sweep the two
* points around the fall again.
* cross_j is the index of the first point at or below the level. Where
* cross_shift is set, the four points start that many points later.
* cross_found is 0 when cross_wave starts at or below the level or never
* reaches it, or the sweep has fewer than four points.
set cross_found = 0
let cross_n = length(cross_wave)
let cross_j = 1
while cross_j < cross_n
  if cross_wave[cross_j] <= cross_level
    break
  end
  let cross_j = cross_j + 1
end
if (cross_j < cross_n) & (cross_n >= 4)
  if cross_wave[0] > cross_level
    let cross_first = cross_j - 2
    if $?cross_shift
      let cross_first = cross_first + $cross_shift
    end
    if cross_first < 0
      let cross_first = 0
    end
    if cross_first > cross_n - 4
      let cross_first = cross_n - 4
    end
    let cross_x0 = cross_scale[cross_first]
    let cross_x1 = cross_scale[cross_first + 1]
    let cross_x2 = cross_scale[cross_first + 2]
    let cross_x3 = cross_scale[cross_first + 3]
    let cross_w0 = 1/((cross_x0 - cross_x1)*(cross_x0 - cross_x2)*(cross_x0 - cross_x3))
    let cross_w1 = 1/((cross_x1 - cross_x0)*(cross_x1 - cross_x2)*(cross_x1 - cross_x3))
    let cross_w2 = 1/((cross_x2 - cross_x0)*(cross_x2 - cross_x1)*(cross_x2 - cross_x3))
    let cross_w3 = 1/((cross_x3 - cross_x0)*(cross_x3 - cross_x1)*(cross_x3 - cross_x2))
    let cross_y0 = cross_wave[cross_first]*cross_w0
    let cross_y1 = cross_wave[cross_first + 1]*cross_w1
    let cross_y2 = cross_wave[cross_first + 2]*cross_w2
    let cross_y3 = cross_wave[cross_first + 3]*cross_w3
    let cross_low = cross_scale[cross_j - 1]
    let cross_high = cross_scale[cross_j]
    let cross_step = 0
    while cross_step < 40
      let cross_at = (cross_low + cross_high)/2
      let cross_d0 = cross_at - cross_x0
      let cross_d1 = cross_at - cross_x1
      let cross_d2 = cross_at - cross_x2
      let cross_d3 = cross_at - cross_x3
      let cross_value = cross_y0*cross_d1*cross_d2*cross_d3 + cross_y1*cross_d0*cross_d2*cross_d3 + cross_y2*cross_d0*cross_d1*cross_d3 + cross_y3*cross_d0*cross_d1*cross_d2
      if cross_value > cross_level
        let cross_low = cross_at
      else
        let cross_high = cross_at
      end
      let cross_step = cross_step + 1
    end
    let cross_at = (cross_low + cross_high)/2
    let cross_d0 = cross_at - cross_x0
    let cross_d1 = cross_at - cross_x1
    let cross_d2 = cross_at - cross_x2
    let cross_d3 = cross_at - cross_x3
    let cross_read = cross_other[cross_first]*cross_w0*cross_d1*cross_d2*cross_d3 + cross_other[cross_first + 1]*cross_w1*cross_d0*cross_d2*cross_d3 + cross_other[cross_first + 2]*cross_w2*cross_d0*cross_d1*cross_d3 + cross_other[cross_first + 3]*cross_w3*cross_d0*cross_d1*cross_d2
    set cross_found = 1
  end
end
