v {xschem version=3.4.5 file_version=1.2
* Written by python -m manhattan.views. Do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ota_folded_cascode is defined in build/netlist/ota_folded_cascode.spice"
}
V {}
S {}
E {}
L 4 -80 -80 80 0 {}
L 4 80 0 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in sim_pinnumber=1}
L 4 -100 -40 -80 -40 {}
T {inp} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=inn dir=in sim_pinnumber=2}
L 4 -100 40 -80 40 {}
T {inn} -75 36 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out sim_pinnumber=3}
L 4 100 0 80 0 {}
T {out} 75 -4 0 1 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vbn dir=in sim_pinnumber=4}
L 4 -20 100 -20 50 {}
T {vbn} -20 36 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vbp dir=in sim_pinnumber=5}
L 4 -20 -100 -20 -50 {}
T {vbp} -20 -44 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 97.5 22.5 102.5 {name=vcn dir=in sim_pinnumber=6}
L 4 20 100 20 30 {}
T {vcn} 20 16 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -102.5 22.5 -97.5 {name=vcp dir=in sim_pinnumber=7}
L 4 20 -100 20 -30 {}
T {vcp} 20 -24 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout sim_pinnumber=8}
L 4 -60 -100 -60 -70 {}
T {vdd} -60 -64 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout sim_pinnumber=9}
L 4 -60 100 -60 70 {}
T {vss} -60 56 0 0 0.2 0.2 {hcenter=true}
T {ota_folded_cascode} 30 -60 0 0 0.3 0.3 {}
T {@name} 30 -42 0 0 0.2 0.2 {}
