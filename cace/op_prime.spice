* ==============================================================================
* op_prime.spice   the run's own operating point as the guesses of later ones
* ==============================================================================
* From the fixed guesses, plain Newton fails on the extracted revision-3
* block at every corner, and gmin stepping then takes 300 to 600 iterations
* for each operating point, against about 25 to 35 from guesses near the
* point. This file runs first in a deck, before the bench alters anything:
* it solves the deck's own state (code 0 at rest, as the deck gives it) once
* and, where IN and every guessed net of x1 lie within 0.3 V beyond ground
* and vdd, sets each ns_<net> parameter of cace/op_guesses.spice to that
* net's voltage and resets the circuit, so that every later operating point
* of the run starts from them. A reset keeps the mismatch of the run's sample. Where a guessed
* net lies off the rails, the guesses stay as the file gives them and the
* run goes on. A guess fixes no voltage: every point is still solved and
* checked by benches/op_check.spice.
* This first point goes straight to dynamic gmin stepping (option noopiter):
* from the fixed guesses the plain Newton run failed at four of the five
* corners on the sparse solver (the ac deck of the CI run at 2cb2f6c), and a
* failed run can carry a net to some 1e154 V, where the square in the
* res_xhigh_po model overflows; ngspice prints that as an error, which voids
* the run. Later points are solved as benches/op_check.spice says.
set op_guess_cell = ( nrs x xz d1 vbnf vbl vbb vg dl dt vr pi pb vk kb vc vbp vbn su )
option noopiter
op
option noopiter=0
set op_guess_plot = $curplot
let op_guess_high = v(vdd) + 0.3
let op_guess_off = 0
let op_volts = v(in)
if (op_volts > op_guess_high) | (op_volts < -0.3)
  let op_guess_off = op_guess_off + 1
end
foreach op_net $op_guess_cell
  let op_volts = 1e9
  let op_volts = v(x1.{$op_net})
  if (op_volts > op_guess_high) | (op_volts < -0.3)
    let op_guess_off = op_guess_off + 1
  end
end
if op_guess_off = 0
  let op_volts = v(in)
  alterparam ns_in = $&op_volts
  foreach op_net $op_guess_cell
    let op_volts = v(x1.{$op_net})
    alterparam ns_{$op_net} = $&op_volts
  end
  destroy $op_guess_plot
  reset
  echo primed the guesses of the run from its own operating point
else
  destroy $op_guess_plot
  echo kept the fixed guesses: the first operating point is off the rails
end
