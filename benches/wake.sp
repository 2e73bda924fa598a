* LNA wake from power-down, enables as steps at the sequencer's latest timing

.param vdd=1.8

* The extracted netlist holds about 57000 resistors, which KLU solves several times
* faster than Sparse with the same figures.
.option klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS GENERATOR
* mult gives the mismatch of four fingers, which the kit does not take from m.
Iref ref 0 20u
Xref ref ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Xmirror ibias_out ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Vibias ibias_out ibias 0

* ENABLES
* Each source holds its HG level for .op and .ac and steps for the transient, so the
* transient starts from the power-down DC state. bias_en rises at wake (2.001 ns, 1 ps
* off the step grid) and every slice 94 ns later, the sequencer's latest timing.
Vbias_en bias_en 0 dc {vdd} pwl(0 0 2.001n 0 2.101n {vdd})
Vslice2 slice_en2 0 dc {vdd} pwl(0 0 96.001n 0 96.101n {vdd})
Vslice1 slice_en1 0 dc {vdd} pwl(0 0 96.001n 0 96.101n {vdd})
Vslice0 slice_en0 0 dc {vdd} pwl(0 0 96.001n 0 96.101n {vdd})
Vlg1 lg1 0 0
Vlg0 lg0 0 0

* SOURCE AND LOAD
* -40 dBm available from 50 ohm is an EMF of 6.325 mV amplitude.
Vsrc src 0 dc 0 ac 1 sin(0 6.325m 915meg)
Rsource src rf_in 50
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
op
ac lin 1 915e6 915e6
let hg_gain = db(v(rf_out) / (v(src) / 2))
echo "hg_gain_db = $&hg_gain" > target.txt
tran 10p 300n 0 50p
rusage trantime > trantime.txt
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(src) v(rf_out) v(xdut.g) v(xdut.pb) v(bias_en) v(slice_en0)
.endc
.end
