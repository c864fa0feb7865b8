# ==============================================================================
# linear.tcl   small-signal nodal solver for the block model
# ==============================================================================
package require Tcl 8.6

namespace eval linear {
    variable pi 3.141592653589793
}

# A network is a dict: grounds (node names held at 0 V), inject (node, amplitude
# in A flowing into it) and elements, each a list
#   g    A B SIEMENS
#   c    A B FARADS
#   gm   A B C D SIEMENS     current SIEMENS*(V(C)-V(D)) leaves A, enters B
proc linear::network {grounds} {
    dict create grounds $grounds inject {} elements {}
}

proc linear::add {networkVar args} {
    upvar 1 $networkVar network
    set kind [lindex $args 0]
    set counts {g 4 c 4 gm 6}
    if {![dict exists $counts $kind] || [llength $args] != [dict get $counts $kind]} {
        error "element not understood: $args"
    }
    set value [lindex $args end]
    if {![string is double -strict $value]} {
        error "element value is not a number: $args"
    }
    dict lappend network elements $args
}

proc linear::inject {networkVar node amplitude} {
    upvar 1 $networkVar network
    dict set network inject [list $node $amplitude]
}

# ------------------------------------------------------------------------------
# Nodes
# ------------------------------------------------------------------------------
proc linear::unknowns {network} {
    set grounds [dict get $network grounds]
    set nodes {}
    foreach element [dict get $network elements] {
        set terminals [expr {[lindex $element 0] eq "gm" ? [lrange $element 1 4] : [lrange $element 1 2]}]
        foreach node $terminals {
            if {$node ni $grounds && ![dict exists $nodes $node]} {
                dict set nodes $node [dict size $nodes]
            }
        }
    }
    return $nodes
}

# ------------------------------------------------------------------------------
# Solve
# ------------------------------------------------------------------------------

# Returns a dict of node voltages, each {real imaginary}; grounds are {0 0}.
proc linear::solve {network frequency} {
    variable pi
    set index [unknowns $network]
    set size [dict size $index]
    if {!$size} {
        error "the network has no node to solve"
    }
    set omega [expr {2 * $pi * $frequency}]

    # Matrix rows of interleaved real and imaginary parts, with the
    # right-hand side as the last pair.
    set zero [lrepeat [expr {2 * $size + 2}] 0.0]
    set matrix [lrepeat $size $zero]

    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        switch -- $kind {
            g - c {
                lassign $element - a b value
                set re [expr {$kind eq "g" ? double($value) : 0.0}]
                set im [expr {$kind eq "c" ? $omega * $value : 0.0}]
                foreach {row column sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {[dict exists $index $row] && [dict exists $index $column]} {
                        set i [dict get $index $row]
                        set j [expr {2 * [dict get $index $column]}]
                        lset matrix $i $j [expr {[lindex $matrix $i $j] + $sign * $re}]
                        lset matrix $i $j+1 [expr {[lindex $matrix $i $j+1] + $sign * $im}]
                    }
                }
            }
            gm {
                lassign $element - a b control reference value
                foreach {row column sign} [list $a $control 1 $a $reference -1 $b $control -1 $b $reference 1] {
                    if {[dict exists $index $row] && [dict exists $index $column]} {
                        set i [dict get $index $row]
                        set j [expr {2 * [dict get $index $column]}]
                        lset matrix $i $j [expr {[lindex $matrix $i $j] + $sign * $value}]
                    }
                }
            }
        }
    }

    lassign [dict get $network inject] node amplitude
    if {![dict exists $index $node]} {
        error "the injected node $node is not in the network or is a ground"
    }
    lset matrix [dict get $index $node] end-1 [expr {double($amplitude)}]

    set solution [eliminate $matrix $size]

    set voltages {}
    foreach node [dict get $network grounds] {
        dict set voltages $node {0.0 0.0}
    }
    dict for {node i} $index {
        dict set voltages $node [lrange $solution [expr {2 * $i}] [expr {2 * $i + 1}]]
    }
    return $voltages
}

# Gaussian elimination with partial pivoting on complex rows.
proc linear::eliminate {matrix size} {
    set width [expr {2 * $size + 2}]
    for {set k 0} {$k < $size} {incr k} {
        set best -1.0
        set pivot $k
        for {set i $k} {$i < $size} {incr i} {
            set re [lindex $matrix $i [expr {2 * $k}]]
            set im [lindex $matrix $i [expr {2 * $k + 1}]]
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $i
            }
        }
        if {$best <= 1e-300} {
            error "singular network: a node has no path to a ground"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set row [lindex $matrix $k]
        set pr [lindex $row [expr {2 * $k}]]
        set pi_ [lindex $row [expr {2 * $k + 1}]]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set target [lindex $matrix $i]
            set tr [lindex $target [expr {2 * $k}]]
            set ti [lindex $target [expr {2 * $k + 1}]]
            if {$tr == 0.0 && $ti == 0.0} {
                continue
            }
            set fr [expr {($tr * $pr + $ti * $pi_) / $denominator}]
            set fi [expr {($ti * $pr - $tr * $pi_) / $denominator}]
            for {set j [expr {2 * $k}]} {$j < $width} {incr j 2} {
                set rr [lindex $row $j]
                set ri [lindex $row $j+1]
                if {$rr == 0.0 && $ri == 0.0} {
                    continue
                }
                lset target $j [expr {[lindex $target $j] - ($fr * $rr - $fi * $ri)}]
                lset target $j+1 [expr {[lindex $target $j+1] - ($fr * $ri + $fi * $rr)}]
            }
            lset matrix $i $target
        }
    }

    set solution [lrepeat [expr {2 * $size}] 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set row [lindex $matrix $k]
        set sr [lindex $row end-1]
        set si [lindex $row end]
        for {set j [expr {$k + 1}]} {$j < $size} {incr j} {
            set ar [lindex $row [expr {2 * $j}]]
            set ai [lindex $row [expr {2 * $j + 1}]]
            set xr [lindex $solution [expr {2 * $j}]]
            set xi [lindex $solution [expr {2 * $j + 1}]]
            set sr [expr {$sr - ($ar * $xr - $ai * $xi)}]
            set si [expr {$si - ($ar * $xi + $ai * $xr)}]
        }
        set pr [lindex $row [expr {2 * $k}]]
        set pi_ [lindex $row [expr {2 * $k + 1}]]
        set denominator [expr {$pr * $pr + $pi_ * $pi_}]
        lset solution [expr {2 * $k}] [expr {($sr * $pr + $si * $pi_) / $denominator}]
        lset solution [expr {2 * $k + 1}] [expr {($si * $pr - $sr * $pi_) / $denominator}]
    }
    return $solution
}

# ------------------------------------------------------------------------------
# Currents
# ------------------------------------------------------------------------------

# Current that the elements drive into NODE, which must be a ground; this is
# what a zero-volt sense source there carries.
proc linear::ground_current {network voltages frequency node} {
    variable pi
    if {$node ni [dict get $network grounds]} {
        error "$node is not a ground, so no sense current flows into it"
    }
    set omega [expr {2 * $pi * $frequency}]
    set re 0.0
    set im 0.0
    foreach element [dict get $network elements] {
        set kind [lindex $element 0]
        if {$kind eq "gm"} {
            lassign $element - a b control reference value
            lassign [dict get $voltages $control] cr ci
            lassign [dict get $voltages $reference] rr ri
            set sign [expr {($b eq $node) - ($a eq $node)}]
            set re [expr {$re + $sign * $value * ($cr - $rr)}]
            set im [expr {$im + $sign * $value * ($ci - $ri)}]
            continue
        }
        lassign $element - a b value
        if {$a ne $node && $b ne $node} {
            continue
        }
        set other [expr {$a eq $node ? $b : $a}]
        lassign [dict get $voltages $other] vr vi
        if {$kind eq "g"} {
            set re [expr {$re + $value * $vr}]
            set im [expr {$im + $value * $vi}]
        } else {
            set re [expr {$re - $omega * $value * $vi}]
            set im [expr {$im + $omega * $value * $vr}]
        }
    }
    return [list $re $im]
}

proc linear::magnitude {complex} {
    lassign $complex re im
    expr {hypot($re, $im)}
}
