v {xschem version=3.4.5 file_version=1.2
* Written by python -m manhattan.views. Do not edit by hand.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* ctia is defined in build/netlist/ctia.spice"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in dir=inout sim_pinnumber=1}
L 4 -120 -100 -100 -100 {}
T {in} -95 -104 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out sim_pinnumber=2}
L 4 120 0 100 0 {}
T {out} 95 -4 0 1 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vref dir=in sim_pinnumber=3}
L 4 -120 -80 -100 -80 {}
T {vref} -95 -84 0 0 0.2 0.2 {}
B 5 17.5 137.5 22.5 142.5 {name=vbn dir=in sim_pinnumber=4}
L 4 20 140 20 120 {}
T {vbn} 20 106 0 0 0.2 0.2 {hcenter=true}
B 5 17.5 -142.5 22.5 -137.5 {name=vbp dir=in sim_pinnumber=5}
L 4 20 -140 20 -120 {}
T {vbp} 20 -114 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 137.5 62.5 142.5 {name=vcn dir=in sim_pinnumber=6}
L 4 60 140 60 120 {}
T {vcn} 60 106 0 0 0.2 0.2 {hcenter=true}
B 5 57.5 -142.5 62.5 -137.5 {name=vcp dir=in sim_pinnumber=7}
L 4 60 -140 60 -120 {}
T {vcp} 60 -114 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pos_int dir=in sim_pinnumber=8}
L 4 -120 -40 -100 -40 {}
T {pos_int} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pos_int_b dir=in sim_pinnumber=9}
L 4 -120 -20 -100 -20 {}
T {pos_int_b} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=neg_int dir=in sim_pinnumber=10}
L 4 -120 0 -100 0 {}
T {neg_int} -95 -4 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=neg_int_b dir=in sim_pinnumber=11}
L 4 -120 20 -100 20 {}
T {neg_int_b} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=sel1 dir=in sim_pinnumber=12}
L 4 -120 40 -100 40 {}
T {sel1} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=sel1_b dir=in sim_pinnumber=13}
L 4 -120 60 -100 60 {}
T {sel1_b} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=sel2 dir=in sim_pinnumber=14}
L 4 -120 80 -100 80 {}
T {sel2} -95 76 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=sel2_b dir=in sim_pinnumber=15}
L 4 -120 100 -100 100 {}
T {sel2_b} -95 96 0 0 0.2 0.2 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout sim_pinnumber=16}
L 4 -20 -140 -20 -120 {}
T {vdd} -20 -114 0 0 0.2 0.2 {hcenter=true}
B 5 -22.5 137.5 -17.5 142.5 {name=vss dir=inout sim_pinnumber=17}
L 4 -20 140 -20 120 {}
T {vss} -20 106 0 0 0.2 0.2 {hcenter=true}
T {ctia} -10 -40 0 0 0.3 0.3 {}
T {@name} -10 -22 0 0 0.2 0.2 {}
T {vref = 0.57 V +/- 10 mV} -10 40 0 0 0.2 0.2 {}
