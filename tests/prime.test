# ==============================================================================
# prime.test   the run's first operating point as the guesses of later ones
# ==============================================================================
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here run_bench.tcl]
source [file join [file dirname $here] cace make_benches.tcl]

set root    $run_bench::root
set cases   [file join $root tests cases]
set derived [file join $root build tests derived]
set prime   [file join $root cace op_prime.spice]
set guesses [file join $root cace op_guesses.spice]
file mkdir $derived

# The file's own text without its leading comments, as the generator expands it
proc body {path} {
    set lines [split [string trimright [run_bench::slurp $path] \n] \n]
    while {[llength $lines] && [string index [lindex $lines 0] 0] eq "*"} {
        set lines [lrange $lines 1 end]
    }
    join $lines \n
}

# IN at 0.45 V and a cell with every guessed net on a source of its own. Net
# x sits at xv and
# every other at 0.5 V; a net named in drop is left out of the cell, and one
# named in unguessed loses its guess in the deck. The probes follow the
# guesses ns_in, ns_x and ns_vk, so an operating point after the prime reads
# them.
# Returns {status log}.
proc prime_run {xv {drop {}} {unguessed {}}} {
    variable ::root
    set folder [run_bench::folder prime]
    set cell {}
    # the inner nets of the generator's list, which starts with IN
    foreach net [lrange [make_benches::guess_nets $::prime $::guesses] 1 end] {
        if {$net in $drop} continue
        set volts [expr {$net eq "x" ? $xv : 0.5}]
        lappend cell [format "V%-5s %-5s vss  %s" $net $net $volts]
        lappend cell [format "R%-5s %-5s vss  1k" $net $net]
    }
    set guessed [body $::guesses]
    foreach net $unguessed {
        set guessed [string map [list " v(x1.$net)=\{ns_$net\}" ""] $guessed]
    }
    set text [join [list \
        "* prime stand-in" \
        ".param vdd=1.5" \
        ".subckt cell vdd vss" {*}$cell ".ends" \
        "x1 vdd 0 cell" \
        "Vin in 0 0.45" \
        "Vdd vdd 0 {vdd}" \
        $guessed \
        "Vpx probe_x 0 {ns_x}" \
        "Vpk probe_vk 0 {ns_vk}" \
        "Vpi probe_in 0 {ns_in}" \
        ".control" \
        [body $::prime] \
        "op" \
        "print v(probe_in) v(probe_x) v(probe_vk)" \
        ".endc" ".end"] \n]
    run_bench::spit [file join $folder run.spice] $text\n
    set log [file join $folder run.log]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec ngspice -b [file join $folder run.spice] > $log 2>@1} message]
    set output [run_bench::slurp $log]
    if {$status == 0 && [spice::fatal_line $output] ne ""} {
        set status 1
    }
    list $status $output
}

# The word the prime printed and the three probes after it
proc primed {result} {
    lassign $result status output
    if {$status} {
        return [list failed]
    }
    set word none
    if {[string match "*primed the guesses of the run*" $output]} {
        set word primed
    } elseif {[string match "*kept the fixed guesses*" $output]} {
        set word kept
    }
    set probes {}
    foreach name {probe_in probe_x probe_vk} {
        if {![regexp "v\\($name\\) = (\\S+)" $output -> value]} {
            error "no $name in the log"
        }
        lappend probes [format %.4f $value]
    }
    list $word {*}$probes
}

# ==============================================================================
# The prime in a deck
# ==============================================================================

test prime-1.1 {the guesses take the first point's voltages: IN at 0.45 V, x at 0.6 V, vk at 0.5 V} -body {
    primed [prime_run 0.6]
} -result {primed 0.4500 0.6000 0.5000}

test prime-1.2 {x 10 mV above the upper rail: the file's guesses stay} -body {
    primed [prime_run 1.81]
} -result {kept 0.4750 0.7230 0.8560}

test prime-1.3 {x 10 mV inside the upper rail: the guesses take the point} -body {
    primed [prime_run 1.79]
} -result {primed 0.4500 1.7900 0.5000}

test prime-1.4 {x 10 mV below the lower rail: the file's guesses stay} -body {
    primed [prime_run -0.31]
} -result {kept 0.4750 0.7230 0.8560}

test prime-1.5 {x 10 mV inside the lower rail: the guesses take the point} -body {
    primed [prime_run -0.29]
} -result {primed 0.4500 -0.2900 0.5000}

# A reset clears the option, so only a run that keeps the fixed guesses shows
# that the prime sets it back.
test prime-1.8 {the prime's point goes straight to dynamic gmin stepping, and the next one starts by plain Newton, primed or not} -body {
    set found {}
    foreach {xv said} {0.6 {primed the guesses} 1.81 {kept the fixed guesses}} {
        lassign [prime_run $xv] status log
        lappend found $status [regexp -all -line {Starting dynamic gmin stepping} $log] \
            [string match "*$said*" $log]
    }
    return $found
} -result {0 1 1 0 1 1}

test prime-1.6 {a net in the prime's list that the cell lacks fails the run} -body {
    set result [prime_run 0.6 kb kb]
    list [primed $result] [regexp {vector x1\.kb} [lindex $result 1]]
} -result {failed 1}

# ngspice 45 stops at a guess in braces on a net that the deck lacks
test prime-1.7 {a guess on a net that the cell lacks fails the run} -body {
    set result [prime_run 0.6 kb]
    list [primed $result] [regexp {\.nodeset syntax error} [lindex $result 1]]
} -result {failed 1}

# ==============================================================================
# The guesses' parameters against the prime's list
# ==============================================================================

test guess-1.1 {the landed files agree on the twenty guessed nets} -body {
    make_benches::guess_nets $prime $guesses
} -result {in nrs x xz d1 vbnf vbl vbb vg dl dt vr pi pb vk kb vc vbp vbn su}

test guess-1.2 {a guess without its parameter fails} -body {
    set path [file join $derived guesses_no_vk.spice]
    run_bench::spit $path [string map {" ns_vk=0.856" ""} [run_bench::slurp $guesses]]
    make_benches::guess_nets $prime $path
} -returnCodes error -match glob -result {*guesses_no_vk.spice has no parameter ns_vk for the guess that *op_prime.spice sets}

test guess-1.3 {a parameter that the prime does not set fails} -body {
    set path [file join $derived guesses_extra.spice]
    run_bench::spit $path "[run_bench::slurp $guesses].param ns_vout=0.35\n"
    make_benches::guess_nets $prime $path
} -returnCodes error -match glob -result {*guesses_extra.spice has the parameter ns_vout, which *op_prime.spice does not set}

test guess-1.4 {a prime without its list fails} -body {
    set path [file join $derived prime_no_list.spice]
    run_bench::spit $path [string map {"set op_guess_cell = (" "set op_guess_cell ("} [run_bench::slurp $prime]]
    make_benches::guess_nets $path $guesses
} -returnCodes error -match glob -result {*prime_no_list.spice sets no single list op_guess_cell}

test guess-1.5 {a missing guesses file fails} -body {
    make_benches::guess_nets $prime [file join $cases nokit_guesses.spice]
} -returnCodes error -match glob -result {cannot read the guesses file *nokit_guesses.spice}

cleanupTests
