v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* datasheet_extra_pin.sym   anode_preamp symbol with a pin of no description
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IN dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=G0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=G1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=G2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=G3 dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=VREF dir=in}
T {IN} -95 -67.5 0 0 0.2 0.2 {}
T {OUT} 95 -67.5 0 1 0.2 0.2 {}
T {G0} -95 -7.5 0 0 0.2 0.2 {}
T {G1} -95 12.5 0 0 0.2 0.2 {}
T {G2} -95 32.5 0 0 0.2 0.2 {}
T {G3} -95 52.5 0 0 0.2 0.2 {}
T {VDD} -12.5 -95 0 0 0.2 0.2 {}
T {VSS} -12.5 80 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
