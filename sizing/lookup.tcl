# ==============================================================================
# lookup.tcl   gm/ID table loading, lookup and interpolation
# ==============================================================================
package require Tcl 8.6

namespace eval lookup {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable columns {l vgs vds vsb id_w gm_id gm_gds gmb_id ft vth vdsat cgg_w cgs_w cgd_w cdd_w vn_th vn_fl}
    variable devices {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_05v0_nvt pfet_01v8}

    # table corner: kit section and temperature in C
    variable corners {
        tt_27   {tt  27}
        ss_m40  {ss -40}
        ss_85   {ss  85}
        ff_m40  {ff -40}
        ff_85   {ff  85}
    }

    # signoff corner: table corner
    variable signoff {
        tt          tt_27
        ss_lv_cold  ss_m40
        ss_lv_hot   ss_85
        ff_hv_cold  ff_m40
        ff_hv_hot   ff_85
    }

    # axis: name in messages and unit
    variable axes {
        l      {L     um}
        vds    {VDS   V}
        vsb    {VSB   V}
        vgs    {VGS   V}
        gm_id  {gm_id 1/V}
        id_w   {id_w  A/um}
    }

    variable cache [dict create]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

# Plain finite decimals only: string is double would also take nan, inf and
# hex, and expr reads an integer with a leading zero as octal.
proc lookup::is_number {text} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
        && ![regexp {^[-+]?0[0-9]+$} $text] && abs(double($text)) <= 1.7976931348623157e308}
}

# Quick test of a whole data row: 17 fields of number characters, the grid
# columns finite numbers and the rest finite numbers or nan.  A miss is
# sorted out field by field, which is too slow for every row of a real
# table.  Integers with a leading zero are refused, as expr reads them as
# octal.
proc lookup::row_numeric {line fields} {
    variable columns
    if {[llength $fields] != [llength $columns] || ![regexp {^[-+0-9.eEna\t]+$} $line]
            || [regexp {(^|\t)[-+]?0[0-9]+(\t|$)} $line]} {
        return 0
    }
    set values [lsearch -all -inline -not -exact [lrange $fields 4 end] nan]
    if {[catch {::tcl::mathop::+ {*}[lrange $fields 0 3] {*}$values} sum]} {
        return 0
    }
    expr {abs($sum) <= 1.7976931348623157e308}
}

proc lookup::show {value} {
    format %.10g $value
}

# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------
proc lookup::load {path} {
    variable columns
    if {![file isfile $path]} {
        error "$path: no such table"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set header [dict create]
    set curves [dict create]
    set seen   [dict create]
    set number 0
    set state  comments
    set blank  0
    foreach line [split $text \n] {
        incr number

        # comment lines up to the column row
        if {$state eq "comments"} {
            if {[string match #* $line]} {
                if {[regexp {^# device (\S+)} $line -> value]} {
                    dict set header device [list $value $number]
                } elseif {[regexp {^# kit .*\ysection (\S+)} $line -> value]} {
                    dict set header section [list $value $number]
                } elseif {[regexp {^# temp (\S+)} $line -> value]} {
                    dict set header temp [list $value $number]
                }
                continue
            }
            set fields [split $line \t]
            if {$fields ne $columns} {
                if {[is_number [lindex $fields 0]]} {
                    error "$path line $number: data before the column row"
                }
                error "$path line $number: the column row reads \"[join $fields { }]\",\
                    expected \"[join $columns { }]\""
            }
            foreach key {device section temp} {
                if {![dict exists $header $key]} {
                    error "$path line $number: no \"# $key\" line before the column row"
                }
            }
            set state data
            continue
        }

        # data rows
        if {$line eq ""} {
            incr blank
            continue
        }
        if {$blank} {
            error "$path line $number: data after a blank line"
        }
        set row [split $line \t]
        if {![row_numeric $line $row]} {
            if {[llength $row] != [llength $columns]} {
                error "$path line $number: [llength $row] fields, expected [llength $columns]"
            }
            foreach name $columns field $row {
                if {!([is_number $field] || ($field eq "nan" && $name ni {l vgs vds vsb}))} {
                    error "$path line $number: $name \"$field\" is not a number"
                }
            }
            error "$path line $number: a value is out of range"
        }
        lassign $row l vgs vds vsb
        set key [list $l $vds $vsb]
        if {[dict exists $seen $key $vgs]} {
            error "$path line $number: repeats the point of line [dict get $seen $key $vgs]"
        }
        dict set seen $key $vgs $number
        dict lappend curves $key $row
    }
    if {$state eq "comments"} {
        error "$path: no column row"
    }
    if {![dict size $curves]} {
        error "$path: no data rows"
    }

    # complete grid of curves on one VGS list
    set grid [dict create]
    foreach {axis index} {l 0 vds 1 vsb 2} {
        dict set grid $axis [lsort -real -unique [lmap key [dict keys $curves] {lindex $key $index}]]
    }
    set count 1
    dict for {axis values} $grid {
        set count [expr {$count * [llength $values]}]
    }
    if {[dict size $curves] > $count} {
        error "$path: [dict size $curves] curves do not make a grid of\
            [join [lmap {axis values} $grid {llength $values}] { x }]; is a value written two ways?"
    }
    set vgs_list {}
    foreach l [dict get $grid l] {
        foreach vds [dict get $grid vds] {
            foreach vsb [dict get $grid vsb] {
                set key [list $l $vds $vsb]
                if {![dict exists $curves $key]} {
                    error "$path: no rows at [place $key]"
                }
                set rows [lsort -real -index 1 [dict get $curves $key]]
                dict set curves $key $rows
                set points [lmap row $rows {lindex $row 1}]
                if {![llength $vgs_list]} {
                    set vgs_list $points
                    set first $key
                } elseif {$points ne $vgs_list} {
                    error "$path: the VGS points at [place $key] differ from those at [place $first]"
                }
            }
        }
    }
    dict set grid vgs $vgs_list

    set table [dict create file $path grid $grid curves $curves]
    dict for {key value} $header {
        dict set table $key [lindex $value 0]
        dict set table ${key}_line [lindex $value 1]
    }
    return $table
}

proc lookup::place {key} {
    lassign $key l vds vsb
    return "L [show $l] um, VDS [show $vds] V, VSB [show $vsb] V"
}

# ------------------------------------------------------------------------------
# Tables by device and corner
# ------------------------------------------------------------------------------
proc lookup::table {device corner {folder {}}} {
    variable root
    variable devices
    variable corners
    variable signoff
    variable cache
    if {$device ni $devices} {
        error "unknown device $device, expected one of: [join $devices {, }]"
    }
    if {[dict exists $signoff $corner]} {
        set corner [dict get $signoff $corner]
    } elseif {![dict exists $corners $corner]} {
        error "unknown corner $corner, expected one of:\
            [join [concat [dict keys $corners] [dict keys $signoff]] {, }]"
    }
    if {$folder eq ""} {
        set folder [file join $root sizing tables]
    }
    set path [file normalize [file join $folder ${device}_$corner.tsv]]
    if {[dict exists $cache $path]} {
        return [dict get $cache $path]
    }

    set table [load $path]
    lassign [dict get $corners $corner] section temp
    set checks [list device sky130_fd_pr__$device section $section]
    foreach {key expected} $checks {
        if {[dict get $table $key] ne $expected} {
            error "$path line [dict get $table ${key}_line]: $key [dict get $table $key], expected $expected"
        }
    }
    set found [dict get $table temp]
    if {![is_number $found] || $found != $temp} {
        error "$path line [dict get $table temp_line]: temp $found, expected $temp"
    }
    dict set cache $path $table
    return $table
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

# Grid values next to VALUE with their weights; a grid value itself stands
# alone.  A point off the grid is an error, never a clamp.
proc lookup::neighbours {axis value grid} {
    variable axes
    lassign [dict get $axes $axis] name unit
    set least    [lindex $grid 0]
    set greatest [lindex $grid end]
    set slack [expr {1e-9 * max(1.0, abs($least), abs($greatest))}]
    if {$value < $least - $slack} {
        error "$name [show $value] $unit is below the grid's least $name [show $least] $unit"
    }
    if {$value > $greatest + $slack} {
        error "$name [show $value] $unit is above the grid's greatest $name [show $greatest] $unit"
    }
    foreach point $grid {
        if {abs($value - $point) <= $slack} {
            return [list $point 1.0]
        }
    }
    foreach low [lrange $grid 0 end-1] high [lrange $grid 1 end] {
        if {$value > $low && $value < $high} {
            set t [expr {($value - $low) / ($high - $low)}]
            return [list $low [expr {1.0 - $t}] $high $t]
        }
    }
}

# Row between rows A and B at fraction T; nan stays nan.
proc lookup::blend {a b t} {
    if {$t == 0.0} {
        return $a
    }
    if {$t == 1.0} {
        return $b
    }
    lmap x $a y $b {
        if {$x eq "nan" || $y eq "nan"} {
            string cat nan
        } else {
            expr {$x + $t * ($y - $x)}
        }
    }
}

# Rows of one curve on which QUANTITY is looked up: from the greatest gm_id
# upward, or the rising part of id_w that ends at the top of the curve.
proc lookup::branch {rows quantity} {
    set usable [lmap row $rows {
        lassign $row - - - - id_w gm_id
        expr {$id_w ne "nan" && $id_w > 0 && $gm_id ne "nan" && $gm_id > 0}
    }]
    if {$quantity eq "gm_id"} {
        set peak -1
        set index 0
        foreach row $rows ok $usable {
            if {$ok && ($peak < 0 || [lindex $row 5] > [lindex $rows $peak 5])} {
                set peak $index
            }
            incr index
        }
        if {$peak < 0} {
            return {}
        }
        set last $peak
        while {$last + 1 < [llength $rows] && [lindex $usable $last+1]} {
            incr last
        }
        return [lrange $rows $peak $last]
    }

    set last [llength $rows]
    while {$last > 0 && ![lindex $usable $last-1]} {
        incr last -1
    }
    if {$last == 0} {
        return {}
    }
    set first [expr {$last - 1}]
    while {$first > 0 && [lindex $usable $first-1]
            && [lindex $rows $first-1 4] < [lindex $rows $first 4]} {
        incr first -1
    }
    return [lrange $rows $first $last-1]
}

# Row of a curve at which column INDEX equals VALUE, linear between the two
# bracketing rows.  The caller has checked that VALUE lies on the rows.
proc lookup::solve {rows index value} {
    if {[llength $rows] == 1} {
        return [lindex $rows 0]
    }
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        set qa [lindex $a $index]
        set qb [lindex $b $index]
        if {$value >= min($qa, $qb) && $value <= max($qa, $qb)} {
            if {$qa == $qb} {
                return $a
            }
            return [blend $a $b [expr {($value - $qa) / double($qb - $qa)}]]
        }
    }
    error "no bracket for $value"
}

proc lookup::at {table args} {
    variable columns
    variable axes
    set usage "usage: lookup::at TABLE -l L -vds VDS -vsb VSB -by gm_id|id_w|vgs VALUE"
    set given [dict create]
    while {[llength $args]} {
        set args [lassign $args option]
        switch -- $option {
            -l - -vds - -vsb {
                if {![llength $args]} {
                    error "$option needs a value; $usage"
                }
                set args [lassign $args value]
                dict set given [string range $option 1 end] $value
            }
            -by {
                if {[llength $args] < 2} {
                    error "-by needs a quantity and a value; $usage"
                }
                set args [lassign $args quantity value]
                if {$quantity ni {gm_id id_w vgs}} {
                    error "unknown quantity $quantity; $usage"
                }
                dict set given $quantity $value
            }
            default {
                error "unknown option $option; $usage"
            }
        }
    }
    foreach key {l vds vsb} {
        if {![dict exists $given $key]} {
            error "missing -$key; $usage"
        }
    }
    if {![info exists quantity]} {
        error "missing -by; $usage"
    }
    dict for {key value} $given {
        if {![is_number $value]} {
            error "[lindex [dict get $axes $key] 0] \"$value\" is not a number"
        }
    }
    set target [dict get $given $quantity]

    # neighbouring curves and their weights
    set grid [dict get $table grid]
    set corners {}
    foreach {l wl} [neighbours l [dict get $given l] [dict get $grid l]] {
        foreach {vds wd} [neighbours vds [dict get $given vds] [dict get $grid vds]] {
            foreach {vsb ws} [neighbours vsb [dict get $given vsb] [dict get $grid vsb]] {
                lappend corners [list $l $vds $vsb] [expr {$wl * $wd * $ws}]
            }
        }
    }

    # the point on each curve
    set index [lsearch -exact $columns $quantity]
    lassign [dict get $axes $quantity] name unit
    set points {}
    if {$quantity eq "vgs"} {
        set steps [neighbours vgs $target [dict get $grid vgs]]
        foreach {key weight} $corners {
            set rows [dict get $table curves $key]
            set found {}
            foreach {vgs share} $steps {
                lappend found [lindex $rows [lsearch -exact -real -index 1 $rows $vgs]] $share
            }
            lappend points [mix $found] $weight
        }
    } else {
        set branches {}
        foreach {key weight} $corners {
            set rows [branch [dict get $table curves $key] $quantity]
            if {![llength $rows]} {
                error "$name has no usable rows at [place $key]"
            }
            set values [lmap row $rows {lindex $row $index}]
            set high [tcl::mathfunc::max {*}$values]
            set low  [tcl::mathfunc::min {*}$values]
            if {![info exists greatest] || $high < $greatest} {
                set greatest $high
                set greatest_at $key
            }
            if {![info exists least] || $low > $least} {
                set least $low
                set least_at $key
            }
            lappend branches $rows $weight
        }
        if {$target > $greatest} {
            error "$name [show $target] $unit is above the greatest [show $greatest] $unit\
                reached at [place $greatest_at]"
        }
        if {$target < $least} {
            error "$name [show $target] $unit is below the least [show $least] $unit\
                reached at [place $least_at]"
        }
        foreach {rows weight} $branches {
            lappend points [solve $rows $index $target] $weight
        }
    }

    # multilinear blend, with the asked values as given
    set result [dict create]
    foreach name $columns value [mix $points] {
        if {$value ne "nan"} {
            set value [expr {double($value)}]
        }
        dict set result $name $value
    }
    foreach key [list l vds vsb $quantity] {
        dict set result $key [expr {double([dict get $given $key])}]
    }
    return $result
}

# Weighted sum of rows given as ROW WEIGHT pairs; nan in any row stays nan.
proc lookup::mix {pairs} {
    if {[llength $pairs] == 2} {
        return [lindex $pairs 0]
    }
    set sum [lrepeat [llength [lindex $pairs 0]] 0.0]
    foreach {row weight} $pairs {
        set sum [lmap s $sum x $row {
            if {$s eq "nan" || $x eq "nan"} {
                string cat nan
            } else {
                expr {$s + $weight * $x}
            }
        }]
    }
    return $sum
}
