# ==============================================================================
# anode_preamp.tcl   layout of the anode preamplifier
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout place_route.tcl]

set netlist [file join $root netlist anode_preamp.spice]
set outdir  [file join $root build layout]
if {[info exists env(LAYOUT_OUT)] && $env(LAYOUT_OUT) ne ""} {
    set outdir $env(LAYOUT_OUT)
}

# ------------------------------------------------------------------------------
# Placement table
# ------------------------------------------------------------------------------
# One braced row per line, the top row first, instances left to right by their
# netlist names.  NAME places every copy of an instance (its m), NAME:k the
# next k copies, so a matched group can interleave (XA:1 XB:2 XA:1).  Every
# copy must be placed exactly once.  An empty table places the devices in
# netlist order, PMOS rows above resistor rows above NMOS rows, and prints the
# table it used.
set rows {
    {XL XLR XFL XBL XBR XFB XMP1 XMP2 XMSA XKP XDL XDM XQA XQB}
    {XB XM1 XCZ XMB XNL XNB XMN1 XMN2 XMSB XMSC XFN}
    {XRZ XRL XRB XRN XRS XRR}
    {XPI XCI XPB XCB XP0 XC0 XP1 XC1 XP2 XC2 XP3 XC3 XMVC}
    {XWU0 XWP0 XWU1 XWP1 XWU2 XWP2 XWU3 XWP3 XIP0 XJP0 XIP1 XJP1 XIP2 XJP2 XIP3 XJP3}
    {XNVC XWN0 XWN1 XWN2 XWN3 XTB XT0 XT1 XT2 XT3 XKR XFK XKB XK0 XK1 XK2 XK3}
    {XIN0 XJN0 XIN1 XJN1 XIN2 XJN2 XIN3 XJN3 XDA XDB XDT XRK}
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
if {[catch {place_route::build -cell anode_preamp -netlist $netlist -rows $rows \
        -outdir $outdir -substrate VSS} message]} {
    puts stderr "anode_preamp.tcl: $message"
    exit 1
}
quit -noprompt
