# ==============================================================================
# predict.tcl   tool prediction of gm, gain and bandwidth
# ==============================================================================
package require Tcl 8.6
package require csv

namespace eval predict {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Acceptance B
    variable tolerance 0.20

    # MOSFETs of the block model; those with tables are judged
    variable mosfets {
        sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__pfet_01v8_lvt
        sky130_fd_pr__nfet_01v8     sky130_fd_pr__pfet_01v8
        sky130_fd_pr__nfet_05v0_nvt
    }
    variable tabled {}

    # poly resistor sheet resistance (ohm/sq) by kind; the cell name gives the width
    variable sheet
    array set sheet {high 325.0 xhigh 2000.0}

    # Under this drain current a device is taken as off
    variable off_current 1e-9

    # Operating-point values read for each MOSFET
    variable quantities {id gm gds gmbs vds vgs vbs cgg cgs cgd cdd cgso cgdo cgbo}

    # Bench conditions
    variable cin        10e-12
    variable zin_hz     10e6
    variable gain_hz    1e3
    variable sweep_from 1e6
    variable sweep_to   1e9
}

source [file join $predict::here files.tcl]
source [file join $predict::here lookup.tcl]
source [file join $predict::here linear.tcl]

# tabled devices by kit model
namespace eval predict {
    foreach device $lookup::devices {
        dict set tabled sky130_fd_pr__$device $device
    }
    unset device
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Returns {ports {..} devices {NAME {kind mos|res model M nodes {..} l L w W nf NF} ...}}
proc predict::read_netlist {path} {
    variable mosfets
    set text [files::slurp $path]
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set devices {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        if {![string match x* $first]} {
            error "$path line $number is not a kit device: $line"
        }
        set params {}
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$model eq "" && [dict size $params] == 0} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$model in $mosfets} {
            if {[llength $nodes] != 4} {
                error "$path line $number: a MOSFET needs 4 nodes: $line"
            }
            foreach key {l w nf} {
                if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
                    error "$path line $number: no numeric $key: $line"
                }
            }
            dict set devices $first [dict create kind mos model $model nodes $nodes \
                l [dict get $params l] w [dict get $params w] nf [dict get $params nf]]
        } elseif {[regexp {^sky130_fd_pr__res_(x?high)_po_([0-9])p([0-9]+)$} $model -> kind units decimals]} {
            if {[llength $nodes] != 3 || ![dict exists $params l]} {
                error "$path line $number: a resistor needs 3 nodes and l: $line"
            }
            dict set devices $first [dict create kind res model $model nodes $nodes \
                l [dict get $params l] w $units.$decimals sheet $kind]
        } else {
            error "$path line $number has a model the block model does not know: $model"
        }
    }
    if {![llength $ports] || ![dict size $devices]} {
        error "$path holds no subcircuit with devices"
    }
    return [dict create ports $ports devices $devices]
}

# ------------------------------------------------------------------------------
# Operating point (ngspice, tt)
# ------------------------------------------------------------------------------
proc predict::vector {name model quantity} {
    return "@m.x1.$name.m$model\[$quantity\]"
}

proc predict::op_deck {netlist block codes} {
    variable quantities
    variable root
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "missing model library $library"
    }
    set lines [list "* operating point of anode_preamp for the tool's prediction" \
        ".lib $library tt" ".option wnflag=1" ".temp 27" ".param vdd=1.5" ".param code=0" \
        [string trimright [files::slurp $netlist]] \
        [string trimright [files::slurp [file join $root sim nodeset.spice]]] \
        "x1 IN OUT G0 G1 G2 G3 VDD 0 anode_preamp" \
        "Vdd VDD 0 {vdd}"]
    for {set bit 0} {$bit < 4} {incr bit} {
        set weight [expr {1 << $bit}]
        lappend lines "Vg$bit G$bit 0 {vdd*(floor(code/$weight) - 2*floor(code/[expr {2 * $weight}]))}"
    }
    lappend lines "Iin IN 0 dc 0" "Vsense OUT CM 0" "Vcm CM 0 0.5" ".control"
    foreach code $codes {
        lappend lines "alterparam code = $code" "reset" "op"
        dict for {name device} [dict get $block devices] {
            if {[dict get $device kind] ne "mos"} {
                continue
            }
            set model [dict get $device model]
            set values {}
            foreach quantity $quantities {
                lappend values "\$&[vector $name $model $quantity]"
            }
            lappend lines "echo op $code $name [join $values { }]"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Returns {CODE {DEVICE {id .. gm .. ...}}}
proc predict::operating_points {netlist block codes folder} {
    variable quantities
    file mkdir $folder
    files::spit [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    set deck [file join $folder op.spice]
    files::spit $deck [op_deck $netlist $block $codes]
    set log [file join $folder op.log]
    set notes [file join $folder op.err]
    set ::env(SPICE_USERINIT_DIR) $folder
    # ngspice's notes on stderr would cut into the echoed lines
    if {[catch {exec stdbuf -oL ngspice -b $deck > $log 2> $notes} message]} {
        error "ngspice failed on $deck ($message), see $log"
    }
    read_points [files::slurp $notes] {} {} $notes
    return [read_points [files::slurp $log] $block $codes $log]
}

proc predict::read_points {text block codes source} {
    variable quantities
    foreach line [split $text \n] {
        if {[regexp {(?i)^\s*error|no such vector|simulation\(s\) aborted|singular matrix|timestep too small} $line]} {
            error "ngspice: [string trim $line] (see $source)"
        }
    }
    set points {}
    foreach line [split $text \n] {
        if {![string match "op *" $line]} {
            continue
        }
        set words [lrange $line 1 end]
        if {[llength $words] != [llength $quantities] + 2} {
            error "unparsed operating-point line in $source: $line"
        }
        set values [lassign $words code name]
        foreach quantity $quantities value $values {
            if {![string is double -strict $value]} {
                error "$name $quantity is not a number in $source: $line"
            }
            dict set points $code $name $quantity $value
        }
    }
    foreach code $codes {
        dict for {name device} [dict get $block devices] {
            if {[dict get $device kind] eq "mos" && ![dict exists $points $code $name]} {
                error "no operating point of $name at code $code in $source"
            }
        }
    }
    return $points
}

# ------------------------------------------------------------------------------
# Small-signal values of one device
# ------------------------------------------------------------------------------

# From the tables where the device lies in them, else from ngspice's own
# values with the reason. Returns {source table|ngspice reason TEXT gm .. gds
# .. gmb .. cgs .. cgd .. cgb .. cdb ..}.
proc predict::device_values {device point {folder ""}} {
    variable tabled
    variable off_current
    set model [dict get $device model]
    set id [expr {abs([dict get $point id])}]
    set reason ""
    if {![dict exists $tabled $model]} {
        set reason "no table for [string range $model 14 end]"
    } elseif {$id < $off_current} {
        set reason "off"
    } else {
        set arguments [list [dict get $tabled $model] tt]
        if {$folder ne ""} {
            lappend arguments $folder
        }
        set w [dict get $device w]
        set vsb [expr {-[dict get $point vbs]}]
        set failed [catch {
            set table [lookup::table {*}$arguments]
            lookup::at $table -l [dict get $device l] -vds [expr {abs([dict get $point vds])}] \
                -vsb $vsb -by id_w [expr {$id / $w}]
        } row]
        if {$failed} {
            set reason $row
        }
    }
    # BSIM4 reports the intrinsic capacitances alone, so the overlaps are
    # added as the tables add them.
    if {$reason ne ""} {
        set cgs [expr {[dict get $point cgso] - [dict get $point cgs]}]
        set cgd [expr {[dict get $point cgdo] - [dict get $point cgd]}]
        set cgg [expr {[dict get $point cgg] + [dict get $point cgso] + [dict get $point cgdo] \
            + [dict get $point cgbo]}]
        return [dict create source ngspice reason $reason \
            gm [dict get $point gm] gds [dict get $point gds] gmb [dict get $point gmbs] \
            cgs $cgs cgd $cgd cgb [expr {$cgg - $cgs - $cgd}] \
            cdb [expr {[dict get $point cdd] + [dict get $point cgdo] - $cgd}]]
    }
    set w [dict get $device w]
    set gm [expr {[dict get $row gm_id] * $id}]
    set cgs [expr {[dict get $row cgs_w] * $w}]
    set cgd [expr {[dict get $row cgd_w] * $w}]
    return [dict create source table reason "" \
        gm $gm gds [expr {$gm / [dict get $row gm_gds]}] gmb [expr {[dict get $row gmb_id] * $id}] \
        cgs $cgs cgd $cgd cgb [expr {[dict get $row cgg_w] * $w - $cgs - $cgd}] \
        cdb [expr {[dict get $row cdd_w] * $w - $cgd}]]
}

# ------------------------------------------------------------------------------
# Wiring capacitance
# ------------------------------------------------------------------------------

# Wiring capacitors of the extracted netlist, lumped between schematic nets.
# Magic names each piece NET__..., so the prefix gives the net. The wire
# resistances are taken as shorts. Returns {{NET NET} FARADS ...}.
proc predict::wiring {path block} {
    set nets {}
    dict for {name device} [dict get $block devices] {
        foreach node [dict get $device nodes] {
            dict set nets [string tolower $node] $node
        }
    }
    foreach port [dict get $block ports] {
        dict set nets [string tolower $port] $port
    }
    set lumped {}
    set number 0
    foreach line [split [files::slurp $path] \n] {
        incr number
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
            error "$path line $number: unparsed capacitor: $line"
        }
        set pair {}
        foreach node [lrange $words 1 2] {
            set key [string tolower [lindex [split [string map {__ \x01} $node] \x01] 0]]
            if {![dict exists $nets $key]} {
                error "$path line $number: $node belongs to no schematic net"
            }
            lappend pair [dict get $nets $key]
        }
        if {[lindex $pair 0] eq [lindex $pair 1]} {
            continue
        }
        set pair [lsort $pair]
        if {![dict exists $lumped $pair]} {
            dict set lumped $pair 0.0
        }
        dict set lumped $pair [expr {[dict get $lumped $pair] + [lindex $words 3]}]
    }
    if {![dict size $lumped]} {
        error "$path holds no wiring capacitor"
    }
    return $lumped
}

# ------------------------------------------------------------------------------
# Block model
# ------------------------------------------------------------------------------

# The bench holds VSS, VDD, the code pins and OUT at AC ground and drives IN.
proc predict::block_network {block values {cin 0} {wires {}}} {
    variable sheet
    set ports [dict get $block ports]
    lassign $ports in out g0 g1 g2 g3 vdd vss
    set network [linear::network [list $out $g0 $g1 $g2 $g3 $vdd $vss]]
    dict for {name device} [dict get $block devices] {
        set nodes [dict get $device nodes]
        if {[dict get $device kind] eq "res"} {
            lassign $nodes a b
            set ohms [expr {$sheet([dict get $device sheet]) * [dict get $device l] / [dict get $device w]}]
            linear::add network g $a $b [expr {1.0 / $ohms}]
            continue
        }
        lassign $nodes d g s b
        set v [dict get $values $name]
        linear::add network gm $d $s $g $s [dict get $v gm]
        linear::add network gm $d $s $b $s [dict get $v gmb]
        linear::add network g $d $s [dict get $v gds]
        foreach {cap x y} {cgs g s cgd g d cgb g b cdb d b} {
            linear::add network c [set $x] [set $y] [dict get $v $cap]
        }
    }
    dict for {pair farads} $wires {
        linear::add network c {*}$pair $farads
    }
    if {$cin > 0} {
        linear::add network c $in $vss $cin
    }
    linear::inject network $in 1.0
    return $network
}

proc predict::response {network frequency} {
    set block_out [lindex [dict get $network grounds] 0]
    set voltages [linear::solve $network $frequency]
    return [linear::magnitude [linear::ground_current $network $voltages $frequency $block_out]]
}

proc predict::input_impedance {network frequency in} {
    return [linear::magnitude [dict get [linear::solve $network $frequency] $in]]
}

# First -3 dB point below the low-frequency gain, as the ac bench finds it:
# a sweep at 10 points a decade, then bisection in log frequency.
proc predict::bandwidth {network} {
    variable gain_hz
    variable sweep_from
    variable sweep_to
    set reference [response $network $gain_hz]
    set edge [expr {$reference / sqrt(2.0)}]
    set low [expr {log10($sweep_from)}]
    set high [expr {log10($sweep_to)}]
    if {[response $network $sweep_from] <= $edge} {
        error "the model is already 3 dB down at $sweep_from Hz"
    }
    set previous $low
    set found 0
    for {set step 1} {$step <= round(($high - $low) * 10)} {incr step} {
        set exponent [expr {$low + $step / 10.0}]
        if {[response $network [expr {10 ** $exponent}]] <= $edge} {
            set found 1
            break
        }
        set previous $exponent
    }
    if {!$found} {
        error "the model never falls 3 dB below $sweep_to Hz"
    }
    set lower $previous
    set upper $exponent
    for {set i 0} {$i < 14} {incr i} {
        set middle [expr {($lower + $upper) / 2}]
        if {[response $network [expr {10 ** $middle}]] <= $edge} {
            set upper $middle
        } else {
            set lower $middle
        }
    }
    return [expr {10 ** (($lower + $upper) / 2)}]
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
proc predict::ratio {tool reference} {
    if {![string is double -strict $tool] || ![string is double -strict $reference]} {
        error "cannot compare $tool with $reference"
    }
    if {$reference == 0} {
        error "the reference figure is zero"
    }
    return [expr {double($tool) / $reference}]
}

proc predict::within {ratio} {
    variable tolerance
    expr {abs($ratio - 1.0) <= $tolerance + 1e-12}
}

# The entry of a {name ratio ...} list farthest from 1.
proc predict::worst {ratios} {
    set worst ""
    set distance -1.0
    foreach {name ratio} $ratios {
        set away [expr {abs($ratio - 1.0)}]
        if {$away > $distance} {
            set distance $away
            set worst [list $name $ratio]
        }
    }
    if {$worst eq ""} {
        error "no ratio to judge"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Sign-off figures
# ------------------------------------------------------------------------------

# Rows zin, bw and gain_error of one corner from signoff's values.csv, in the
# order printed (code 0 first). Returns {zin {..} bw {..} gain {..}}.
proc predict::signoff_figures {path corner} {
    if {![file isfile $path]} {
        error "missing $path: run signoff run signoff/anode_preamp.toml first"
    }
    set lines [split [string trim [files::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header [lindex $lines 0]"
    }
    set found {zin {} bw {} gain_error {}}
    foreach line [lrange $lines 1 end] {
        # A field may be quoted, as signoff quotes "ss_lv_cold, mean of 40
        # samples" for a statistic row.
        if {[regexp -all {"} $line] % 2 != 0} {
            error "$path: unparsed line $line"
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path: unparsed line $line"
        }
        lassign $fields row where value
        if {$where ne $corner || ![dict exists $found $row]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $row at $corner is not a number: $value"
        }
        dict lappend found $row $value
    }
    # The zin bench prints 16 codes at rest, then 16 at the 20 uA anode peak;
    # the model is of the rest point.
    set result {}
    foreach {row key count} {zin zin 32 bw bw 16 gain_error gain 16} {
        set values [dict get $found $row]
        if {[llength $values] != $count} {
            error "$path: $row has [llength $values] values at $corner, not $count"
        }
        dict set result $key [lrange $values 0 15]
    }
    dict set result gain [gains_from_errors [dict get $result gain]]
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
proc predict::gains_from_errors {errors} {
    if {[llength $errors] != 16} {
        error "gain_err_pct has [llength $errors] values, not 16"
    }
    set gains {}
    set code 0
    foreach error $errors {
        lappend gains [expr {(8.0 + $code) / 16.0 * (1.0 + $error / 100.0)}]
        incr code
    }
    return $gains
}

proc predict::verdict {ratio} {
    expr {[within $ratio] ? "within" : "MISSED"}
}

proc predict::main {arguments} {
    variable root
    variable cin
    variable zin_hz
    variable gain_hz
    variable tolerance
    set options [dict merge [list \
        -netlist [file join $root netlist anode_preamp.spice] \
        -signoff [file join $root build signoff anode_preamp spec values.csv] \
        -folder  [file join $root build predict] \
        -extracted [file join $root build signoff anode_preamp netlists anode_preamp.spice] \
        -tables  ""] $arguments]
    set netlist [dict get $options -netlist]
    set folder [dict get $options -folder]
    set tables [dict get $options -tables]
    set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

    set block [read_netlist $netlist]
    set signoff [signoff_figures [dict get $options -signoff] tt]
    set points [operating_points $netlist $block $codes [file join $folder op]]
    set wires [wiring [dict get $options -extracted] $block]

    source [file join $root tests run_bench.tcl]
    set schematic [dict create \
        zin  [dict get [run_bench::run zin $netlist] zin_ohm] \
        bw   [dict get [run_bench::run ac $netlist] bw_mhz] \
        gain [gains_from_errors [dict get [run_bench::run gain $netlist] gain_err_pct]]]

    # Devices at code 15, every leg on
    puts "Acceptance B, devices: the tool's gm at each device's ngspice operating point (tt, code 15)"
    puts [format "%-6s %-14s %6s %6s %10s %6s %6s %11s %11s %7s  %s" \
        device model L W "ID (uA)" VDS VSB "gm ngspice" "gm tool" ratio state]
    set device_ratios {}
    set outside {}
    set values {}
    foreach code $codes {
        dict for {name device} [dict get $block devices] {
            if {[dict get $device kind] eq "mos"} {
                dict set values $code $name \
                    [device_values $device [dict get $points $code $name] $tables]
            }
        }
    }
    dict for {name device} [dict get $block devices] {
        if {[dict get $device kind] ne "mos"} {
            continue
        }
        set point [dict get $points 15 $name]
        set value [dict get $values 15 $name]
        set model [string range [dict get $device model] 14 end]
        set line [format "%-6s %-14s %6s %6s %10.3f %6.3f %6.3f %11.4e" $name $model \
            [dict get $device l] [dict get $device w] [expr {abs([dict get $point id]) * 1e6}] \
            [expr {abs([dict get $point vds])}] [expr {-[dict get $point vbs]}] [dict get $point gm]]
        if {[dict get $value source] eq "table"} {
            set r [ratio [dict get $value gm] [dict get $point gm]]
            lappend device_ratios $name $r
            append line [format " %11.4e %7.3f  %s" [dict get $value gm] $r [verdict $r]]
        } else {
            lappend outside $name [dict get $value reason]
            append line [format " %11s %7s  not predicted: %s" - - [dict get $value reason]]
        }
        puts $line
    }

    # Block figures per code
    puts ""
    puts "Acceptance B, block: the tool's small-signal model against ngspice (tt)"
    puts "zin at 10 MHz (ohm), DC gain (A/A), bandwidth with 10 pF (MHz); ratio = tool / sign-off (extracted)"
    puts [format "%4s | %8s %8s %8s %6s | %7s %7s %7s %6s | %7s %7s %7s %6s" code \
        tool schem signoff ratio tool schem signoff ratio tool schem signoff ratio]
    set block_ratios {zin {} gain {} bw {}}
    set schematic_ratios {zin {} gain {} bw {}}
    foreach code $codes {
        set plain [block_network $block [dict get $values $code] 0 $wires]
        set loaded [block_network $block [dict get $values $code] $cin $wires]
        set figures [dict create \
            zin  [input_impedance $plain $zin_hz [lindex [dict get $block ports] 0]] \
            gain [response $plain $gain_hz] \
            bw   [expr {[bandwidth $loaded] / 1e6}]]
        set line [format %4d $code]
        foreach kind {zin gain bw} digits {1 4 1} {
            set tool [dict get $figures $kind]
            set reference [lindex [dict get $signoff $kind] $code]
            set simulated [lindex [dict get $schematic $kind] $code]
            set r [ratio $tool $reference]
            dict lappend block_ratios $kind "$kind@$code" $r
            dict lappend schematic_ratios $kind "$kind@$code" [ratio $tool $simulated]
            append line [format " | %8.${digits}f %8.${digits}f %8.${digits}f %6.3f" \
                $tool $simulated $reference $r]
        }
        puts $line
    }

    # Summary
    puts ""
    puts [format "Acceptance B summary (limit: within %.0f %%)" [expr {$tolerance * 100}]]
    set missed 0
    lassign [worst $device_ratios] name r
    set count 0
    foreach {- each} $device_ratios {
        incr count [within $each]
    }
    puts [format "  gm    %2d of %2d devices within, worst %s at %.3f" $count \
        [expr {[llength $device_ratios] / 2}] $name $r]
    if {$count * 2 != [llength $device_ratios]} {
        incr missed
    }
    foreach kind {zin gain bw} {
        set ratios [dict get $block_ratios $kind]
        set count 0
        foreach {- each} $ratios {
            incr count [within $each]
        }
        lassign [worst $ratios] name r
        lassign [worst [dict get $schematic_ratios $kind]] sname sr
        puts [format "  %-5s %2d of 16 codes within, worst %s at %.3f against sign-off (%s at %.3f against the schematic)" \
            $kind $count $name $r $sname $sr]
        if {$count != 16} {
            incr missed
        }
    }
    puts [format "  %d devices not predicted (outside the tables or off):" [expr {[llength $outside] / 2}]]
    foreach {name reason} $outside {
        puts "    $name: $reason"
    }
    puts [expr {$missed ? "Acceptance B: $missed of 4 figure kinds missed" : "Acceptance B: all figures within"}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {predict::main $::argv} message]} {
        puts stderr "predict: $message"
        exit 1
    }
}
