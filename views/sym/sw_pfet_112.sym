v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -regexp [xschem symbols] (^|/)sw_pfet_112.sym$] 1]]]/../spice/sw_pfet_112.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 77.5 -2.5 82.5 2.5 {name=d dir=inout}
L 7 60 0 80 0 {}
T {d} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=g dir=inout}
L 7 -80 0 -60 0 {}
T {g} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=s dir=inout}
L 7 60 20 80 20 {}
T {s} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=en0 dir=inout}
L 7 60 40 80 40 {}
T {en0} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=en1 dir=inout}
L 7 60 60 80 60 {}
T {en1} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=en2 dir=inout}
L 7 60 80 80 80 {}
T {en2} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=x0 dir=inout}
L 7 60 100 80 100 {}
T {x0} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=x1 dir=inout}
L 7 60 120 80 120 {}
T {x1} 55 114 0 1 0.2 0.2 {}
B 5 77.5 137.5 82.5 142.5 {name=x2 dir=inout}
L 7 60 140 80 140 {}
T {x2} 55 134 0 1 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=b dir=inout}
L 7 60 160 80 160 {}
T {b} 55 154 0 1 0.2 0.2 {}
T {@symname} -55 184 0 0 0.2 0.2 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
