v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -regexp [xschem symbols] (^|/)rb_lna.sym$] 1]]]/../spice/rb_lna.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
B 5 77.5 -2.5 82.5 2.5 {name=r0 dir=inout}
L 7 60 0 80 0 {}
T {r0} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=r1 dir=inout}
L 7 60 20 80 20 {}
T {r1} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=b dir=inout}
L 7 60 40 80 40 {}
T {b} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 64 0 0 0.2 0.2 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
