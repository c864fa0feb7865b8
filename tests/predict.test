# ==============================================================================
# predict.test   block model solver and acceptance B arithmetic
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizing predict.tcl]

set cases [file join $root tests cases]
set pi 3.141592653589793
set scratch [file join $root build tests predict]
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ==============================================================================
# solver
# ==============================================================================

test predict-1.1 {parallel RC at its corner gives R over root 2} -body {
    set network [linear::network {0}]
    linear::add network g a 0 1e-3
    linear::add network c a 0 1e-9
    linear::inject network a 1
    set f [expr {1 / (2 * $pi * 1e-6)}]
    set z [linear::magnitude [dict get [linear::solve $network $f] a]]
    close_to $z [expr {1000 / sqrt(2)}] 1e-9
} -result 1

test predict-1.2 {common gate: zin is 1/(gm+gds) and the current passes to the drain} -body {
    set network [linear::network {0 OUT}]
    linear::add network gm OUT IN 0 IN 1e-3
    linear::add network g OUT IN 1e-5
    linear::add network g IN 0 1e-6
    linear::inject network IN 1
    set voltages [linear::solve $network 1e3]
    set zin [linear::magnitude [dict get $voltages IN]]
    set out [lindex [linear::ground_current $network $voltages 1e3 OUT] 0]
    list [close_to $zin [expr {1 / (1e-3 + 1e-5 + 1e-6)}] 1e-9] \
        [close_to $out [expr {1.01e-3 / (1.01e-3 + 1e-6)}] 1e-9]
} -result {1 1}

test predict-1.3 {a node with no path to a ground fails} -body {
    set network [linear::network {0}]
    linear::add network g a 0 1e-3
    linear::add network c b c 1e-12
    linear::inject network a 1
    linear::solve $network 0
} -returnCodes error -result {singular network: a node has no path to a ground}

test predict-1.4 {an element with a value that is not a number fails} -body {
    set network [linear::network {0}]
    linear::add network g a 0 {1 mS}
} -returnCodes error -result {element value is not a number: g a 0 {1 mS}}

test predict-1.5 {an unknown element kind fails} -body {
    set network [linear::network {0}]
    linear::add network l a 0 1e-9
} -returnCodes error -result {element not understood: l a 0 1e-9}

test predict-1.6 {the sense current is only read at a ground} -body {
    set network [linear::network {0}]
    linear::add network g a 0 1e-3
    linear::inject network a 1
    linear::ground_current $network [linear::solve $network 1] 1 a
} -returnCodes error -result {a is not a ground, so no sense current flows into it}

# ==============================================================================
# bandwidth
# ==============================================================================

# 1 A into IN, 10 pF at IN, 1 mS from IN into the grounded output: a single
# pole at g/(2 pi C) = 15.915 MHz.
proc one_pole {} {
    set network [linear::network {OUT 0}]
    linear::add network g IN OUT 1e-3
    linear::add network c IN 0 10e-12
    linear::inject network IN 1
    return $network
}

test predict-2.1 {one pole: the -3 dB point is g/(2 pi C)} -body {
    set f [predict::bandwidth [one_pole]]
    list [close_to $f [expr {1e-3 / (2 * $pi * 10e-12)}] 1e-3] [format %.2f [expr {$f / 1e6}]]
} -result {1 15.92}

test predict-2.2 {a response that never falls 3 dB below 1 GHz fails} -body {
    set network [linear::network {OUT 0}]
    linear::add network g IN OUT 1e-3
    linear::add network c IN 0 1e-18
    linear::inject network IN 1
    predict::bandwidth $network
} -returnCodes error -result {the model never falls 3 dB below 1e9 Hz}

test predict-2.3 {a response already down at the sweep start fails} -body {
    set network [linear::network {OUT 0}]
    linear::add network g IN OUT 1e-3
    linear::add network c IN 0 1e-9
    linear::inject network IN 1
    predict::bandwidth $network
} -returnCodes error -result {the model is already 3 dB down at 1e6 Hz}

# ==============================================================================
# judging
# ==============================================================================

test predict-3.1 {a ratio just inside 20 % passes on both sides} -body {
    list [predict::within 1.1999] [predict::within 0.8001]
} -result {1 1}

test predict-3.2 {a ratio just past 20 % misses on both sides} -body {
    list [predict::within 1.2001] [predict::within 0.7999]
} -result {0 0}

test predict-3.3 {worst picks the ratio farthest from 1, whichever comes first} -body {
    list [predict::worst {a 1.05 b 0.7 c 1.2}] [predict::worst {c 1.2 b 0.7 a 1.05}]
} -result {{b 0.7} {b 0.7}}

test predict-3.4 {worst of a high and a low ratio in both orders} -body {
    list [predict::worst {a 1.31 b 0.72}] [predict::worst {b 0.72 a 1.31}]
} -result {{a 1.31} {a 1.31}}

test predict-3.5 {worst of nothing fails} -body {
    predict::worst {}
} -returnCodes error -result {no ratio to judge}

test predict-3.6 {a zero reference fails} -body {
    predict::ratio 1.0 0
} -returnCodes error -result {the reference figure is zero}

test predict-3.7 {gain from the gain error: code 8 at +2 % is 1.02} -body {
    set errors [lrepeat 16 0.0]
    lset errors 8 2.0
    lset errors 0 -4.0
    set gains [predict::gains_from_errors $errors]
    list [format %.4f [lindex $gains 0]] [format %.4f [lindex $gains 8]] [format %.4f [lindex $gains 15]]
} -result {0.4800 1.0200 1.4375}

test predict-3.8 {a gain error list that is not 16 long fails} -body {
    predict::gains_from_errors {1 2 3}
} -returnCodes error -result {gain_err_pct has 3 values, not 16}

# ==============================================================================
# sign-off figures
# ==============================================================================

test predict-4.1 {tt figures are read in code order, zin at rest only, the gain from its error} -body {
    set figures [predict::signoff_figures [file join $cases predict_values.csv] tt]
    list [lindex [dict get $figures zin] 0] [lindex [dict get $figures zin] 15] \
        [lindex [dict get $figures bw] 3] [format %.5f [lindex [dict get $figures gain] 2]]
} -result {100.0 115.0 73.5 0.63750}

test predict-4.2 {a missing values file fails} -body {
    predict::signoff_figures [file join $cases nokit.csv] tt
} -returnCodes error -match glob -result {missing *nokit.csv: run signoff run*}

test predict-4.3 {a zin row with 31 values at the corner fails} -body {
    set path [file join $scratch short.csv]
    set lines [split [string trim [files::slurp [file join $cases predict_values.csv]]] \n]
    files::spit $path [join [lreplace $lines 1 1] \n]
    predict::signoff_figures $path tt
} -returnCodes error -match glob -result {*zin has 31 values at tt, not 32}

test predict-4.4 {a value that is not a number fails} -body {
    set path [file join $scratch garbled.csv]
    set lines [split [string trim [files::slurp [file join $cases predict_values.csv]]] \n]
    files::spit $path [join [lreplace $lines 2 2 zin,tt,1O1.0,ohm,layout] \n]
    predict::signoff_figures $path tt
} -returnCodes error -match glob -result {*zin at tt is not a number: 1O1.0}

test predict-4.5 {an unexpected header fails} -body {
    set path [file join $scratch header.csv]
    files::spit $path "figure,value\nzin,1\n"
    predict::signoff_figures $path tt
} -returnCodes error -match glob -result {*unexpected header figure,value}

test predict-4.6 {a statistic row with a quoted where field is read past at tt} -body {
    set path [file join $scratch quoted.csv]
    set lines [split [string trim [files::slurp [file join $cases predict_values.csv]]] \n]
    set quoted {mc_yield,"ss_lv_cold, mean of 40 samples",0.0,,layout}
    files::spit $path [join [linsert $lines 1 $quoted] \n]
    set figures [predict::signoff_figures $path tt]
    list [lindex [dict get $figures zin] 0] [llength [dict get $figures bw]]
} -result {100.0 16}

test predict-4.7 {a quoted field left open fails} -body {
    set path [file join $scratch open_quote.csv]
    set lines [split [string trim [files::slurp [file join $cases predict_values.csv]]] \n]
    files::spit $path [join [linsert $lines 1 {mc_yield,"ss_lv_cold, mean of 40 samples,0.0,,layout}] \n]
    predict::signoff_figures $path tt
} -returnCodes error -match glob -result {*unparsed line mc_yield,"ss_lv_cold*}

# ==============================================================================
# netlist and operating points
# ==============================================================================

test predict-5.0 {a resistor's width and kind come from its cell name, and an unknown cell fails} -body {
    set path [file join $scratch widths.spice]
    files::spit $path ".subckt cell A B VSS\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_1p41 L=2.82 mult=1\nXR2 B VSS VSS sky130_fd_pr__res_high_po_0p35 L=0.7 mult=1\n.ends\n"
    set block [predict::read_netlist $path]
    set wrong [file join $scratch wide.spice]
    files::spit $wrong ".subckt cell A B VSS\nXR1 A B VSS sky130_fd_pr__res_xhigh_po_wide L=2.82 mult=1\n.ends\n"
    list [dict get $block devices xr1 w] [dict get $block devices xr2 w] [dict get $block devices xr2 sheet] \
        [catch {predict::read_netlist $wrong} message] [string match {*model the block model does not know*} $message]
} -result {1.41 0.35 high 1 1}

test predict-5.1 {the landed netlist is read with its ports and every device} -body {
    set block [predict::read_netlist [file join $root netlist anode_preamp.spice]]
    list [dict get $block ports] [dict size [dict get $block devices]] \
        [dict get $block devices xm1 nodes] [dict get $block devices xm1 w]
} -result {{IN OUT G0 G1 G2 G3 VDD VSS} 89 {D1 X IN VSS} 76.1}

test predict-5.2 {an element that is not a kit device fails} -body {
    set path [file join $scratch ideal.spice]
    files::spit $path ".subckt top A B\nR1 A B 1k\n.ends\n"
    predict::read_netlist $path
} -returnCodes error -match glob -result {*line 2 is not a kit device: R1 A B 1k}

test predict-5.3 {a missing netlist fails} -body {
    predict::read_netlist [file join $cases nokit.spice]
} -returnCodes error -match glob -result {couldn't open*}

test predict-5.4 {an operating point missing a device fails} -body {
    set block [dict create ports {A} devices {xa {kind mos} xb {kind mos}}]
    predict::read_points "op 0 xa 1 2 3 4 5 6 7 8 9 10 11 12 13 14\n" $block {0} log
} -returnCodes error -result {no operating point of xb at code 0 in log}

test predict-5.5 {a garbled operating-point value fails} -body {
    set block [dict create ports {A} devices {xa {kind mos}}]
    predict::read_points "op 0 xa 1 2 3 4 5 6 7 8 9 1O 11 12 13 14\n" $block {0} log
} -returnCodes error -result {xa cgd is not a number in log: op 0 xa 1 2 3 4 5 6 7 8 9 1O 11 12 13 14}

test predict-5.6 {an ngspice error line fails} -body {
    predict::read_points "Error: no such vector @m.x1.xa\n" {} {} log
} -returnCodes error -match glob -result {ngspice: Error: no such vector*}

# ==============================================================================
# wiring capacitance
# ==============================================================================

test predict-6.1 {wiring caps add up per net pair, caps within one net drop out} -body {
    set block [predict::read_netlist [file join $cases predict_pair.spice]]
    set lumped [predict::wiring [file join $cases predict_extracted.spice] $block]
    list [dict size $lumped] [format %.3g [dict get $lumped {OUT VSS}]] \
        [format %.3g [dict get $lumped {IN OUT}]]
} -result {2 3e-15 5e-16}

test predict-6.2 {a piece that belongs to no schematic net fails} -body {
    set block [predict::read_netlist [file join $cases predict_pair.spice]]
    set path [file join $scratch stray.spice]
    files::spit $path "Cw0 nokit__a_1t0 VSS 1e-15\n"
    predict::wiring $path $block
} -returnCodes error -match glob -result {*line 1: nokit__a_1t0 belongs to no schematic net}

test predict-6.3 {a capacitor line that is not four fields fails} -body {
    set block [predict::read_netlist [file join $cases predict_pair.spice]]
    set path [file join $scratch short.spice]
    files::spit $path "Cw0 OUT VSS\n"
    predict::wiring $path $block
} -returnCodes error -match glob -result {*line 1: unparsed capacitor: Cw0 OUT VSS}

test predict-6.4 {a netlist with no wiring capacitor fails} -body {
    set block [predict::read_netlist [file join $cases predict_pair.spice]]
    predict::wiring [file join $cases predict_pair.spice] $block
} -returnCodes error -match glob -result {*holds no wiring capacitor}

# ==============================================================================
# devices judged from the tables
# ==============================================================================

# ngspice's PMOS and NMOS operating points at tt on rows of sizing/tables:
#   pfet_01v8_tt_27      L 0.5, VSG 1.2, VSD 0.4, VBS 0.3  id_w 2.0121e-06  gm_id 10.35
#   nfet_05v0_nvt_tt_27  L 0.9, VGS 0.3, VDS 0.4, VSB 0.6  id_w 1.4139e-06  gm_id 18.474
# BSIM4 gives vds and vbs in the device's own sense, so vbs is -0.3 V for the
# PMOS with its body 0.3 V above the source.
proc op_point {id vds vbs} {
    dict create id $id gm 1e-5 gds 1e-7 gmbs 1e-6 vds $vds vgs 0.5 vbs $vbs \
        cgg 1e-14 cgs -8e-15 cgd -1e-16 cdd 1e-16 cgso 1e-15 cgdo 1e-15 cgbo 0
}

test predict-7.1 {a pfet_01v8 device is judged from its table, not listed as without one} -body {
    set device {kind mos model sky130_fd_pr__pfet_01v8 nodes {D G S B} l 0.5 w 10 nf 1}
    set value [predict::device_values $device [op_point [expr {2.0121e-06 * 10}] 0.4 -0.3]]
    list [dict get $value source] [dict get $value reason] \
        [close_to [dict get $value gm] [expr {10.35 * 2.0121e-06 * 10}] 1e-9]
} -result {table {} 1}

test predict-7.2 {an nfet_05v0_nvt device at M1's VSB is judged from its table} -body {
    set device {kind mos model sky130_fd_pr__nfet_05v0_nvt nodes {D X IN VSS} l 0.9 w 5 nf 1}
    set value [predict::device_values $device [op_point [expr {1.4139e-06 * 5}] 0.4 -0.6]]
    list [dict get $value source] [dict get $value reason] \
        [close_to [dict get $value gm] [expr {18.474 * 1.4139e-06 * 5}] 1e-9]
} -result {table {} 1}

test predict-7.3 {an nfet_05v0_nvt device just past VSB 0.9 V takes ngspice's values with the reason} -body {
    set device {kind mos model sky130_fd_pr__nfet_05v0_nvt nodes {D X IN VSS} l 0.9 w 5 nf 1}
    set value [predict::device_values $device [op_point 1e-6 0.4 -0.9001]]
    list [dict get $value source] [dict get $value reason] [dict get $value gm]
} -result {ngspice {VSB 0.9001 V is above the grid's greatest VSB 0.9 V} 1e-5}

test predict-7.4 {a netlist with an nfet_05v0_nvt device is read} -body {
    set path [file join $scratch native.spice]
    files::spit $path ".subckt cell IN X D1 VSS\nXM1 D1 X IN VSS sky130_fd_pr__nfet_05v0_nvt L=0.9 W=80 nf=8 m=1\n.ends\n"
    dict get [predict::read_netlist $path] devices xm1
} -result {kind mos model sky130_fd_pr__nfet_05v0_nvt nodes {D1 X IN VSS} l 0.9 w 80 nf 8}

cleanupTests
