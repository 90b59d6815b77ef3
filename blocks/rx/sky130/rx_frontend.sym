v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 200 {}
T {@symname} -50 205 0 0 0.3 0.3 {}
T {@name} -50 -35 0 0 0.3 0.3 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=pd dir=inout}
T {pd} -55 -6 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=pd_ref dir=inout}
T {pd_ref} -55 34 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=dout dir=inout}
T {dout} -55 74 0 0 0.2 0.2 {}
L 7 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vdd_rx dir=inout}
T {vdd_rx} -55 114 0 0 0.2 0.2 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vss_rx dir=inout}
T {vss_rx} -55 154 0 0 0.2 0.2 {}
