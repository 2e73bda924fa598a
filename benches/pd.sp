* LNA power-down current, every enable low

.param vdd=1.8

* The extracted netlist holds about 57000 resistors, which KLU solves several times
* faster than Sparse with the same figures.
.option klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS GENERATOR
* connected as in operation, so the current it can still push into ibias is counted
Iref ref 0 20u
Xref ref ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Xmirror ibias_out ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Vibias ibias_out ibias 0

* ENABLES
Vbias_en bias_en 0 0
Vslice2 slice_en2 0 0
Vslice1 slice_en1 0 0
Vslice0 slice_en0 0 0
Vlg1 lg1 0 0
Vlg0 lg0 0 0

* SOURCE AND LOAD
Rsource rf_in 0 50
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
op
let ipd = 1e6 * (-i(vdd) + i(vibias))
echo "ipd_ua = $&ipd"
.endc
.end
