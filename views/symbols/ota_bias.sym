v {xschem version=3.4.5 file_version=1.2
* Written by python -m manhattan.views. Do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ota_bias is defined in build/netlist/ota_bias.spice"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vbn dir=out sim_pinnumber=1}
L 4 80 -30 60 -30 {}
T {vbn} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vbp dir=inout sim_pinnumber=2}
L 4 80 -10 60 -10 {}
T {vbp} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vcn dir=out sim_pinnumber=3}
L 4 80 10 60 10 {}
T {vcn} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vcp dir=out sim_pinnumber=4}
L 4 80 30 60 30 {}
T {vcp} 55 26 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=5}
L 4 0 -80 0 -60 {}
T {vdd} 0 -54 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=6}
L 4 0 80 0 60 {}
T {vss} 0 46 0 0 0.2 0.2 {hcenter=true}
T {ota_bias} -50 -10 0 0 0.3 0.3 {}
T {@name} -50 8 0 0 0.2 0.2 {}
