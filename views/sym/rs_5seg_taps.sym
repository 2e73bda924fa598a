v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -regexp [xschem symbols] (^|/)rs_5seg_taps.sym$] 1]]]/../spice/rs_5seg_taps.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 140 60 140 {}
L 4 -60 -20 -60 140 {}
L 4 60 -20 60 140 {}
B 5 77.5 -2.5 82.5 2.5 {name=r0 dir=inout}
L 7 60 0 80 0 {}
T {r0} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=r1 dir=inout}
L 7 60 20 80 20 {}
T {r1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=r2 dir=inout}
L 7 60 40 80 40 {}
T {r2} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=r3 dir=inout}
L 7 60 60 80 60 {}
T {r3} 55 54 0 1 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=r4 dir=inout}
L 7 60 80 80 80 {}
T {r4} 55 74 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=r5 dir=inout}
L 7 60 100 80 100 {}
T {r5} 55 94 0 1 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=b dir=inout}
L 7 60 120 80 120 {}
T {b} 55 114 0 1 0.2 0.2 {}
T {@symname} -55 144 0 0 0.2 0.2 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
