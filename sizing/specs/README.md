# Sizing specs

`make size SPEC=NAME` reads `sizing/specs/NAME.tcl`, looks each device up in the gm/ID tables of
`sizing/tables/` and writes W, L and nf into the schematic through xschem. The spec runs in a safe
interpreter that knows two commands and nothing else:

```tcl
schematic xschem/NAME.sch
device M1 {type nfet_01v8_lvt  role "common gate"  corner ss_lv_cold  l 0.35  gm_id 14  id 60e-6  vds 0.3  vsb 0}
```

The schematic path is taken from the project root. A device is named as in the schematic (`name=M1`),
and its settings are these.

| key      | value                                                         |
|----------|---------------------------------------------------------------|
| `type`   | `nfet_01v8_lvt`, `pfet_01v8_lvt`, `nfet_01v8`, `nfet_05v0_nvt` or `pfet_01v8` |
| `role`   | free text                                                     |
| `corner` | `tt`, `ss_lv_cold`, `ss_lv_hot`, `ff_hv_cold` or `ff_hv_hot`  |
| `l`      | channel length in um, within the table's lengths               |
| `vds`    | drain-source voltage magnitude in V                           |
| `vsb`    | source-bulk voltage magnitude in V                            |
| `gm_id`  | gm/ID in 1/V, or instead `id_w`, the current density in A/um  |
| `id`     | drain current in A, or instead `gm`, the transconductance in S |

The width is ID divided by the current density, with ID = gm / (gm/ID) when gm is given. The width is
split into the fewest fingers of at most `finger_most` (8.0 um, from `layout/place_route.tcl`), and the
finger is rounded to 0.01 um, so W is nf times the rounded finger. A finger under 0.42 um is an error.

The tool edits a copy under `build/size/NAME/` and replaces the schematic only when the W, L and nf lines
of the named instances are the only lines that changed. `-tables FOLDER` and `-work FOLDER` point it at
other tables and another work folder.
