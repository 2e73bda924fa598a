LNA
===

The LNA is an inductorless resistive-shunt-feedback amplifier for 0.8 to
1.0 GHz with a current-reuse input and an nfet cascode. Mn and Mp share the
RF gate g, so the stage transconductance is gmn + gmp for one current, and
RF from rf_out to g sets both the gain and the input match. The core is three
slices of weights 1, 1 and 2. Each slice is a header Sh (a long pfet current
source, bypassed to vss by Cb at its drain), Mp with its gate AC-coupled to g
by Cp and biased from pb through RB, Mc on Mn's drain, and Mn. Cin (15 pF)
blocks DC at rf_in. rf_out drives the 100 fF load with no buffer.

The sizes come from blocks/lna/lna.sizing, which the sizing study
(doc/lna_sizing.rst) chose. blocks/lna/schematic.tcl writes the netlist
views/spice/lna.spice, the symbol views/sym/lna.sym and the viewing schematic
blocks/lna/lna.sch from it (``make lna``). Every element inside the cell is a
kit device. The layout is not built yet.

Bias
----

The block takes 20 uA at ibias. An nfet mirror sinks the branch currents:
the header replica (a copy of Sh over a copy of Mp, with the diode connection
taken below the Mp copy, so the copy of Sh sits at the core's VSD), the pb
generator and the vcas stack. The slice current is the replica current times
the replica ratio (64). bias_en low opens the ibias path, pulls the mirror
gate to vss and every header gate to vdd, so power-down leaves only leakage.

Modes
-----

=====  ==========  =======================  ==================
Mode   Slices on   RF                       Enables
=====  ==========  =======================  ==================
HG     0, 1, 2     RF_HG                    slice_en 111, lg 00
LG1    0, 1        RF_HG parallel RF_LG1    slice_en 011, lg 10
LG2    0           RF_HG parallel RF_LG2    slice_en 001, lg 01
=====  ==========  =======================  ==================

A slice is switched off by pulling its header gate to vdd and its cascode
gate to vss. Mp's gate stays on pb through RB in every mode (design review
R1). lg[1] switches RF_LG1 in and lg[0] RF_LG2, each through a transmission
gate.

Ports
-----

==============  =========  ===============================================
Pin             Direction  Description
==============  =========  ===============================================
rf_in           input      RF input, 50 ohm source, DC-blocked by Cin
rf_out          output     RF output, 100 fF load, 0.7 to 0.87 V DC when on
ibias           input      20 uA reference current
bias_en         input      1.8 V logic, high enables the bias
slice_en[2:0]   input      1.8 V logic, high enables slice k
lg[1:0]         input      1.8 V logic, lg[1] switches RF_LG1, lg[0] RF_LG2
vdd             supply     1.8 V
vss             supply     ground, substrate
==============  =========  ===============================================

Benches
-------

The benches feed ibias from a pfet mirror of an ideal 20 uA on a supply of
its own, so its output stops when the block opens the path, and count the
current into vdd plus the current into ibias.

==========  ===========================================================
Bench       Figures
==========  ===========================================================
op          idd_ma in HG, lg1_current_ratio, lg2_current_ratio, and the
            shift of pb and the Mp gates between HG and LG2
pd          ipd_ua with every enable low
ac          gain_db at 915 MHz from half the source EMF, s11_db worst over
            0.8 to 1.0 GHz from Zin, lg1_step_db and lg2_step_db
noise       nf_db at 915 MHz, noiseless 50 ohm source, F against 290 K
==========  ===========================================================

The hand checks of the benches are in tests/sh/lna_benches.sh and
tests/sh/lna_ac_noise.sh: a resistor load for the supply current, two loads
with the LG currents in both orders for the ratios, a matched 50 ohm shunt
for NF at 27 and 85 C, a 100 ohm divider for the gain and S11, and two loads
whose worst S11 lies at either end of the band.

Schematic figures
-----------------

From spec/table.md and spec/values.csv of ``signoff run signoff/lna.toml`` on
2026-12-22, on the schematic (no layout yet):

=======  =========  ========  =======  ========  ========  =========  =========
Corner   Gain (dB)  S11 (dB)  NF (dB)  Idd (mA)  Ipd (uA)  LG1 step   LG2 step
=======  =========  ========  =======  ========  ========  =========  =========
tt       18.41      -14.84    3.45     3.30      0.003     7.04       12.52
tt_cold  18.36      -15.83    2.72     3.26      0.000     6.70       11.80
tt_hot   18.42      -13.73    4.07     3.33      0.057     7.29       13.08
ss_cold  18.79      -19.66    2.75     3.24      0.000     6.59       11.66
ss_hot   18.77      -16.28    4.13     3.32      0.008     7.53       13.46
ff_cold  17.82      -12.93    2.71     3.27      0.001     6.44       11.40
ff_hot   17.87      -11.34    4.06     3.34      0.400     6.97       12.63
sf_cold  18.21      -15.63    2.69     3.25      0.000     6.77       11.85
sf_hot   18.30      -13.79    4.04     3.33      0.017     7.22       12.93
fs_cold  18.57      -16.08    2.75     3.24      0.000     6.14       11.04
fs_hot   18.54      -13.63    4.09     3.33      0.170     7.30       13.13
=======  =========  ========  =======  ========  ========  =========  =========

The LG current ratios are 0.523 and 0.285 at every corner, and the HG supply
current over 30 mismatch samples at tt runs from 3.01 to 3.72 mA. Every
binding row measured so far holds on the schematic. The tight ones are NF
(4.13 dB at ss 85 C against 4.5), S11 (-11.34 dB at ff 85 C against -10) and
the LG1 step (6.14 dB at fs -40 C against 6).

Against the sizing's nodal model (the sizing report of the same day), the
schematic has 1.2 to 2.0 dB less gain, an NF 0.14 to 0.27 dB higher, and an
S11 from 3.0 dB better (ss -40 C) to 16.3 dB worse (ff -40 C). The model
leaves out the LG switches, whose transmission gates (64 nfet and 16 pfet
fingers each) load rf_out and the segment banks in HG, and the logic and
bias parasitics, so its margins are larger than the circuit's.

Faults
------

The faults of the specification are patches of blocks/lna/lna.sizing in
tests/faults/, and each build writes the netlist again from the patched file.

====================  ============  ========================================
Entry                 Row           Result on the schematic
====================  ============  ========================================
rf_halved             spec:gain     caught: 13.85 dB at ff -40 C, below
                                    14 dB at three corners
input_fingers_        spec:nf       caught: 4.515 dB at ss 85 C, one corner
halved_nf
input_fingers_        spec:s11      not caught: S11 improves, to -13.0 dB
halved_s11                          at worst (ff 85 C); listed as pending
====================  ============  ========================================

The input fingers fault halves Mn and Mp and the replica ratio with them, so
that the replica copies stay whole devices. The header still sets the slice
current, so the devices run at twice the density and gm falls by less than
half. The plan's fault table assumed the current would halve with the
fingers, which was true of the Mp-mirror bias it had then.
