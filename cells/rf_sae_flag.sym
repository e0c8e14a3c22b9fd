v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 40 80 40 {}
L 4 0 -20 0 0 {}
L 4 0 100 0 120 {}
B 5 -82.5 37.5 -77.5 42.5 {name=sae dir=in sim_pinnumber=1}
B 5 -82.5 57.5 -77.5 62.5 {name=clk dir=in sim_pinnumber=2}
B 5 -82.5 77.5 -77.5 82.5 {name=done dir=inout sim_pinnumber=3}
B 5 77.5 37.5 82.5 42.5 {name=flag dir=out sim_pinnumber=4}
B 5 -2.5 -22.5 2.5 -17.5 {name=vpwr dir=inout sim_pinnumber=5}
B 5 -2.5 117.5 2.5 122.5 {name=vgnd dir=inout sim_pinnumber=6}
T {sae} -55 40 0 0 0.2 0.2 {vcenter=true}
T {clk} -55 60 0 0 0.2 0.2 {vcenter=true}
T {done} -55 80 0 0 0.2 0.2 {vcenter=true}
T {flag} 55 40 0 1 0.2 0.2 {vcenter=true}
T {vpwr} 5 5 0 0 0.2 0.2 {}
T {vgnd} 5 83 0 0 0.2 0.2 {}
T {@symname} -60 130 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
