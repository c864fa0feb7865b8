* ==============================================================================
* op_check.spice   operating point against the rails, with retries
* ==============================================================================
* Newton can settle this block where no chip can sit. The res_xhigh_po model of
* the bias filters turns negative beyond about 250 V and admits solutions with
* a filter node at megavolts, which gmin stepping reached at code 2, +1 uA,
* ss_lv_cold of the gain bench in a sign-off run on another host.
*
* This check runs the bench's analysis, and every net of each cell in
* op_blocks and every net in op_ports must lie within 0.3 V beyond ground and
* the supply net vdd at its operating point. One flag names the analysis,
* with its arguments in op_sweep, and where it records the point:
*   none set   op, whose plot is the point
*   op_ac      ac under option keepopinfo, which writes the point into the
*              plot ahead of the sweep
*   op_tran    tran from an operating point, its first sample
*   op_last    tran from uic, its last sample; nothing is solved again
* An alias would not serve here: ngspice expands aliases when it reads a
* loop, not when it runs a line.
* A point off the rails is solved again from the start: by dynamic gmin
* stepping without the plain Newton run first, then by spice3 gmin stepping
* in 30 steps, then by source stepping. op_valid is 1 once a point within the
* rails is reached, with the analysis's plot current, and 0 when the fourth
* attempt is still off them, and the bench then prints failed for the figures
* of that point. The options of the attempt that reached the point stay set
* until the next check, so a later analysis at the same point solves it the
* same way.
* A bench that sets op_gmin_first starts at the second attempt, so no plain
* Newton run is made. On KLU that run fails at about half of the code changes
* of the extracted block, and a failed run can carry a net to some 1e154 V,
* where the square in the res_xhigh_po model overflows; ngspice prints that
* as an error, which voids the run (the ac bench at tt in the CI run at
* 882015a, on the CI's host). Gmin stepping on KLU reached the same overflow
* (the ac bench at tt, code 11, in the CI run at 33bc0bb), so only the
* position bench, whose eight blocks solve more slowly on the sparse
* solver, keeps KLU and the flag. A bench on the sparse solver, where
* the plain run converges from the run's own guesses, leaves it unset.
* The first check adds these nets to the saved vectors, and the bench saves
* its own, since every lookup in a plot of the whole extracted netlist is
* slow.
* A net that the netlist lacks keeps the sentinel 1e9, off the rails, and the
* ngspice error of the missing vector voids the run.
set op_cell_nets = ( @cell_nets@ )
if $?op_saved = 0
  foreach op_net $op_ports
    save {$op_net}
  end
  foreach op_block $op_blocks
    foreach op_net $op_cell_nets
      save {$op_block}.{$op_net}
    end
  end
  set op_saved
end
set op_low = -0.3
set op_valid = 0
set op_try = 0
set op_attempts = 4
if $?op_last
  set op_attempts = 1
else
  if $?op_gmin_first
    set op_try = 1
  end
end
option noopiter=0
option gminsteps=1
while $op_try < $op_attempts
  if $op_try = 1
    option noopiter
  end
  if $op_try = 2
    option gminsteps=30
  end
  if $op_try = 3
    option gminsteps=0
  end
  if $?op_ac
    ac $op_sweep
  else
    if $?op_tran
      tran $op_sweep
    else
      if $?op_last
        tran $op_sweep
      else
        op
      end
    end
  end
  set op_result = $curplot
  set op_index = ""
  if $?op_ac
    setplot previous
  end
  if $?op_tran
    set op_index = "[0]"
  end
  if $?op_last
    let op_at = length(v({$op_ports[1]})) - 1
    set op_index = "[op_at]"
  end
  let op_high = v(vdd)$op_index + 0.3
  let op_off = 0
  foreach op_net $op_ports
    let op_volts = 1e9
    let op_volts = v({$op_net})$op_index
    if (op_volts > op_high) | (op_volts < $op_low)
      let op_off = op_off + 1
    end
  end
  foreach op_block $op_blocks
    foreach op_net $op_cell_nets
      let op_volts = 1e9
      let op_volts = v({$op_block}.{$op_net})$op_index
      if (op_volts > op_high) | (op_volts < $op_low)
        let op_off = op_off + 1
      end
    end
  end
  set op_missed = "$&op_off"
  set op_point = $curplot
  setplot $op_result
  let op_count = $op_try + 1
  set op_try = "$&op_count"
  if $op_missed = 0
    set op_valid = 1
    break
  end
  echo off the rails: $op_missed nets in attempt $op_try of $op_attempts
  if $op_try < $op_attempts
    if $?op_ac
      destroy $op_point
    end
    destroy $op_result
  end
end
