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
L 4 -60 400 60 400 {}
L 4 -60 0 -60 400 {}
L 4 60 0 60 400 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 -80 100 -60 100 {}
L 4 -80 120 -60 120 {}
L 4 -80 140 -60 140 {}
L 4 -80 160 -60 160 {}
L 4 -80 180 -60 180 {}
L 4 -80 200 -60 200 {}
L 4 -80 220 -60 220 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
L 4 60 140 80 140 {}
L 4 60 160 80 160 {}
L 4 60 180 80 180 {}
L 4 60 200 80 200 {}
L 4 60 220 80 220 {}
L 4 60 240 80 240 {}
L 4 60 260 80 260 {}
L 4 60 280 80 280 {}
L 4 60 300 80 300 {}
L 4 60 320 80 320 {}
L 4 60 340 80 340 {}
L 4 60 360 80 360 {}
L 4 60 380 80 380 {}
L 4 0 -20 0 0 {}
L 4 0 400 0 420 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clk dir=in sim_pinnumber=1}
B 5 -82.5 57.5 -77.5 62.5 {name=c0 dir=in sim_pinnumber=2}
B 5 -82.5 77.5 -77.5 82.5 {name=c0b dir=in sim_pinnumber=3}
B 5 -82.5 97.5 -77.5 102.5 {name=c1 dir=in sim_pinnumber=4}
B 5 -82.5 117.5 -77.5 122.5 {name=c1b dir=in sim_pinnumber=5}
B 5 -82.5 137.5 -77.5 142.5 {name=c2 dir=in sim_pinnumber=6}
B 5 -82.5 157.5 -77.5 162.5 {name=c2b dir=in sim_pinnumber=7}
B 5 -82.5 177.5 -77.5 182.5 {name=c3 dir=in sim_pinnumber=8}
B 5 -82.5 197.5 -77.5 202.5 {name=c3b dir=in sim_pinnumber=9}
B 5 -82.5 217.5 -77.5 222.5 {name=vbp dir=in sim_pinnumber=10}
B 5 77.5 37.5 82.5 42.5 {name=sae dir=out sim_pinnumber=11}
B 5 77.5 57.5 82.5 62.5 {name=saeb dir=out sim_pinnumber=12}
B 5 77.5 77.5 82.5 82.5 {name=sl0 dir=out sim_pinnumber=13}
B 5 77.5 97.5 82.5 102.5 {name=sl1 dir=out sim_pinnumber=14}
B 5 77.5 117.5 82.5 122.5 {name=sl2 dir=out sim_pinnumber=15}
B 5 77.5 137.5 82.5 142.5 {name=sl3 dir=out sim_pinnumber=16}
B 5 77.5 157.5 82.5 162.5 {name=sl4 dir=out sim_pinnumber=17}
B 5 77.5 177.5 82.5 182.5 {name=sl5 dir=out sim_pinnumber=18}
B 5 77.5 197.5 82.5 202.5 {name=sl6 dir=out sim_pinnumber=19}
B 5 77.5 217.5 82.5 222.5 {name=sl7 dir=out sim_pinnumber=20}
B 5 77.5 237.5 82.5 242.5 {name=sl8 dir=out sim_pinnumber=21}
B 5 77.5 257.5 82.5 262.5 {name=sl9 dir=out sim_pinnumber=22}
B 5 77.5 277.5 82.5 282.5 {name=sl10 dir=out sim_pinnumber=23}
B 5 77.5 297.5 82.5 302.5 {name=sl11 dir=out sim_pinnumber=24}
B 5 77.5 317.5 82.5 322.5 {name=sl12 dir=out sim_pinnumber=25}
B 5 77.5 337.5 82.5 342.5 {name=sl13 dir=out sim_pinnumber=26}
B 5 77.5 357.5 82.5 362.5 {name=sl14 dir=out sim_pinnumber=27}
B 5 77.5 377.5 82.5 382.5 {name=sl15 dir=out sim_pinnumber=28}
B 5 -2.5 -22.5 2.5 -17.5 {name=vpwr dir=inout sim_pinnumber=29}
B 5 -2.5 417.5 2.5 422.5 {name=vgnd dir=inout sim_pinnumber=30}
T {clk} -55 40 0 0 0.2 0.2 {vcenter=true}
T {c0} -55 60 0 0 0.2 0.2 {vcenter=true}
T {c0b} -55 80 0 0 0.2 0.2 {vcenter=true}
T {c1} -55 100 0 0 0.2 0.2 {vcenter=true}
T {c1b} -55 120 0 0 0.2 0.2 {vcenter=true}
T {c2} -55 140 0 0 0.2 0.2 {vcenter=true}
T {c2b} -55 160 0 0 0.2 0.2 {vcenter=true}
T {c3} -55 180 0 0 0.2 0.2 {vcenter=true}
T {c3b} -55 200 0 0 0.2 0.2 {vcenter=true}
T {vbp} -55 220 0 0 0.2 0.2 {vcenter=true}
T {sae} 55 40 0 1 0.2 0.2 {vcenter=true}
T {saeb} 55 60 0 1 0.2 0.2 {vcenter=true}
T {sl0} 55 80 0 1 0.2 0.2 {vcenter=true}
T {sl1} 55 100 0 1 0.2 0.2 {vcenter=true}
T {sl2} 55 120 0 1 0.2 0.2 {vcenter=true}
T {sl3} 55 140 0 1 0.2 0.2 {vcenter=true}
T {sl4} 55 160 0 1 0.2 0.2 {vcenter=true}
T {sl5} 55 180 0 1 0.2 0.2 {vcenter=true}
T {sl6} 55 200 0 1 0.2 0.2 {vcenter=true}
T {sl7} 55 220 0 1 0.2 0.2 {vcenter=true}
T {sl8} 55 240 0 1 0.2 0.2 {vcenter=true}
T {sl9} 55 260 0 1 0.2 0.2 {vcenter=true}
T {sl10} 55 280 0 1 0.2 0.2 {vcenter=true}
T {sl11} 55 300 0 1 0.2 0.2 {vcenter=true}
T {sl12} 55 320 0 1 0.2 0.2 {vcenter=true}
T {sl13} 55 340 0 1 0.2 0.2 {vcenter=true}
T {sl14} 55 360 0 1 0.2 0.2 {vcenter=true}
T {sl15} 55 380 0 1 0.2 0.2 {vcenter=true}
T {vpwr} 5 5 0 0 0.2 0.2 {}
T {vgnd} 5 383 0 0 0.2 0.2 {}
T {@symname} -60 430 0 0 0.25 0.25 {}
T {@name} -60 -25 0 0 0.25 0.25 {}
