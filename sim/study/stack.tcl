#!/usr/bin/env tclsh
# ==============================================================================
# stack.tcl   booster stack of the plan from the gm/ID tables
# ==============================================================================
package require Tcl 8.6
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sizing lookup.tcl]

# corner, table, supply
set corners {
    ss_lv_cold ss_m40 1.35
    ss_lv_hot  ss_85  1.35
    tt         tt_27  1.50
    ff_hv_cold ff_m40 1.65
    ff_hv_hot  ff_85  1.65
}

# booster and M1 at gm/ID 20, load at gm/ID 8
set gm_id_fast 20
set gm_id_load 8

puts [format "%-11s %8s %8s %12s %8s %8s" corner VGS_B VGS_M1 VSD_sat,L VDD margin]
foreach {corner table vdd} $corners {
    set nfet [lookup::table nfet_01v8_lvt $table]
    set pfet [lookup::table pfet_01v8_lvt $table]
    set booster [dict get [lookup::at $nfet -l 0.5 -vds 0.4 -vsb 0 -by gm_id $gm_id_fast] vgs]

    # M1's source is IN, at the booster's VGS; the grid ends at VSB 0.6 V.
    set vsb [expr {min($booster, 0.6)}]
    set m1 [dict get [lookup::at $nfet -l 0.35 -vds 0.2 -vsb $vsb -by gm_id $gm_id_fast] vgs]
    set load [dict get [lookup::at $pfet -l 2 -vds 0.2 -vsb 0 -by gm_id $gm_id_load] vdsat]
    set margin [expr {$vdd - $booster - $m1 - $load - 0.05}]
    puts [format "%-11s %8.3f %8.3f %12.3f %8.2f %+8.3f" $corner $booster $m1 $load $vdd $margin]
}
