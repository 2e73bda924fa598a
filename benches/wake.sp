* LNA wake from power-down, enables from the mode and wake sequencer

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

* SEQUENCER
* blocks/lna/rtl/sequencer.v compiled for d_cosim by Verilator (make), clocked at 32 MHz in
* HG. A clock edge falls at 2.000 ns and wake rises 1 ps later, so the synchroniser misses it
* for a whole cycle, the worst phase. The bridges and the sequencer add 1 ps each, and the
* enables leave with 100 ps edges.
.model sequencer d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=1p
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
Vclk clk 0 pulse(0 {vdd} 1.9995n 1p 1p 15.624n 31.25n)
* On the VPI route Icarus holds an input at x until it first changes, so the reset falls
* after the start and wake and mode pulse once inside it. An unknown output is 0 V.
Vrst rst_n 0 pwl(0 {vdd} 0.25n {vdd} 0.251n 0 1.0005n 0 1.0015n {vdd})
Vwake wake 0 pwl(0 0 0.3n 0 0.301n {vdd} 0.5n {vdd} 0.501n 0 2.0005n 0 2.0015n {vdd})
Vmode mode 0 pwl(0 0 0.3n 0 0.301n {vdd} 0.5n {vdd} 0.501n 0)
Abridge_in [clk rst_n wake mode mode] [d_clk d_rst_n d_wake d_mode1 d_mode0] to_digital
Aseq [d_clk d_rst_n d_wake d_mode1 d_mode0] [d_bias_en d_slice2 d_slice1 d_slice0 d_lg1 d_lg0 d_ready]
+ sequencer
Abridge_out [d_bias_en d_slice2 d_slice1 d_slice0 d_lg1 d_lg0 d_ready]
+ [dac_bias_en dac_slice2 dac_slice1 dac_slice0 lg1 lg0 ready] to_analog

* ENABLES
* The series sources hold the HG levels for .op and .ac and add nothing in the transient,
* which starts from the sequencer in reset, the power-down DC state. Each bridge drives its
* source through 1 ohm: with the bridge's output node between two ideal sources the extracted
* run took several times as long for the same figures.
Rbias_en dac_bias_en seq_bias_en 1
Rslice2 dac_slice2 seq_slice2 1
Rslice1 dac_slice1 seq_slice1 1
Rslice0 dac_slice0 seq_slice0 1
Vbias_en bias_en seq_bias_en dc {vdd} pwl(0 0)
Vslice2 slice_en2 seq_slice2 dc {vdd} pwl(0 0)
Vslice1 slice_en1 seq_slice1 dc {vdd} pwl(0 0)
Vslice0 slice_en0 seq_slice0 dc {vdd} pwl(0 0)

* SOURCE AND LOAD
* -40 dBm available from 50 ohm is an EMF of 6.325 mV amplitude.
Vsrc src 0 dc 0 ac 1 sin(0 6.325m 915meg)
Rsource src rf_in 50
Cload rf_out 0 100f

Xdut rf_in rf_out ibias bias_en slice_en2 slice_en1 slice_en0 lg1 lg0 vdd 0 lna

.control
set num_threads=1
op
let half_vdd = v(vdd) / 2
set half = $&half_vdd
ac lin 1 915e6 915e6
let hg_gain = db(v(rf_out) / (v(src) / 2))
echo "hg_gain_db = $&hg_gain" > target.txt
tran 10p 300n 0 50p
rusage trantime > trantime.txt
meas tran sequencer_s trig v(wake) val=$half td=1.5n rise=1 targ v(slice_en0) val=$half rise=1
let sequencer_ns = sequencer_s * 1e9
echo "sequencer_ns = $&sequencer_ns"
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(src) v(rf_out) v(xdut.g) v(xdut.pb) v(bias_en) v(slice_en0)
.endc
.end
