* LNA gain at 915 MHz and S11 from 0.8 to 1.0 GHz in HG, gain in LG1 and LG2

.param vdd=1.8

* The extracted netlist holds about 57000 resistors, which KLU solves several times
* faster than Sparse with the same figures.
.option klu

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
* Nine points 25 MHz apart across the band for S11 and one at 915 MHz for the gain.
* Each point of the extracted netlist costs about a second, so the sweep is kept short.
ac lin 9 0.8e9 1.0e9
let zin = v(rf_in) * 50 / (v(src) - v(rf_in))
let s11 = db((zin - 50) / (zin + 50))
meas ac hg_s11 max s11 from=0.8e9 to=1.0e9
echo "s11_db = $&hg_s11"
ac lin 1 915e6 915e6
let gain = db(v(rf_out) / (v(src) / 2))
let hg_gain = mean(gain)
echo "gain_db = $&hg_gain"
set hg = $&hg_gain

* LG1: slices 0 and 1, RF_LG1 switched in
alter vslice2 dc = 0
alter vlg1 dc = $high
op
ac lin 1 915e6 915e6
let gain = db(v(rf_out) / (v(src) / 2))
let lg1_gain = mean(gain)
let lg1_step = $hg - lg1_gain
echo "lg1_step_db = $&lg1_step"

* LG2: slice 0, RF_LG2 switched in
alter vslice1 dc = 0
alter vlg1 dc = 0
alter vlg0 dc = $high
op
ac lin 1 915e6 915e6
let gain = db(v(rf_out) / (v(src) / 2))
let lg2_gain = mean(gain)
let lg2_step = $hg - lg2_gain
echo "lg2_step_db = $&lg2_step"
.endc
.end
