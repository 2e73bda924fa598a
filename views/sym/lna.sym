v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generated="blocks/lna/schematic.tcl (make lna) from blocks/lna/lna.sizing, do not edit"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path [lindex [lsearch -inline -index 1 -regexp [xschem symbols] (^|/)lna.sym$] 1]]]/../spice/lna.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf_in dir=inout}
L 7 -80 0 -60 0 {}
T {rf_in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=rf_out dir=inout}
L 7 60 0 80 0 {}
T {rf_out} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
L 7 -80 20 -60 20 {}
T {ibias} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_en dir=inout}
L 7 -80 40 -60 40 {}
T {bias_en} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=slice_en[2] dir=inout}
L 7 -80 60 -60 60 {}
T {slice_en[2]} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=slice_en[1] dir=inout}
L 7 -80 80 -60 80 {}
T {slice_en[1]} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=slice_en[0] dir=inout}
L 7 -80 100 -60 100 {}
T {slice_en[0]} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=lg[1] dir=inout}
L 7 -80 120 -60 120 {}
T {lg[1]} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=lg[0] dir=inout}
L 7 -80 140 -60 140 {}
T {lg[0]} -55 134 0 0 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 7 60 20 80 20 {}
T {vdd} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 7 60 40 80 40 {}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -55 164 0 0 0.2 0.2 {}
T {@name} -55 -36 0 0 0.2 0.2 {}
