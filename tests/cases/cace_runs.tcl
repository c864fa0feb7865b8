#!/usr/bin/env tclsh
# ==============================================================================
# cace_runs.tcl   stand-in for a CACE run of the idd parameters
# ==============================================================================
set runs [lindex $argv [expr {[lsearch -exact $argv --run-path] + 1}]]

# CACE runs in the project folder
set root [pwd]

# idd_ua = 100 vdd and iout_q_ua = code/2, as the runner's idd stand-in deck
foreach {parameter corner temperature vdd} {idd_tt tt 27 1.5 idd_ss_lv ss -40 1.35} {
    set folder [file join $runs RUN_test parameters $parameter run_0]
    file mkdir $folder
    set channel [open [file join $folder conditions.yaml] w]
    puts $channel "DUT_path: $root/build/cace/netlist/schematic/anode_preamp.spice"
    puts $channel "corner: $corner\ntemperature: '$temperature'\nvdd: '$vdd'"
    close $channel
    set log [open [file join $folder ngspice_stdout.out] w]
    set data [open [file join $folder idd_0.data] w]
    for {set code 0} {$code < 16} {incr code} {
        puts $log "idd_ua = [expr {100 * $vdd}]"
        puts $data [expr {100 * $vdd}]
        puts $log "iout_q_ua = [expr {$code / 2.0}]"
        puts $data "\"\" [expr {$code / 2.0}]"
    }
    close $log
    close $data
}
puts "INFO     Done with CACE simulations and evaluations"
puts "                 CACE Summary for anode_preamp"
puts " Parameter  Tool     Result  Status"
puts " Idd (uA)   ngspice  idd_ua  Pass"
puts "\[10:00:00\] INFO     Path \"documentation\" not set in datasheet."
exit 0
