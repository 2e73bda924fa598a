v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -regexp [xschem symbols] (^|/)nwell_ring_10x5.sym$] 1]]]/../spice/nwell_ring_10x5.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
L 7 60 0 80 0 {}
T {b} 55 -6 0 1 0.2 0.2 {}
T {@symname} -55 24 0 0 0.2 0.2 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
