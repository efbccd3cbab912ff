v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in sim_pinnumber=1}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in sim_pinnumber=2}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in sim_pinnumber=3}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out sim_pinnumber=4}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out sim_pinnumber=5}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=6}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=7}
T {inp} -95 -46 0 0 0.2 0.2 {}
T {inn} -95 -6 0 0 0.2 0.2 {}
T {clk} -95 34 0 0 0.2 0.2 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
T {outn} 95 14 0 1 0.2 0.2 {}
T {VDD} -12 -76 0 0 0.2 0.2 {}
T {VSS} -12 62 0 0 0.2 0.2 {}
T {@symname} -40 -20 0 0 0.25 0.25 {}
T {@name} 100 -100 0 0 0.2 0.2 {}
