# ==============================================================================
# size_trio.tcl   sizing spec for the copy of size_trio.sch
# ==============================================================================
schematic build/tests/size/size_trio.sch

device M1 {type nfet_01v8_lvt  role "common gate"  corner ss_lv_cold  l 0.5   gm_id 15  id 60e-6    vds 0.2  vsb 0}
device M2 {type pfet_01v8_lvt  role "mirror"       corner tt          l 1     id_w 5e-6 id 40.1e-6  vds 0.4  vsb 0}
device M3 {type nfet_01v8      role "sink"         corner tt          l 0.75  gm_id 14  gm 0.5e-3   vds 0.3  vsb 0.15}
