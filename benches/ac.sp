* LNA gain and S11 from 0.7 to 1.1 GHz in HG, LG1 and LG2

.param vdd=1.8

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* BIAS GENERATOR
Iref ref 0 20u
Xref ref ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Xmirror ibias_out ref vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
Vibias ibias_out ibias 0

* ENABLES, HG
* lg[1] switches RF_LG1 in and lg[0] RF_LG2
Vbias_en bias_en 0 {vdd}
Vslice2 slice_en2 0 {vdd}
Vslice1 slice_en1 0 {vdd}
Vslice0 slice_en0 0 {vdd}
Vlg1 lg1 0 0
Vlg0 lg0 0 0

* SOURCE AND LOAD
* v(src) is the EMF of the 50 ohm source
Vsrc src 0 dc 0 ac 1
Rsource src rf_in 50
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
op
let high = v(vdd)
set high = $&high

* HG
* 81 points, 5 MHz apart: 41 in the band and one at 915 MHz
ac lin 81 0.7e9 1.1e9
let gain = db(v(rf_out) / (v(src) / 2))
let zin = v(rf_in) * 50 / (v(src) - v(rf_in))
let s11 = db((zin - 50) / (zin + 50))
meas ac hg_gain find gain at=915e6
meas ac hg_s11 max s11 from=0.8e9 to=1.0e9
echo "gain_db = $&hg_gain"
echo "s11_db = $&hg_s11"
set hg = $&hg_gain

* LG1: slices 0 and 1, RF_LG1 switched in
alter vslice2 dc = 0
alter vlg1 dc = $high
op
ac lin 81 0.7e9 1.1e9
let gain = db(v(rf_out) / (v(src) / 2))
meas ac lg1_gain find gain at=915e6
let lg1_step = $hg - lg1_gain
echo "lg1_step_db = $&lg1_step"

* LG2: slice 0, RF_LG2 switched in
alter vslice1 dc = 0
alter vlg1 dc = 0
alter vlg0 dc = $high
op
ac lin 81 0.7e9 1.1e9
let gain = db(v(rf_out) / (v(src) / 2))
meas ac lg2_gain find gain at=915e6
let lg2_step = $hg - lg2_gain
echo "lg2_step_db = $&lg2_step"
.endc
.end
