# ==============================================================================
# headroom.tcl   device headroom against the tables' VDSAT
# ==============================================================================
package require Tcl 8.6

namespace eval headroom {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Supply stacks: each sum of terms plus its reserve (V) is taken from VDD.
    # A term is {vgs|vds|vdsat|vth DEVICE}, magnitudes for PMOS (vsg, vsd and
    # vsd_sat are read as vgs, vds and vdsat). A vdsat or vth term needs its
    # device on the table grid at every corner, else the run fails.
    variable stacks {
        booster {
            terms   {{vgs XB} {vgs XM1} {vsd_sat XL}}
            reserve 0.05
        }
    }

    # Devices whose margin the project row binds. Each must have a VDSAT at
    # rest and at the peak, else the run fails and prints no figures.
    variable bound {XM1 XB XL XBL XPI XCI XMB XCB XC0 XC1 XC2 XC3}

    # Nets whose level is printed as a figure at rest and at the peak: the
    # input, M1's gate and drain, the mirror gate, the servo's reference and
    # the cascode line.
    variable levels {IN X D1 VG VR VC}

    variable cell   anode_preamp
    variable states {rest peak}

    # defaults, relative to the project root
    variable defaults {
        -netlist netlist/anode_preamp.spice
        -deck    sim/headroom.spice
        -limits  signoff/anode_preamp.limits.toml
        -tables  sizing/tables
    }

    # ngspice log lines that void a stand-alone run, besides spice::fatal
    variable fatal {singular matrix}

    variable usage "usage: tclsh sim/headroom.tcl ?-corner NAME? ?-rest FILE -peak FILE?\
        ?-netlist FILE? ?-deck FILE? ?-limits FILE? ?-tables DIR? ?-stacks LIST? ?-bound LIST? ?-levels LIST?"
}

source [file join $headroom::root sizing files.tcl]
source [file join $headroom::root sizing lookup.tcl]
source [file join $headroom::root sim spice.tcl]

# ==============================================================================
# Schematic netlist
# ==============================================================================

# Cards of a SPICE file with continuation lines joined, as {LINE WORDS} pairs.
proc headroom::cards {path} {
    set cards {}
    set number 0
    foreach line [split [files::slurp $path] \n] {
        incr number
        if {[string match +* $line] && [llength $cards]} {
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
            continue
        }
        lappend cards [list $number $line]
    }
    lmap card $cards {
        lassign $card number line
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        list $number [regexp -all -inline {\S+} $line]
    }
}

# Positional words and key=value parameters of one card.
proc headroom::split_card {words} {
    set positional {}
    set params {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([A-Za-z_]\w*)=(\S*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {![dict size $params]} {
            lappend positional $word
        } else {
            return -code error "a node after the parameters"
        }
    }
    list $positional $params
}

# Returns {ports {..} devices {NAME {model .. table .. sense n|p|- nodes {..} l ..}}}
proc headroom::read_netlist {path cell} {
    if {![file isfile $path]} {
        error "$path: no such netlist"
    }
    set ports {}
    set devices [dict create]
    set inside 0
    set found 0
    foreach card [cards $path] {
        lassign $card number words
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set ports [lmap port [lrange $words 2 end] {string tolower $port}]
                set inside 1
                set found 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match .* $first]} {
            continue
        }
        set name [string toupper [lindex $words 0]]
        if {[dict exists $devices $name]} {
            error "$path line $number: $name appears twice"
        }
        if {[catch {split_card $words} parts]} {
            error "$path line $number: $parts: [join $words { }]"
        }
        lassign $parts positional params
        if {[llength $positional] < 2} {
            error "$path line $number: no nodes and model: [join $words { }]"
        }
        set model [string tolower [lindex $positional end]]
        set nodes [lmap node [lrange $positional 0 end-1] {string tolower $node}]

        # MOSFETs of the kit
        if {[regexp {^sky130_fd_pr__([np])fet_\w+$} $model -> sense]} {
            if {[llength $nodes] != 4} {
                error "$path line $number: a MOSFET needs 4 nodes: [join $words { }]"
            }
            if {![dict exists $params l] || ![lookup::is_number [dict get $params l]]} {
                error "$path line $number: no numeric L: [join $words { }]"
            }
            set table [string range $model 14 end]
            if {$table ni $lookup::devices} {
                set table ""
            }
            dict set devices $name [dict create model $model table $table sense $sense \
                nodes $nodes l [expr {double([dict get $params l])}]]
            continue
        }

        # resistors, capacitors and the rest
        dict set devices $name [dict create model $model table "" sense - nodes $nodes l ""]
    }
    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {![dict size $devices]} {
        error "$path: subcircuit $cell holds no devices"
    }
    dict create ports $ports devices $devices
}

# The deck's instance of the cell: {NAME {node ...}}.
proc headroom::instance {path cell} {
    if {![file isfile $path]} {
        error "$path: no such deck"
    }
    set found {}
    foreach card [cards $path] {
        lassign $card number words
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        if {[catch {split_card $words} parts]} {
            continue
        }
        set positional [lindex $parts 0]
        if {[string equal -nocase [lindex $positional end] $cell]} {
            lappend found [list [string tolower [lindex $words 0]] \
                [lmap node [lrange $positional 0 end-1] {string tolower $node}]]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] instances of $cell, expected 1"
    }
    lindex $found 0
}

# ==============================================================================
# Operating points
# ==============================================================================

# Node voltages of an ngspice ASCII raw file holding one operating point,
# keyed by the lowercase node name (x1.d1, in).
proc headroom::voltages {path} {
    set raw [spice::read_raw $path]
    if {[dict get $raw points] != 1} {
        error "[spice::shown $path]: [dict get $raw points] points, expected one operating point"
    }
    set voltages [dict create]
    foreach name [dict get $raw names] type [dict get $raw types] {
        if {$type eq "voltage" && [regexp {^v\((.+)\)$} $name -> node]} {
            dict set voltages $node [expr {double([lindex [spice::vector $raw $name] 0])}]
        }
    }
    return $voltages
}

# Voltage of a schematic net: ports through the deck's instance, inner nets
# as INSTANCE.NET, ground as 0.
proc headroom::net_voltage {net block instance voltages origin} {
    lassign $instance name nodes
    set index [lsearch -exact [dict get $block ports] $net]
    if {$index >= 0} {
        set node [lindex $nodes $index]
    } else {
        set node $name.$net
    }
    if {$node in {0 gnd}} {
        return 0.0
    }
    if {![dict exists $voltages $node]} {
        error "$origin: no voltage of net [string toupper $net] (v($node))"
    }
    dict get $voltages $node
}

# ==============================================================================
# Corners
# ==============================================================================

# Table corner of a process and temperature (ss, -40 -> ss_m40).
proc headroom::table_corner {process temp} {
    if {![lookup::is_number $temp] || $temp != round($temp)} {
        error "temperature \"$temp\" is not a whole number of degrees"
    }
    set degrees [expr {round($temp)}]
    set name ${process}_[expr {$degrees < 0 ? "m[expr {-$degrees}]" : $degrees}]
    if {![dict exists $lookup::corners $name]} {
        error "no gm/ID tables for $process at $temp C; tables exist for\
            [join [dict keys $lookup::corners] {, }]"
    }
    return $name
}

# ==============================================================================
# Headroom of each device
# ==============================================================================

# {vds .. vgs .. vsb .. vdsat .. reason ..}; magnitudes for PMOS, and no
# vdsat where the point lies off the table grid.
proc headroom::point {device block instance voltages origin tables corner} {
    if {[dict get $device sense] eq "-"} {
        return [dict create reason "no table for [dict get $device model]"]
    }
    lassign [lmap net [dict get $device nodes] {
        net_voltage $net $block $instance $voltages $origin
    }] drain gate source bulk
    if {[dict get $device sense] eq "p"} {
        set vds [expr {$source - $drain}]
        set vgs [expr {$source - $gate}]
        set vsb [expr {$bulk - $source}]
    } else {
        set vds [expr {$drain - $source}]
        set vgs [expr {$gate - $source}]
        set vsb [expr {$source - $bulk}]
    }
    set result [dict create vds $vds vgs $vgs vsb $vsb]
    if {[dict get $device table] eq ""} {
        dict set result reason "no table for [dict get $device model]"
        return $result
    }

    # off the grid, axis by axis
    set table [lookup::table [dict get $device table] $corner $tables]
    set grid [dict get $table grid]
    set reasons {}
    foreach axis {l vds vsb vgs} value [list [dict get $device l] $vds $vsb $vgs] {
        set points [dict get $grid $axis]
        if {[catch {lookup::neighbours $axis $value $points}]} {
            lassign [dict get $lookup::axes $axis] label unit
            if {$value < [lindex $points 0]} {
                set edge "below the grid's least [lindex $points 0]"
            } else {
                set edge "above the grid's greatest [lindex $points end]"
            }
            lappend reasons "$label [format %.4g $value] $unit is $edge $unit"
        }
    }
    if {[llength $reasons]} {
        dict set result reason [join $reasons {, }]
        return $result
    }

    set row [lookup::at $table -l [dict get $device l] -vds $vds -vsb $vsb -by vgs $vgs]
    dict set result vdsat [dict get $row vdsat]
    dict set result vth   [dict get $row vth]
    dict set result margin [expr {$vds - [dict get $row vdsat]}]
    dict set result reason ""
    return $result
}

# {STATE {DEVICE POINT}} over every device and state.
proc headroom::evaluate {block instance operating tables corner} {
    variable states
    set results [dict create]
    foreach state $states {
        lassign [dict get $operating $state] origin voltages
        dict for {name device} [dict get $block devices] {
            dict set results $state $name \
                [point $device $block $instance $voltages $origin $tables $corner]
        }
    }
    return $results
}

# Supply left by one stack at one state: VDD less its terms and reserve.
proc headroom::stack_margin {name stack results state vdd} {
    set aliases {vgs vgs vsg vgs vds vds vsd vds vdsat vdsat vds_sat vdsat vsd_sat vdsat vth vth}
    foreach key {terms reserve} {
        if {![dict exists $stack $key]} {
            error "stack $name: no $key"
        }
    }
    set reserve [dict get $stack reserve]
    if {![lookup::is_number $reserve]} {
        error "stack $name: reserve \"$reserve\" is not a number"
    }
    set sum $reserve
    foreach term [dict get $stack terms] {
        if {[llength $term] != 2 || ![dict exists $aliases [lindex $term 0]]} {
            error "stack $name: unknown term \"$term\", expected {vgs|vds|vdsat|vth DEVICE}"
        }
        lassign $term kind device
        set kind [dict get $aliases $kind]
        set device [string toupper $device]
        if {![dict exists $results $state $device]} {
            error "stack $name: no device $device in the netlist"
        }
        set point [dict get $results $state $device]
        if {![dict exists $point $kind]} {
            error "stack $name: $device has no $kind at $state ([dict get $point reason])"
        }
        set sum [expr {$sum + [dict get $point $kind]}]
    }
    expr {$vdd - $sum}
}

# Least margin over the bound devices at every state: {MARGIN DEVICE STATE}.
proc headroom::least_margin {block results bound netlist} {
    variable states
    if {![llength $bound]} {
        error "no bound devices"
    }
    set least {}
    set problems {}
    foreach device $bound {
        set device [string toupper $device]
        if {![dict exists $block devices $device]} {
            lappend problems "$device is not in $netlist"
            continue
        }
        set missing {}
        foreach state $states {
            set point [dict get $results $state $device]
            if {![dict exists $point margin]} {
                dict set missing $state [dict get $point reason]
                continue
            }
            set margin [dict get $point margin]
            if {![llength $least] || $margin < [lindex $least 0]} {
                set least [list $margin $device $state]
            }
        }
        set reasons [lsort -unique [dict values $missing]]
        if {[dict size $missing] == [llength $states] && [llength $reasons] == 1} {
            lappend problems "$device has no VDSAT ([lindex $reasons 0])"
        } elseif {[dict size $missing]} {
            set parts [lmap {state reason} $missing {string cat "at $state ($reason)"}]
            lappend problems "$device has no VDSAT [join $parts { or }]"
        }
    }
    if {[llength $problems]} {
        error "no least margin of the bound devices: [join $problems {; }]"
    }
    return $least
}

# ==============================================================================
# Report
# ==============================================================================
proc headroom::figure_name {device} {
    set name [string tolower [regsub {^X} $device ""]]
    regsub -all {[^a-z0-9_]} $name _
}

proc headroom::volts {point key} {
    if {[dict exists $point $key]} {
        return [regsub {^-(0\.0+)$} [format %.4f [dict get $point $key]] {\1}]
    }
    return -
}

proc headroom::report {block results stacks vdd title} {
    variable states
    set lines [list $title ""]

    # device table
    set columns {device table L}
    foreach state $states {
        lappend columns "VDS $state" "VDSAT $state" "margin $state"
    }
    set rows [list $columns]
    dict for {name device} [dict get $block devices] {
        set table [expr {[dict get $device table] ne "" ? [dict get $device table] : "-"}]
        set length [expr {[dict get $device l] ne "" ? [format %g [dict get $device l]] : "-"}]
        set row [list [regsub {^X} $name ""] $table $length]
        set notes {}
        foreach state $states {
            set point [dict get $results $state $name]
            lappend row [volts $point vds] [volts $point vdsat] [volts $point margin]
            if {[dict get $point reason] ne ""} {
                lappend notes "$state: [dict get $point reason]"
            }
        }
        set reasons [lsort -unique [lmap note $notes {regsub {^\w+: } $note ""}]]
        if {[llength $notes] == [llength $states] && [llength $reasons] == 1} {
            set notes $reasons
        }
        lappend row [join $notes {; }]
        lappend rows $row
    }
    set widths {}
    foreach index [lsearch -all [lindex $rows 0] *] {
        lappend widths [tcl::mathfunc::max {*}[lmap row $rows {string length [lindex $row $index]}]]
    }
    foreach row $rows {
        set cells [lmap cell [lrange $row 0 [llength $widths]-1] width $widths {format %-*s $width $cell}]
        lappend lines [string trimright "[join $cells {  }]  [lindex $row [llength $widths]]"]
    }
    lappend lines "" "PMOS values are magnitudes (VSD, VSG, VBS). A device with a note has no VDSAT."

    # stacks
    if {[dict size $stacks]} {
        lappend lines "" "stack against VDD [format %.4g $vdd] V"
        dict for {name stack} $stacks {
            set terms [lmap term [dict get $stack terms] {
                string cat [lindex $term 0] " " [regsub -nocase {^X} [lindex $term 1] ""]
            }]
            set text "[join $terms { + }] + [dict get $stack reserve] V"
            set margins [lmap state $states {
                string cat $state " " [format %.4f [stack_margin $name $stack $results $state $vdd]]
            }]
            lappend lines "  $name: $text, left [join $margins {, }]"
        }
    }
    join $lines \n
}

# Bound devices and the device and state that set the least margin.
proc headroom::least_report {bound least} {
    lassign $least margin device state
    set names [lmap name $bound {regsub -nocase {^X} $name ""}]
    join [list "bound devices [join $names {, }]" \
        "least margin [format %.4f $margin] V, [regsub {^X} $device ""] at $state"] \n
}

proc headroom::figures {block results stacks vdd least} {
    variable states
    set lines {}
    set figures [dict create]
    dict for {name device} [dict get $block devices] {
        set figure [figure_name $name]
        if {[dict exists $figures $figure]} {
            error "$name and [dict get $figures $figure] share the figure name $figure"
        }
        dict set figures $figure $name
    }
    foreach state $states {
        dict for {name device} [dict get $block devices] {
            set point [dict get $results $state $name]
            if {![dict exists $point vdsat]} {
                continue
            }
            set figure [figure_name $name]
            foreach key {vds vdsat margin} {
                lappend lines [format "%s_%s_%s = %.9g" $key $figure $state [dict get $point $key]]
            }
        }
    }
    foreach state $states {
        dict for {name stack} $stacks {
            lappend lines [format "stack_margin_%s_%s = %.9g" $name $state \
                [stack_margin $name $stack $results $state $vdd]]
        }
    }
    lappend lines [format "least_margin_v = %.9g" [lindex $least 0]]
    join $lines \n
}

# ==============================================================================
# Stand-alone run on the schematic
# ==============================================================================
proc headroom::simulate {name corner netlist deck} {
    variable root
    variable fatal
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "missing model library $library"
    }
    set folder [file join $root build headroom $name]
    file delete -force $folder
    file mkdir $folder
    files::spit [file join $folder .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

    # The kit's process section carries nominal resistors and capacitors, so
    # a res/cap corner of the limits file is not applied here.
    set body [lrange [split [files::slurp $deck] \n] 1 end]
    set body [lsearch -all -inline -not -regexp $body {(?i)^\s*\.end\s*$}]
    set lines [list "* headroom at $name, stand-alone run of [file tail $deck]" \
        ".lib $library [dict get $corner process]" \
        ".option wnflag=1" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        [string trimright [files::slurp [file join $root sim nodeset.spice]]] \
        [string trimright [files::slurp $netlist]] \
        {*}$body ".end"]
    set spice [file join $folder run.spice]
    files::spit $spice [join $lines \n]\n

    # ngspice writes its raw files into the working folder.
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.spice > $log 2>@1} message]
    cd $here
    spice::check_run $log $status $message $fatal
    return $folder
}

# ==============================================================================
# Main
# ==============================================================================
proc headroom::main {arguments} {
    variable root
    variable defaults
    variable cell
    variable stacks
    variable bound
    variable usage

    variable levels

    set options [dict create -stacks $stacks -bound $bound -levels $levels]
    dict for {key value} $defaults {
        dict set options $key [file join $root $value]
    }
    if {[llength $arguments] % 2} {
        return -code error -errorcode USAGE $usage
    }
    foreach {key value} $arguments {
        if {$key ni {-corner -rest -peak -netlist -deck -limits -tables -stacks -bound -levels}} {
            return -code error -errorcode USAGE "unknown option $key; $usage"
        }
        dict set options $key $value
    }
    if {[dict exists $options -rest] != [dict exists $options -peak]} {
        return -code error -errorcode USAGE "-rest and -peak go together; $usage"
    }

    # corner: the limits file's, or signoff's
    if {[dict exists $options -corner]} {
        set name [dict get $options -corner]
        set corner [spice::corner [dict get $options -limits] $name]
    } else {
        foreach key {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD} {
            if {![info exists ::env($key)]} {
                return -code error -errorcode USAGE "$key is not set and no -corner is given; $usage"
            }
        }
        set name $::env(SIGNOFF_CORNER)
        set corner [dict create process $::env(SIGNOFF_PROCESS) vdd $::env(SIGNOFF_VDD) \
            temp $::env(SIGNOFF_TEMP)]
    }
    if {[catch {dict size [dict get $options -stacks]}]} {
        error "stacks \"[dict get $options -stacks]\" are not pairs of a name and {terms .. reserve ..}"
    }
    set process [dict get $corner process]
    set temp    [dict get $corner temp]
    set vdd     [dict get $corner vdd]
    if {![lookup::is_number $vdd]} {
        error "vdd \"$vdd\" is not a number"
    }
    set tables [table_corner $process $temp]

    set block [read_netlist [dict get $options -netlist] $cell]
    set instance [instance [dict get $options -deck] $cell]
    lassign $instance instance_name nodes
    if {[llength $nodes] != [llength [dict get $block ports]]} {
        error "[dict get $options -deck]: $instance_name has [llength $nodes] nodes,\
            $cell has [llength [dict get $block ports]] ports"
    }

    # operating points: given files, signoff's run folder, or a run here
    if {[dict exists $options -rest]} {
        set rest [dict get $options -rest]
        set peak [dict get $options -peak]
    } else {
        if {[dict exists $options -corner]} {
            set folder [simulate $name $corner [dict get $options -netlist] [dict get $options -deck]]
        } elseif {[info exists ::env(SIGNOFF_DIR)]} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            return -code error -errorcode USAGE "SIGNOFF_DIR is not set; $usage"
        }
        set rest [file join $folder headroom_rest.raw]
        set peak [file join $folder headroom_peak.raw]
    }
    set operating [dict create rest [list $rest [voltages $rest]] peak [list $peak [voltages $peak]]]

    set results [evaluate $block $instance $operating [dict get $options -tables] $tables]
    set title "headroom of $cell at $name ($process, $vdd V, $temp C), tables $tables"
    set table [report $block $results [dict get $options -stacks] $vdd $title]

    # The table is printed before a bound device fails, so that the failing
    # points can be read, but no figure is printed.
    set bound [dict get $options -bound]
    if {[catch {least_margin $block $results $bound [dict get $options -netlist]} least]} {
        puts $table
        error $least
    }
    set levels [level_figures $block $instance $operating [dict get $options -levels]]
    puts [join [list $table "" [least_report $bound $least] "" \
        [figures $block $results [dict get $options -stacks] $vdd $least] {*}$levels] \n]
}

# Net levels as figure lines, level_NET_STATE_v; a net that the operating
# point does not hold fails the run.
proc headroom::level_figures {block instance operating nets} {
    variable states
    set lines {}
    foreach state $states {
        lassign [dict get $operating $state] origin voltages
        foreach net $nets {
            set value [net_voltage [string tolower $net] $block $instance $voltages $origin]
            lappend lines [format "level_%s_%s_v = %.9g" [string tolower $net] $state $value]
        }
    }
    return $lines
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $::argv} message options]} {
        puts stderr "headroom: $message"
        exit [expr {[dict get $options -errorcode] eq "USAGE" ? 2 : 1}]
    }
}
