# ==============================================================================
# files.tcl   whole-file reads and writes for the sizing scripts
# ==============================================================================
package require Tcl 8.6

namespace eval files {}

proc files::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc files::spit {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}
