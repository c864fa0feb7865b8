* nodeset.spice   initial guesses for the anode_preamp operating point
* ==============================================================================
* These guesses, given to every simulation of the cell instance x1, start
* Newton near the real operating point. They fix no voltage. Each guess is a
* parameter ns_<net>, so that a deck can replace it by the point it has
* solved (benches/op_prime.spice) through alterparam and reset. The values are
* those of the extracted block at tt, code 0, at rest.
.param ns_in=0.475 ns_nrs=0.080 ns_x=0.723 ns_xz=0.722 ns_d1=0.934
.param ns_vbnf=0.733 ns_vbl=0.823 ns_vbb=0.948
.param ns_vg=1.043 ns_dl=1.106 ns_dt=0.499 ns_vr=0.935
.param ns_pi=1.141 ns_pb=1.128 ns_vk=0.856 ns_kb=0.341 ns_vc=0.212
.nodeset v(in)={ns_in} v(x1.nrs)={ns_nrs} v(x1.x)={ns_x} v(x1.xz)={ns_xz}
.nodeset v(x1.d1)={ns_d1}

* The res_xhigh_po model of the bias filters (RN, RL, RB) admits solutions
* with VBNF or VBL at kilovolts, which gmin stepping reached at one code in two
* of 80 mismatch samples and in the eight-block position bench. The filtered
* nodes get their guesses too.
.nodeset v(x1.vbnf)={ns_vbnf} v(x1.vbl)={ns_vbl} v(x1.vbb)={ns_vbb}

* The D1 servo, the mirror gate and the cascode, cancel and leg bias nodes
.nodeset v(x1.vg)={ns_vg} v(x1.dl)={ns_dl} v(x1.dt)={ns_dt} v(x1.vr)={ns_vr}
.nodeset v(x1.pi)={ns_pi} v(x1.pb)={ns_pb} v(x1.vk)={ns_vk} v(x1.kb)={ns_kb}
.nodeset v(x1.vc)={ns_vc}
