#!/usr/bin/env tclsh
# ==============================================================================
# runner_cace_fails.tcl   stand-in for a CACE run that fails
# ==============================================================================
puts "INFO     Running parameters: idd_tt"
puts "ERROR    Error: unknown subckt: x1 in out g0 g1 g2 g3 vdd 0 anode_preamp"
puts "INFO     CACE failed, skipping documentation generation."
exit 1
