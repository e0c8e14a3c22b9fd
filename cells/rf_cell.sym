v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 0 70 0 {}
L 4 -70 180 70 180 {}
L 4 -70 0 -70 180 {}
L 4 70 0 70 180 {}
L 4 -90 40 -70 40 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
L 4 -90 60 -70 60 {}
L 4 70 80 90 80 {}
L 4 70 100 90 100 {}
L 4 -90 80 -70 80 {}
L 4 70 120 90 120 {}
L 4 70 140 90 140 {}
L 4 0 -20 0 0 {}
L 4 0 180 0 200 {}
B 5 -92.5 37.5 -87.5 42.5 {name=wwl dir=in sim_pinnumber=1}
B 5 87.5 37.5 92.5 42.5 {name=wbl dir=inout sim_pinnumber=2}
B 5 87.5 57.5 92.5 62.5 {name=wblb dir=inout sim_pinnumber=3}
B 5 -92.5 57.5 -87.5 62.5 {name=rwl_a dir=in sim_pinnumber=4}
B 5 87.5 77.5 92.5 82.5 {name=rbl_a dir=inout sim_pinnumber=5}
B 5 87.5 97.5 92.5 102.5 {name=rblb_a dir=inout sim_pinnumber=6}
B 5 -92.5 77.5 -87.5 82.5 {name=rwl_b dir=in sim_pinnumber=7}
B 5 87.5 117.5 92.5 122.5 {name=rbl_b dir=inout sim_pinnumber=8}
B 5 87.5 137.5 92.5 142.5 {name=rblb_b dir=inout sim_pinnumber=9}
B 5 -2.5 -22.5 2.5 -17.5 {name=vpwr dir=inout sim_pinnumber=10}
B 5 -2.5 197.5 2.5 202.5 {name=vgnd dir=inout sim_pinnumber=11}
T {wwl} -65 40 0 0 0.2 0.2 {vcenter=true}
T {wbl} 65 40 0 1 0.2 0.2 {vcenter=true}
T {wblb} 65 60 0 1 0.2 0.2 {vcenter=true}
T {rwl_a} -65 60 0 0 0.2 0.2 {vcenter=true}
T {rbl_a} 65 80 0 1 0.2 0.2 {vcenter=true}
T {rblb_a} 65 100 0 1 0.2 0.2 {vcenter=true}
T {rwl_b} -65 80 0 0 0.2 0.2 {vcenter=true}
T {rbl_b} 65 120 0 1 0.2 0.2 {vcenter=true}
T {rblb_b} 65 140 0 1 0.2 0.2 {vcenter=true}
T {vpwr} 5 5 0 0 0.2 0.2 {}
T {vgnd} 5 163 0 0 0.2 0.2 {}
T {@symname} -70 210 0 0 0.25 0.25 {}
T {@name} -70 -25 0 0 0.25 0.25 {}
