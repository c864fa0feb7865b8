# ==============================================================================
# anode_preamp.tcl   sizing spec of the anode preamplifier, revision 3
# ==============================================================================
schematic xschem/anode_preamp.sch

# Design point at tt with code 15, from the study in doc/noise_supply_study.rst.
# The booster and M1, the native device, are set by current density (gm/ID 22.6
# for the booster at tt). Their currents follow the load ratio and MB (16 IREF).
# Mirror units, MB and the cancel sinks keep 2 um and 0.5 um fingers drawn in the
# schematic, because they are set by ratio to their references and the tool
# would split them into 8 um fingers. Names are the schematic's, without the X
# that the netlist adds.

# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------
device B    {type nfet_01v8_lvt  role "booster"             corner tt  l 0.5  id_w 2.7637e-7 id 87.0e-6 vds 0.72  vsb 0}
device M1   {type nfet_05v0_nvt  role "common gate"         corner tt  l 0.9  id_w 7.4244e-7 id 56.5e-6 vds 0.46  vsb 0.47}

# ------------------------------------------------------------------------------
# Booster load and bleed, low gm/ID
# ------------------------------------------------------------------------------
# Each mirror and its reference share one gm/ID, so their widths keep the
# current ratio (30.5 for the load, 11 for the bleed).
device L    {type pfet_01v8_lvt  role "booster load"        corner tt  l 1    gm_id 8.3   id 87.0e-6   vds 0.44  vsb 0}
device LR   {type pfet_01v8_lvt  role "load reference"      corner tt  l 1    gm_id 8.3   id 2.85e-6   vds 0.44  vsb 0}
device BL   {type pfet_01v8_lvt  role "bleed into D1"       corner tt  l 2    gm_id 12.7  id 38.94e-6  vds 0.39  vsb 0}
device BR   {type pfet_01v8_lvt  role "bleed reference"     corner tt  l 2    gm_id 12.7  id 3.54e-6   vds 0.39  vsb 0}
