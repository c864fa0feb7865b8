* ==============================================================================
* op_guesses.spice   operating-point guesses that a run replaces by its own
* ==============================================================================
* Each guess of IN and of an inner net of the cell instance x1 is a parameter
* ns_<net>,
* so that cace/op_prime.spice can set it to the voltage of the run's first
* operating point through alterparam and reset. The values are those of the
* extracted revision-3 block at tt, code 0, at rest. A guess fixes no voltage.
* These lines follow the include of sim/nodeset.spice in the header, and ngspice
* takes the later guess of a net; the header's guess on IN alone, left in
* place, kept gmin stepping in every point at ss_lv_cold. ngspice 45 stops with a .nodeset syntax
* error where a guess in braces names a net that the deck lacks, so only the
* decks of the cell's own benches, which hold every one of these nets, carry
* this file.
.param ns_in=0.475 ns_nrs=0.080 ns_x=0.723 ns_xz=0.722 ns_d1=0.934
.param ns_vbnf=0.733 ns_vbl=0.823 ns_vbb=0.948
.param ns_vg=1.043 ns_dl=1.106 ns_dt=0.499 ns_vr=0.935
.param ns_pi=1.141 ns_pb=1.128 ns_vk=0.856 ns_kb=0.341 ns_vc=0.212
.param ns_vbp=0.666 ns_vbn=0.733 ns_su=0.006
.nodeset v(in)={ns_in} v(x1.nrs)={ns_nrs} v(x1.x)={ns_x} v(x1.xz)={ns_xz} v(x1.d1)={ns_d1}
.nodeset v(x1.vbnf)={ns_vbnf} v(x1.vbl)={ns_vbl} v(x1.vbb)={ns_vbb}
.nodeset v(x1.vg)={ns_vg} v(x1.dl)={ns_dl} v(x1.dt)={ns_dt} v(x1.vr)={ns_vr}
.nodeset v(x1.pi)={ns_pi} v(x1.pb)={ns_pb} v(x1.vk)={ns_vk} v(x1.kb)={ns_kb}
.nodeset v(x1.vc)={ns_vc} v(x1.vbp)={ns_vbp} v(x1.vbn)={ns_vbn} v(x1.su)={ns_su}
