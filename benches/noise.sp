* LNA noise figure at 915 MHz, source noise at 290 K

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
Vbias_en bias_en 0 {vdd}
Vslice2 slice_en2 0 {vdd}
Vslice1 slice_en1 0 {vdd}
Vslice0 slice_en0 0 {vdd}
Vlg1 lg1 0 0
Vlg0 lg0 0 0

* SOURCE AND LOAD
* The source resistor is noiseless, so the input noise is the circuit's own at the
* corner temperature, and F refers it to a 50 ohm source at 290 K.
Vsrc src 0 dc 0 ac 1
Rsource src rf_in 50 noisy=0
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
set sqrnoise
noise v(rf_out) vsrc lin 1 915e6 915e6
setplot noise1
let factor = 1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50)
let nf = 10 * log10(factor)
echo "nf_db = $&nf"
.endc
.end
