# ==============================================================================
# place_route.tcl   row placement and track routing for analog cells
# ==============================================================================

namespace eval place_route {

    # --------------------------------------------------------------------------
    # Rules
    # --------------------------------------------------------------------------
    # Lengths are Magic internal units of 5 nm, the kit's manufacturing grid.
    variable unit_um 0.005

    # Wells of different potential keep the n-well spacing (1.27 um) apart.
    # Devices on the substrate, or on n-wells of one net, abut so that their
    # wells merge.
    variable rule
    set rule(device_gap)      280
    set rule(well_gap)          0

    # Leads, tracks and trunks
    set rule(via1)             52
    set rule(via1_surround)     6
    set rule(stub)             56
    set rule(stub_space)       28
    set rule(via2)             56
    set rule(via2_surround)     9
    set rule(track)            80
    set rule(track_space)      60
    set rule(track_min)       160
    set rule(half_gap)         60
    set rule(channel_edge)     60
    set rule(via3)             64
    set rule(trunk)            80
    set rule(trunk_space)      60

    # The kit's generator alternates gate contacts above and below the fingers
    # under this length, where one gate bar below cannot reach them.  Such
    # devices are drawn as single-finger copies instead.
    variable interleave_length 0.26

    # Widest finger drawn (um)
    variable finger_most 8.0

    # Kit devices: kind, least length (um), least finger width (um)
    variable kit_devices
    array set kit_devices {
        sky130_fd_pr__nfet_01v8       {nmos 0.15 0.42}
        sky130_fd_pr__nfet_01v8_lvt   {nmos 0.15 0.42}
        sky130_fd_pr__nfet_05v0_nvt   {nmos 0.90 0.42}
        sky130_fd_pr__pfet_01v8       {pmos 0.15 0.42}
        sky130_fd_pr__pfet_01v8_lvt   {pmos 0.35 0.42}
    }
    variable resistor_pattern {^sky130_fd_pr__res_x?high_po_([0-9])p([0-9]+)$}

    # The kit's generator draws a resistor of L = 0.5 um, its least length,
    # with a body that fails P+poly.1a in Magic's rules.
    variable resistor_least_length 0.51

    variable terminals
    array set terminals {
        nmos {d g s b}
        pmos {d g s b}
        res  {p n b}
    }
}

# ==============================================================================
# Netlist reader
# ==============================================================================

proc place_route::tokens {line} {
    set result {}
    set current ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "'"} {
            set quoted [expr {!$quoted}]
            append current $char
        } elseif {!$quoted && [string is space $char]} {
            if {$current ne ""} {
                lappend result $current
                set current ""
            }
        } else {
            append current $char
        }
    }
    if {$quoted} {
        error "unbalanced quote"
    }
    if {$current ne ""} {
        lappend result $current
    }
    return $result
}

proc place_route::number {text what} {
    if {![string is double -strict $text]} {
        error "$what = '$text' is not a plain number in um"
    }
    return [expr {double($text)}]
}

proc place_route::count {text what} {
    if {![string is integer -strict $text] || $text < 1} {
        error "$what = '$text' is not a whole number of at least 1"
    }
    return [expr {int($text)}]
}

proc place_route::parse_device {tokens substrate} {
    variable kit_devices
    variable resistor_pattern
    variable resistor_least_length
    variable terminals

    set name [lindex $tokens 0]
    set params [dict create]
    set words {}
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $token -> key value]} {
            dict set params [string tolower $key] $value
        } elseif {[dict size $params] > 0} {
            error "'$token' follows the parameters"
        } else {
            lappend words $token
        }
    }
    if {[llength $words] < 2} {
        error "no nodes and model"
    }
    set model [lindex $words end]
    set nodes [lrange $words 0 end-1]

    if {[info exists kit_devices($model)]} {
        lassign $kit_devices($model) kind least_length least_width
    } elseif {[regexp $resistor_pattern $model -> whole fraction]} {
        set kind res
    } else {
        error "model $model is not a kit device that the generator draws"
    }
    if {[llength $nodes] != [llength $terminals($kind)]} {
        error "$model needs [llength $terminals($kind)] nodes, found [llength $nodes]"
    }

    set device [dict create name $name model $model kind $kind \
        pins [dict create] m 1 nf 1]
    foreach terminal $terminals($kind) net $nodes {
        dict set device pins $terminal $net
    }
    if {$kind ne "pmos" && [dict get $device pins b] ne $substrate} {
        error "body [dict get $device pins b] is not the substrate $substrate"
    }

    if {[dict exists $params m]} {
        dict set device m [count [dict get $params m] m]
    }
    if {[dict exists $params mult] && [count [dict get $params mult] mult] != [dict get $device m]} {
        error "mult = [dict get $params mult] differs from m = [dict get $device m]"
    }
    if {![dict exists $params l]} {
        error "no L"
    }
    dict set device l [number [dict get $params l] L]
    if {abs([dict get $device l] * 100 - round([dict get $device l] * 100)) > 1e-6} {
        error "L = [dict get $params l] is not a multiple of 0.01 um"
    }

    if {$kind eq "res"} {
        set width [expr {double("$whole.$fraction")}]
        if {[dict exists $params w] && abs([number [dict get $params w] W] - $width) > 1e-6} {
            error "W = [dict get $params w] differs from the width $width of $model"
        }
        dict set device w $width
        if {[dict get $device l] < $resistor_least_length - 1e-9} {
            error "L = [dict get $device l] is under $resistor_least_length for $model"
        }
        return $device
    }

    if {![dict exists $params w]} {
        error "no W"
    }
    dict set device w [number [dict get $params w] W]
    if {[dict exists $params nf]} {
        dict set device nf [count [dict get $params nf] nf]
    }
    if {[dict get $device l] < $least_length - 1e-9} {
        error "L = [dict get $device l] is under $least_length for $model"
    }
    set finger [expr {[dict get $device w] / [dict get $device nf]}]
    if {$finger < $least_width - 1e-9} {
        error "W/nf = [format %.3f $finger] is under $least_width"
    }

    # Magic draws a finger on a 0.01 um grid, centred on the 5 nm grid
    set drawn [expr {round($finger * 100) / 100.0}]
    if {abs($drawn - $finger) > 0.005 * $finger} {
        error "W/nf = [format %.4f $finger] is drawn as [format %.2f $drawn], more than 0.5 % off"
    }
    dict set device finger $drawn
    return $device
}

proc place_route::read_netlist {path cell {substrate VSS}} {
    if {![file readable $path]} {
        error "netlist $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Statements with their first line number
    set statements {}
    set number 0
    foreach raw [split $text "\n"] {
        incr number
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path:$number: continuation line with no statement before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
            continue
        }
        lappend statements [list $number $line]
    }

    set inside 0
    set found 0
    set ports {}
    set devices {}
    set names [dict create]
    foreach statement $statements {
        lassign $statement number line
        if {!$inside && ![regexp -nocase {^\.subckt\s} $line]} {
            continue
        }
        if {[catch {tokens $line} words]} {
            error "$path:$number: $words"
        }
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                if {$found} {
                    error "$path:$number: second .subckt $cell"
                }
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string match -nocase params:* $word] || [string first = $word] >= 0} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        set letter [string index $keyword 0]
        if {$letter eq "."} {
            error "$path:$number: '[lindex $words 0]' inside .subckt $cell is not read"
        }
        if {$letter ne "x"} {
            error "$path:$number: [lindex $words 0] is not a kit device (X instance), so it cannot be drawn"
        }
        if {[catch {parse_device $words $substrate} device]} {
            error "$path:$number: [lindex $words 0]: $device"
        }
        set name [dict get $device name]
        if {[dict exists $names $name]} {
            error "$path:$number: instance $name appears twice"
        }
        dict set names $name 1
        lappend devices $device
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    if {![llength $ports]} {
        error "$path: .subckt $cell has no ports"
    }
    if {![llength $devices]} {
        error "$path: .subckt $cell holds no device"
    }

    # Every port on some terminal
    set used [dict create]
    foreach device $devices {
        foreach net [dict values [dict get $device pins]] {
            dict set used $net 1
        }
    }
    foreach port $ports {
        if {![dict exists $used $port]} {
            error "$path: port $port of $cell reaches no device"
        }
    }
    return [dict create cell $cell ports $ports devices $devices]
}

# ==============================================================================
# Device variants
# ==============================================================================

# How a device is drawn: the kit parameters of one drawn copy and the number
# of copies.  Copies of equal parameters share one cell.  Fingers wider than
# finger_most are folded further, which LVS merges back as parallel devices.
proc place_route::drawn_form {device} {
    variable interleave_length
    variable finger_most
    set kind [dict get $device kind]
    set copies [dict get $device m]
    if {$kind eq "res"} {
        set params [dict create l [dict get $device l]]
        set key [format "%s_l%s" [dict get $device model] [dimension [dict get $device l]]]
        return [dict create key $key params $params copies $copies]
    }
    set nf [dict get $device nf]
    set finger [dict get $device finger]
    if {$finger > $finger_most + 1e-9} {
        set fold [expr {int(ceil($finger / $finger_most - 1e-9))}]
        set finger [expr {round($finger / $fold * 100) / 100.0}]
        set nf [expr {$nf * $fold}]
    }
    if {$nf > 1 && [dict get $device l] < $interleave_length} {
        set copies [expr {$copies * $nf}]
        set nf 1
    }
    set params [dict create w [format %.2f $finger] l [dict get $device l] nf $nf]
    set key [format "%s_w%s_l%s_nf%d" [dict get $device model] [dimension $finger] \
        [dimension [dict get $device l]] $nf]
    return [dict create key $key params $params copies $copies]
}

proc place_route::dimension {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [string map {. p} $text]
}

# ==============================================================================
# Placement table
# ==============================================================================

# Each row lists instance names, NAME for all its copies or NAME:k for the
# next k copies.  Returns rows of {NAME copy} units.
proc place_route::expand_rows {table copies} {
    set next [dict create]
    set rows {}
    set number 0
    foreach row $table {
        incr number
        if {![llength $row]} {
            error "placement row $number is empty"
        }
        set units {}
        foreach entry $row {
            if {[regexp {^(.+):([0-9]+)$} $entry -> name wanted]} {
                set wanted [expr {int($wanted)}]
            } else {
                set name $entry
                set wanted ""
            }
            if {![dict exists $copies $name]} {
                error "placement row $number: $name is not an instance of the netlist"
            }
            set first [expr {[dict exists $next $name] ? [dict get $next $name] : 0}]
            set left [expr {[dict get $copies $name] - $first}]
            if {$wanted eq ""} {
                set wanted $left
            }
            if {$wanted < 1 || $wanted > $left} {
                error "placement row $number: $entry asks for $wanted copies, $left of [dict get $copies $name] are left"
            }
            for {set copy $first} {$copy < $first + $wanted} {incr copy} {
                lappend units [list $name $copy]
            }
            dict set next $name [expr {$first + $wanted}]
        }
        lappend rows $units
    }
    set missing {}
    dict for {name total} $copies {
        set placed [expr {[dict exists $next $name] ? [dict get $next $name] : 0}]
        if {$placed < $total} {
            lappend missing "$name ([expr {$total - $placed}] of $total)"
        }
    }
    if {[llength $missing]} {
        error "not placed: [join $missing {, }]"
    }
    return $rows
}

# Rows for an empty table: netlist order, PMOS rows on top, then resistors,
# then NMOS, each row filled up to the given width.
proc place_route::default_table {devices copies widths row_width} {
    variable rule
    set table {}
    foreach kind {pmos res nmos} {
        set row {}
        set used 0
        foreach device $devices {
            if {[dict get $device kind] ne $kind} {
                continue
            }
            set name [dict get $device name]
            set width [dict get $widths $name]
            for {set copy 0} {$copy < [dict get $copies $name]} {incr copy} {
                if {[llength $row] && $used + $width > $row_width} {
                    lappend table $row
                    set row {}
                    set used 0
                }
                if {[regexp {^(.+):([0-9]+)$} [lindex $row end] -> last count] && $last eq $name} {
                    lset row end "$name:[expr {$count + 1}]"
                } else {
                    lappend row "$name:1"
                }
                incr used [expr {$width + $rule(device_gap)}]
            }
        }
        if {[llength $row]} {
            lappend table $row
        }
    }
    return $table
}

# ==============================================================================
# Device geometry
# ==============================================================================

proc place_route::read_mag {path} {
    if {![file readable $path]} {
        error "layout $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 2
    set layer ""
    set layers [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^magscale ([0-9]+) ([0-9]+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)} $line -> x1 y1 x2 y2]} {
            if {$layer in {checkpaint properties}} {
                continue
            }
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $layers
}

proc place_route::joined {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

proc place_route::bounds {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lset box 0 [expr {min([lindex $box 0], $x1)}]
        lset box 1 [expr {min([lindex $box 1], $y1)}]
        lset box 2 [expr {max([lindex $box 2], $x2)}]
        lset box 3 [expr {max([lindex $box 3], $y2)}]
    }
    return $box
}

# Bounding boxes of the connected pieces of a set of rectangles
proc place_route::pieces {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[joined [lindex $rects $i] [lindex $rects $j]]} {
                set a $i
                while {$parent($a) != $a} {set a $parent($a)}
                set b $j
                while {$parent($b) != $b} {set b $parent($b)}
                set parent($b) $a
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {set root $parent($root)}
        dict lappend groups $root [lindex $rects $i]
    }
    set result {}
    foreach members [dict values $groups] {
        lappend result [bounds $members]
    }
    return $result
}

proc place_route::piece_over {pieces rect what} {
    foreach piece $pieces {
        if {[joined $piece $rect]} {
            return $piece
        }
    }
    error "no first metal over the $what at $rect"
}

proc place_route::layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

# Via on a first-metal shape, centred at x y.  The pad widens the metal by the
# via surround along the given axis.
proc place_route::via_pin {terminal x y dir axis} {
    variable rule
    set half [expr {$rule(via1) / 2}]
    set via [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    set grow $rule(via1_surround)
    if {$axis eq "x"} {
        set pad [list [expr {$x - $half - $grow}] [expr {$y - $half}] [expr {$x + $half + $grow}] [expr {$y + $half}]]
    } else {
        set pad [list [expr {$x - $half}] [expr {$y - $half - $grow}] [expr {$x + $half}] [expr {$y + $half + $grow}]]
    }
    return [dict create terminal $terminal x $x via $via pad $pad dir $dir]
}

# Pins of one drawn device from its layers: source and drain straps and the
# upper resistor end lead up; gate, body and the lower resistor end lead down.
proc place_route::device_geometry {kind layers} {
    variable rule
    set drawn {}
    dict for {layer rects} $layers {
        lappend drawn {*}$rects
    }
    if {![llength $drawn]} {
        error "empty device cell"
    }
    set box [bounds $drawn]
    set metal [pieces [layer_rects $layers {metal1 viali}]]
    set taps [layer_rects $layers {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]
    if {![llength $taps]} {
        error "device has no guard ring"
    }
    set half [expr {$rule(via1) / 2}]
    set grow $rule(via1_surround)
    set pins {}
    set bars {}

    # Body on the lowest first-metal piece, the ring's lower side
    set ring [lindex [lsort -integer -index 1 $metal] 0]
    if {![joined $ring [bounds $taps]]} {
        error "lowest first metal is not on the guard ring"
    }
    set ring_y [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]

    if {$kind eq "res"} {
        set ends {}
        foreach contact [layer_rects $layers xpolycontact] {
            lappend ends [piece_over $metal $contact "resistor end"]
        }
        set ends [lsort -unique $ends]
        if {[llength $ends] != 2} {
            error "resistor has [llength $ends] ends, 2 expected"
        }
        lassign [lsort -integer -index 1 $ends] lower upper
        set x [expr {([lindex $upper 0] + [lindex $upper 2]) / 2}]
        set y [expr {[lindex $upper 3] - $grow - $half}]
        lappend pins [via_pin p $x $y up y]
        set x [expr {([lindex $lower 0] + [lindex $lower 2]) / 2}]
        set y [expr {[lindex $lower 1] + $grow + $half}]
        lappend pins [via_pin n $x $y down y]
        set avoid $x
    } else {
        set straps {}
        foreach contact [layer_rects $layers {ndiffc pdiffc mvndiffc mvpdiffc}] {
            lappend straps [piece_over $metal $contact "diffusion contact"]
        }
        set straps [lsort -integer -index 0 [lsort -unique $straps]]
        if {[llength $straps] < 2} {
            error "device has [llength $straps] diffusion straps"
        }
        set terminal d
        foreach strap $straps {
            set x [expr {([lindex $strap 0] + [lindex $strap 2]) / 2}]
            set y [expr {[lindex $strap 3] - $grow - $half}]
            lappend pins [via_pin $terminal $x $y up y]
            set terminal [expr {$terminal eq "d" ? "s" : "d"}]
        }
        set pads {}
        foreach contact [layer_rects $layers polycont] {
            lappend pads [piece_over $metal $contact "gate contact"]
        }
        set pads [lsort -unique $pads]
        set lowest [lindex [lsort -integer -index 1 $straps] 0 1]
        foreach pad $pads {
            if {[lindex $pad 3] > $lowest} {
                error "gate contact above the fingers at $pad"
            }
        }
        set bar [bounds $pads]
        lappend bars $bar
        set x [expr {([lindex $bar 0] + [lindex $bar 2]) / 2}]
        set y [expr {([lindex $bar 1] + [lindex $bar 3]) / 2}]
        lappend pins [via_pin g $x $y down x]
        set avoid $x
    }

    # Body via at the left end of the ring side, or the right end when the
    # gate or lower end lead is too close
    set clear [expr {$rule(stub) + $rule(stub_space)}]
    set x [expr {[lindex $ring 0] + $grow + $half}]
    if {abs($x - $avoid) < $clear} {
        set x [expr {[lindex $ring 2] - $grow - $half}]
    }
    if {abs($x - $avoid) < $clear} {
        error "no room for the body lead beside the gate lead"
    }
    lappend pins [via_pin b $x $ring_y down x]

    return [dict create bbox $box pins $pins bars $bars]
}

# ==============================================================================
# Placement and routing plan
# ==============================================================================

proc place_route::band {count} {
    variable rule
    if {$count == 0} {
        return 0
    }
    return [expr {$count * $rule(track) + ($count - 1) * $rule(track_space)}]
}

proc place_route::channel_height {lower upper inner} {
    variable rule
    set height 0
    if {$lower + $upper > 0} {
        set height [expr {2 * $rule(channel_edge) + [band $lower] + [band $upper]}]
        if {$lower > 0 && $upper > 0} {
            incr height $rule(half_gap)
        }
    }
    if {$inner && $height < $rule(device_gap)} {
        set height $rule(device_gap)
    }
    return $height
}

# Nearest free slot to each wanted x, nets taken in order of wanted x then
# name; a tie goes to the left slot.
proc place_route::trunk_slots {wanted origin} {
    variable rule
    set pitch [expr {$rule(trunk) + $rule(trunk_space)}]
    set first [expr {$origin + $rule(trunk) / 2}]
    set order {}
    dict for {net x} $wanted {
        lappend order [list $net $x]
    }
    set order [lsort -integer -index 1 [lsort -dictionary -index 0 $order]]
    set taken [dict create]
    set result [dict create]
    foreach item $order {
        lassign $item net x
        set slot [expr {max(0, int(round(double($x - $first) / $pitch)))}]
        for {set step 0} {1} {incr step} {
            set below [expr {$slot - $step}]
            set above [expr {$slot + $step}]
            if {$below >= 0 && ![dict exists $taken $below] && \
                    ($step == 0 || abs($first + $below * $pitch - $x) <= abs($first + $above * $pitch - $x) || [dict exists $taken $above])} {
                set chosen $below
                break
            }
            if {![dict exists $taken $above]} {
                set chosen $above
                break
            }
        }
        dict set taken $chosen 1
        dict set result $net [expr {$first + $chosen * $pitch}]
    }
    return $result
}

# Source, drain and upper resistor leads rise on metal2 to the channel above
# their row, and gate, body and lower resistor leads fall to the channel below.
# A channel has a lower half for the row below it and an upper half for the row
# above, with one metal3 track per net in each half, so leads never cross.  A
# net on more than one track gets a metal4 trunk over all rows.
#
# Rows are lists of units, the first row on top.  A unit is a dict with name,
# cell, bbox, bars, pins and an optional well.  Each pin carries its net.  The
# plan holds the placed units and every shape to draw, in absolute coordinates.
proc place_route::plan {rows} {
    variable rule
    set count [llength $rows]
    if {!$count} {
        error "nothing to place"
    }

    # Units along each row
    set placed {}
    set heights {}
    set right 0
    for {set r 0} {$r < $count} {incr r} {
        set x 0
        set height 0
        set row {}
        set previous ""
        foreach unit [lindex $rows $r] {
            lassign [dict get $unit bbox] x1 y1 x2 y2
            set well [expr {[dict exists $unit well] ? [dict get $unit well] : ""}]
            if {[llength $row]} {
                incr x [expr {$well ne "" && $well eq $previous ? $rule(well_gap) : $rule(device_gap)}]
            }
            dict set unit tx [expr {$x - $x1}]
            lappend row $unit
            incr x [expr {$x2 - $x1}]
            set height [expr {max($height, $y2 - $y1)}]
            set previous $well
        }
        set right [expr {max($right, $x)}]
        lappend placed $row
        lappend heights $height
    }

    # Nets of each half channel, channel k above row k
    for {set k 0} {$k <= $count} {incr k} {
        set lower($k) {}
        set upper($k) {}
    }
    for {set r 0} {$r < $count} {incr r} {
        foreach unit [lindex $placed $r] {
            foreach pin [dict get $unit pins] {
                if {[dict get $pin dir] eq "up"} {
                    lappend lower($r) [dict get $pin net]
                } else {
                    lappend upper([expr {$r + 1}]) [dict get $pin net]
                }
            }
        }
    }
    for {set k 0} {$k <= $count} {incr k} {
        set lower($k) [lsort -dictionary -unique $lower($k)]
        set upper($k) [lsort -dictionary -unique $upper($k)]
        set inner [expr {$k > 0 && $k < $count}]
        set channel($k) [channel_height [llength $lower($k)] [llength $upper($k)] $inner]
    }

    # Heights from the bottom channel up
    set y 0
    set bottom($count) 0
    for {set r [expr {$count - 1}]} {$r >= 0} {incr r -1} {
        incr y $channel([expr {$r + 1}])
        set row_bottom($r) $y
        incr y [lindex $heights $r]
        set bottom($r) $y
    }
    set top [expr {$y + $channel(0)}]
    for {set k 1} {$k <= $count} {incr k} {
        set ceiling($k) $row_bottom([expr {$k - 1}])
    }
    set ceiling(0) $top

    # Track centres
    set pitch [expr {$rule(track) + $rule(track_space)}]
    set tracks {}
    for {set k 0} {$k <= $count} {incr k} {
        set i 0
        foreach net $lower($k) {
            set centre [expr {$bottom($k) + $rule(channel_edge) + $rule(track) / 2 + $i * $pitch}]
            dict set tracks "$k lower $net" [dict create net $net y $centre xs {}]
            incr i
        }
        set i 0
        foreach net $upper($k) {
            set centre [expr {$ceiling($k) - $rule(channel_edge) - $rule(track) / 2 - $i * $pitch}]
            dict set tracks "$k upper $net" [dict create net $net y $centre xs {}]
            incr i
        }
    }

    # Leads from pins to tracks
    set shapes [dict create metal1 {} via1 {} metal2 {} via2 {} metal3 {} via3 {} metal4 {}]
    set units {}
    set pin_xs [dict create]
    set v2 [expr {$rule(via2) / 2}]
    set s2 [expr {$rule(stub) / 2}]
    for {set r 0} {$r < $count} {incr r} {
        set row_leads {}
        foreach unit [lindex $placed $r] {
            lassign [dict get $unit bbox] x1 y1 x2 y2
            set tx [dict get $unit tx]
            set ty [expr {$row_bottom($r) - $y1}]
            dict set unit ty $ty
            lappend units $unit
            foreach bar [dict get $unit bars] {
                dict lappend shapes metal1 [shift $bar $tx $ty]
            }
            foreach pin [dict get $unit pins] {
                set net [dict get $pin net]
                set x [expr {[dict get $pin x] + $tx}]
                set via [shift [dict get $pin via] $tx $ty]
                dict lappend shapes metal1 [shift [dict get $pin pad] $tx $ty]
                dict lappend shapes via1 $via
                if {[dict get $pin dir] eq "up"} {
                    set key "$r lower $net"
                    set centre [dict get $tracks $key y]
                    set stub [list [expr {$x - $s2}] [expr {[lindex $via 1] - $rule(via1_surround)}] \
                        [expr {$x + $s2}] [expr {$centre + $v2 + $rule(via2_surround)}]]
                } else {
                    set key "[expr {$r + 1}] upper $net"
                    set centre [dict get $tracks $key y]
                    set stub [list [expr {$x - $s2}] [expr {$centre - $v2 - $rule(via2_surround)}] \
                        [expr {$x + $s2}] [expr {[lindex $via 3] + $rule(via1_surround)}]]
                }
                dict lappend shapes metal2 $stub
                dict lappend shapes via2 [list [expr {$x - $v2}] [expr {$centre - $v2}] [expr {$x + $v2}] [expr {$centre + $v2}]]
                dict set tracks $key xs [concat [dict get $tracks $key xs] $x]
                dict lappend pin_xs $net $x
                lappend row_leads [list [dict get $pin dir] [lindex $stub 0] [lindex $stub 2] "[dict get $unit name] [dict get $pin terminal]"]
            }
        }
        check_leads $r $row_leads
    }

    # Trunks for nets on more than one track
    set per_net [dict create]
    dict for {key track} $tracks {
        dict lappend per_net [dict get $track net] $key
    }
    set wanted [dict create]
    dict for {net keys} $per_net {
        if {[llength $keys] > 1} {
            set xs [dict get $pin_xs $net]
            set sum 0
            foreach x $xs {
                incr sum $x
            }
            dict set wanted $net [expr {int(round(double($sum) / [llength $xs]))}]
        }
    }
    set trunks [trunk_slots $wanted 0]
    set t2 [expr {$rule(trunk) / 2}]
    set v3 [expr {$rule(via3) / 2}]
    dict for {net x} $trunks {
        set ys {}
        foreach key [dict get $per_net $net] {
            set centre [dict get $tracks $key y]
            lappend ys $centre
            dict set tracks $key xs [concat [dict get $tracks $key xs] $x]
            dict lappend shapes via3 [list [expr {$x - $v3}] [expr {$centre - $v3}] [expr {$x + $v3}] [expr {$centre + $v3}]]
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        dict lappend shapes metal4 [list [expr {$x - $t2}] [expr {$low - $t2}] [expr {$x + $t2}] [expr {$high + $t2}]]
        set right [expr {max($right, $x + $t2)}]
    }

    # Tracks
    set half [expr {$rule(track) / 2}]
    set labels [dict create]
    dict for {key track} $tracks {
        set xs [dict get $track xs]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half, $x1 + $rule(track_min))}]
        set centre [dict get $track y]
        set rect [list $x1 [expr {$centre - $half}] $x2 [expr {$centre + $half}]]
        dict lappend shapes metal3 $rect
        set net [dict get $track net]
        if {![dict exists $labels $net]} {
            dict set labels $net [list $x1 [lindex $rect 1] [expr {$x1 + $rule(track)}] [lindex $rect 3]]
        }
        set right [expr {max($right, $x2)}]
    }

    return [dict create units $units shapes $shapes labels $labels trunks $trunks \
        width $right height $top tracks $tracks]
}

proc place_route::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Leads of one row that run the same way must keep the second-metal spacing
proc place_route::check_leads {row leads} {
    variable rule
    foreach dir {up down} {
        set spans {}
        foreach lead $leads {
            if {[lindex $lead 0] eq $dir} {
                lappend spans [lrange $lead 1 end]
            }
        }
        set spans [lsort -integer -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            lassign [lindex $spans [expr {$i - 1}]] a1 a2 a_name
            lassign [lindex $spans $i] b1 b2 b_name
            if {$b1 - $a2 < $rule(stub_space)} {
                error "row [expr {$row + 1}]: leads of $a_name and $b_name are closer than the second-metal spacing"
            }
        }
    }
}

# ==============================================================================
# Drawing (Magic)
# ==============================================================================

proc place_route::draw_variant {name model params outdir} {
    set defaults [sky130::${model}_defaults]
    set params [dict merge $defaults $params [dict create topc 0 botc 1 guard 1 viagb 100 viagt 0 viagl 0 viagr 0]]
    if {[catch {sky130::${model}_check $params} checked]} {
        error "kit check of $model refused $params: $checked"
    }
    set params $checked
    cellname create $name
    load $name -silent
    box values 0 0 0 0
    sky130::${model}_draw $params

    # The guard ring sets a fixed bounding box, which Magic writes to GDS as a
    # cell boundary.  Flattened, the boundaries of all devices land in one
    # cell, and Magic's GDS reader reports each redefinition.
    property FIXED_BBOX {}
    property library sky130
    property gencell $model
    property parameters $params
    save_in $outdir $name
}

# Magic names a cell after the whole path given to save, so save from
# within the folder.
proc place_route::save_in {folder name} {
    set here [pwd]
    cd $folder
    set failed [catch {save $name} message]
    cd $here
    if {$failed} {
        error "cell $name not saved in $folder: $message"
    }
}

proc place_route::paint_rect {rect layer} {
    box values {*}$rect
    paint $layer
}

proc place_route::build {args} {
    variable rule
    variable unit_um
    set options [dict create -cell "" -netlist "" -rows {} -outdir build/layout -substrate VSS -row_width 0]
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set cell [dict get $options -cell]
    set outdir [file normalize [dict get $options -outdir]]

    set netlist [read_netlist [dict get $options -netlist] $cell [dict get $options -substrate]]
    file mkdir $outdir
    addpath $outdir
    foreach stale [glob -nocomplain -directory $outdir ${cell}.mag ${cell}.gds ${cell}__*.mag] {
        file delete $stale
    }

    # Kit cells, one per variant
    units internal
    snap internal
    set copies [dict create]
    set forms [dict create]
    set geometry [dict create]
    foreach device [dict get $netlist devices] {
        set name [dict get $device name]
        set form [drawn_form $device]
        dict set forms $name $form
        dict set copies $name [dict get $form copies]
        set variant "${cell}__[dict get $form key]"
        if {![dict exists $geometry $variant]} {
            draw_variant $variant [dict get $device model] [dict get $form params] $outdir
            set layers [read_mag [file join $outdir $variant.mag]]
            if {[catch {device_geometry [dict get $device kind] $layers} shape]} {
                error "$variant: $shape"
            }
            dict set geometry $variant $shape
        }
        dict set forms $name variant $variant
    }

    # Placement table, or default rows about as wide as the cell is tall
    set table [dict get $options -rows]
    if {![llength $table]} {
        set widths [dict create]
        set area 0
        foreach device [dict get $netlist devices] {
            set name [dict get $device name]
            lassign [dict get $geometry [dict get $forms $name variant] bbox] x1 y1 x2 y2
            dict set widths $name [expr {$x2 - $x1}]
            set area [expr {$area + [dict get $copies $name] * ($x2 - $x1 + $rule(device_gap)) * ($y2 - $y1 + 4 * $rule(device_gap))}]
        }
        set row_width [dict get $options -row_width]
        set row_width [expr {$row_width > 0 ? int($row_width / $unit_um) : int(sqrt($area))}]
        set table [default_table [dict get $netlist devices] $copies $widths $row_width]
        puts stdout "$cell: default placement table"
        foreach row $table {
            puts stdout "    {$row}"
        }
    }
    set rows {}
    set lookup [dict create]
    foreach device [dict get $netlist devices] {
        dict set lookup [dict get $device name] $device
    }
    foreach row [expand_rows $table $copies] {
        set units {}
        foreach item $row {
            lassign $item name copy
            set device [dict get $lookup $name]
            set variant [dict get $forms $name variant]
            set shape [dict get $geometry $variant]
            set pins {}
            foreach pin [dict get $shape pins] {
                dict set pin net [dict get $device pins [dict get $pin terminal]]
                lappend pins $pin
            }
            set well substrate
            if {[dict get $device kind] eq "pmos"} {
                set well "nwell [dict get $device pins b]"
            }
            lappend units [dict create name ${name}_$copy cell $variant well $well \
                bbox [dict get $shape bbox] pins $pins bars [dict get $shape bars]]
        }
        lappend rows $units
    }
    set plan [plan $rows]

    # Top cell
    cellname create $cell
    load $cell -silent
    foreach unit [dict get $plan units] {
        box values 0 0 0 0
        set instance [getcell [dict get $unit cell] child 0 0 parent [dict get $unit tx] [dict get $unit ty]]
        if {[instance list celldef $instance] ne [dict get $unit cell]} {
            error "instance of [dict get $unit cell] could not be placed"
        }
        select cell $instance
        identify [dict get $unit name]
        select clear
    }

    # Wiring
    foreach layer {metal1 metal2 metal3 metal4 via1 via2 via3} {
        foreach rect [dict get $plan shapes $layer] {
            paint_rect $rect $layer
        }
    }

    # Ports in the order of the subcircuit
    set index 0
    foreach port [dict get $netlist ports] {
        incr index
        box values {*}[dict get $plan labels $port]
        label $port c metal3
        port make $index
    }

    select top cell
    set box [box values]
    save_in $outdir $cell
    gds write [file join $outdir $cell.gds]

    set width [expr {([lindex $box 2] - [lindex $box 0]) * $unit_um}]
    set height [expr {([lindex $box 3] - [lindex $box 1]) * $unit_um}]
    set report [format "%s: width %.3f um, height %.3f um, area %.1f um2, %d devices drawn in %d rows" \
        $cell $width $height [expr {$width * $height}] [llength [dict get $plan units]] [llength $rows]]
    puts stdout $report
    return [dict create width $width height $height plan $plan]
}
