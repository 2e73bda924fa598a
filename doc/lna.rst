LNA
===

The LNA is an inductorless resistive-shunt-feedback amplifier for 0.8 to
1.0 GHz with a current-reuse input and an nfet cascode. Mn and Mp share the
RF gate g, so the stage transconductance is gmn + gmp for one current, and
RF from rf_out to g sets both the gain and the input match. The core is three
slices of weights 1, 1 and 2, drawn as four unit slices of weight 1: slice 2
is two units that share only their enables. Each unit has its own header Sh
(a long pfet current source, bypassed to vss by Cb at its drain sp), Mp with
its gate pg AC-coupled to g by Cp and biased from pb through RB, Mc on Mn's
drain x, Mn, and the switches that turn it off. Cp has its top plate on g and
its bottom plate on pg, so that the plate under it loads pg and not the
input. Mc's gate gc is fed from vcas (4 pF to vss) through a pass gate of 16
fingers, because the cascode costs gain and match unless its gate is at AC
ground at 915 MHz. Cin (20 pF) blocks DC at rf_in. rf_out drives the 100 fF
load with no buffer.

The sizes come from blocks/lna/lna.sizing, which the sizing study
(doc/lna_sizing.rst) chose. blocks/lna/schematic.tcl writes the netlist
views/spice/lna.spice, the symbol views/sym/lna.sym and the viewing schematic
blocks/lna/lna.sch from it (``make lna``). Every element inside the cell is a
kit device. The layout is not built yet.

Junctions
---------

Every MOS line carries the drain and source junctions that the layout will
draw, because the kit model takes ad, as, pd and ps as zero when they are
left out. The schematic assumes each device is drawn as mos_array rows of at
most 8 fingers, each row starting on a source column, with every column
0.28 um wide and counted as Magic counts it (the whole rectangle, gate edges
included). A row of 8 fingers of 2 um then has 4 drain columns and 5 source
columns of 0.56 um2 and 4.56 um each. ``rfc::mos_junctions`` in lib/mos.tcl
gives the per-finger averages, which the line writes with m equal to the
finger count, so each net gets the device's total. The values are unitless
because the kit sets scale to 1u, and a p or u suffix would be scaled again
and vanish (design review R29).

Each MOS line also carries mult equal to its finger count. The kit divides
its mismatch by the square root of w l mult, and m alone would give a
device of 96 fingers the spread of a single finger. With mult the mismatch
runs see the averaging that the drawn fingers will have.

tests/sh/lna_junctions.sh holds the values of lna_unit_nfet and
lna_unit_pfet against ``signoff extract`` of the same arrays, summed per net
(within 1 %), and simulates one 2/0.15 finger at tt: its drain capacitance is
0.772 fF without junctions, 1.396 fF with them, and 0.772 fF again when they
are written with suffixes.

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

A slice is switched off by pulling its header gates to vdd and its cascode
gates to vss. Mp's gate stays on pb through RB in every mode (design review
R1). lg[1] switches RF_LG1 in and lg[0] RF_LG2, each through one nfet of
56 fingers from rf_out to the bank (29 ohm at tt, under 10 % of either
bank). The switch passes about 0.8 V, where a pfet beside it adds little, and
in HG its off capacitance loads rf_out and, through the bank, g.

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
current into vdd plus the current into ibias. The mirror's devices are four
fingers of 2/2 and carry mult=4 with m=4, so a mismatch run draws their
spread for four fingers and not for one.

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

Wiring allowance
----------------

The layout's wiring is held in the schematic before it is drawn, as lumped
elements in a wrapper cell. ``tclsh blocks/lna/schematic.tcl --allowance
FILE`` writes the core as lna_core, with the Mn gates, the Mn sources and the
Cb top plates on nets of their own, and a cell lna of the same ports that
adds:

===============================  ==========================================
Net                              Allowance
===============================  ==========================================
g                                100 fF to vss, 1 ohm of feed to the Mn gates
rf_in                            2 fF per Cin unit (160 fF for 80 units)
rf_out                           60 fF to vss
g to rf_out                      2 fF
each x                           20 fF to vss
each sp                          0.3 ohm to Cb
each Mn source                   0.3 ohm to vss
===============================  ==========================================

To these come the couplings inside the MOS arrays, which the schematic does
not carry either. blocks/lna/couplings.sh extracts one 8-finger row of each
array kind with ``signoff extract`` (lna_unit_nfet for Mn, Mc and the LG
switches, lna_unit_pfet for Mp, and a scratch row of 2/1 pfet fingers for Sh)
and writes every coupling per row to blocks/lna/array_couplings.txt. The
wrapper scales them by each device's rows and puts them between the nets
that the device's terminals are on. The largest are Mc's and Mp's drain to
source strips on rf_out (2.74 fF per row), and the gate bars of Mn on g
(3.5 fF per row to vss and the Mn source, 1.36 fF to x).

``make allowance`` (blocks/lna/allowance.tcl) runs the ac, noise and op
benches on the wrapper through ``signoff sim blocks/lna/allowance.toml`` at
the eleven corners and at the crossings, and the op bench over 30 mismatch
samples at tt, and writes build/lna/allowance.txt with the worst corner of
each row against the margins of the schematic:

=====================  ==================  ==================
Row                    Eleven corners      Crossings
=====================  ==================  ==================
S11                    at most -11 dB      at most -10.3 dB
NF                     at most 4.2 dB      at most 4.4 dB
gain                   at least 16 dB      at least 15 dB
HG current             at most 3.7 mA      (not a margin)
HG current, 30 samples within 5 % of mean
=====================  ==================  ==================

The crossings are ff at 85 C and 1.62 V, ff at -40 and 85 C with R and C
high, and ss at -40 and 85 C with R and C low, each a [[corner]] of
blocks/lna/allowance.toml with signoff's res and cap keys; ss at -40 C with R
and C nominal is the ss_cold corner itself. tests/sh/lna_allowance.sh holds
the margin logic, and runs a stand-in cell (a 50 ohm shunt with 2 pF at
rf_in) through the same path, whose S11 of -10.47 dB it also computes by
hand.

Schematic figures
-----------------

With the allowance, from the allowance run of 2026-12-23 (``make allowance``
on the committed sizing):

=================  =========  ========  =======  ========  ========  ========
Corner             Gain (dB)  S11 (dB)  NF (dB)  Idd (mA)  LG1 step  LG2 step
=================  =========  ========  =======  ========  ========  ========
tt                 19.30      -19.26    3.31     3.556     8.01      14.23
tt_cold            19.42      -21.12    2.57     3.511     7.64      13.36
tt_hot             19.20      -17.13    3.94     3.590     8.23      14.81
ss_cold            19.78      -24.39    2.63     3.479     7.21      12.73
ss_hot             19.45      -19.73    4.02     3.569     8.40      15.12
ff_cold            18.94      -16.44    2.56     3.530     7.48      13.11
ff_hot             18.75      -14.24    3.93     3.604     7.97      14.43
sf_cold            19.33      -19.12    2.58     3.495     7.85      13.69
sf_hot             19.21      -17.15    3.91     3.581     8.27      14.84
fs_cold            19.42      -21.72    2.59     3.494     6.52      11.72
fs_hot             19.17      -16.87    3.97     3.594     8.06      14.57
=================  =========  ========  =======  ========  ========  ========

Every margin of the eleven corners is met: S11 -14.24 dB at ff_hot, NF
4.02 dB at ss_hot, gain 18.75 dB at ff_hot and 3.604 mA at ff_hot. Over the
30 mismatch samples at tt the HG current runs from 3.422 to 3.694 mA about a
mean of 3.559 mA, 3.85 % at most from it.

Without the allowance, from ``signoff run signoff/lna.toml`` of 2026-12-23
(the rows signoff holds the schematic to):

=================  =========  ========  =======  ========  ========  ========
Corner             Gain (dB)  S11 (dB)  NF (dB)  Idd (mA)  LG1 step  LG2 step
=================  =========  ========  =======  ========  ========  ========
tt                 20.19      -27.50    3.01     3.556     8.51      14.35
tt_cold            20.22      -22.64    2.32     3.511     8.11      13.47
tt_hot             20.17      -26.02    3.60     3.590     8.75      14.95
ss_cold            20.57      -17.42    2.38     3.479     7.64      12.75
ss_hot             20.42      -23.01    3.68     3.569     8.93      15.24
ff_cold            19.75      -29.44    2.31     3.530     7.94      13.25
ff_hot             19.72      -20.80    3.60     3.604     8.47      14.57
sf_cold            20.14      -24.43    2.33     3.495     8.35      13.86
sf_hot             20.14      -28.59    3.58     3.581     8.79      14.99
fs_cold            20.25      -22.67    2.34     3.494     6.93      11.70
fs_hot             20.17      -23.89    3.64     3.594     8.56      14.68
=================  =========  ========  =======  ========  ========  ========

The power-down current is at most 0.40 uA (ff_hot). The LG current ratios
are 0.522 and 0.284 at every corner, and the LG steps are least at fs_cold
(6.93 and 11.70 dB on the schematic, 6.52 and 11.72 dB with the allowance),
where the LG switch has its highest on-resistance.

Crossings
---------

The crossings with the allowance, before and after the re-centring. "Landed"
is the sizing of 2026-12-22 drawn by the same generator (junctions, four
units, Cp top on g) and run through the same allowance flow on 2026-12-23;
"re-centred" is the committed sizing from the allowance run above.

=================  =======================  =======================
Crossing           Landed                   Re-centred
                   S11 / NF / gain (dB)     S11 / NF / gain (dB)
=================  =======================  =======================
ss_cold            -12.05 / 3.15 / 16.93    -24.39 / 2.63 / 19.78
ff_hot_low_vdd     -8.15 / 4.61 / 15.70     -13.47 / 3.99 / 18.51
ff_cold_rc_high    -8.86 / 2.87 / 16.68     -14.73 / 2.41 / 19.53
ff_hot_rc_high     -7.78 / 4.32 / 16.40     -12.62 / 3.75 / 19.29
ss_cold_rc_low     -13.43 / 3.40 / 16.19    -19.19 / 2.83 / 18.88
ss_hot_rc_low      -11.05 / 5.00 / 15.88    -25.72 / 4.27 / 18.61
=================  =======================  =======================

The landed point failed S11 at four crossings and NF at two, and at the
eleven corners it failed S11 (-8.36 dB at ff_hot), NF (4.68 dB at ss_hot)
and gain (15.93 dB at ff_hot) against the margins. The re-centred point
meets every crossing margin, with NF at ss_hot_rc_low (4.27 against 4.4 dB)
the closest and S11 at ff_hot_rc_high (-12.62 against -10.3 dB) next. High
R and C against ff raise RF and cost S11, and low R and C against ss lower
RF and cost NF, so the two pull against each other across the resistor
spread. The HG current at the crossings is 3.43 to 3.61 mA.

Faults
------

The faults of the specification are patches of blocks/lna/lna.sizing in
tests/faults/, and each build writes the netlist again from the patched file.
Figures are from ``signoff run signoff/lna.toml`` of 2026-12-23 and, where a
row holds under the fault, from ``signoff sim`` of the patched sizing at the
eleven corners on the same day.

====================  ============  ========================================
Entry                 Row           Result on the schematic
====================  ============  ========================================
rf_halved             spec:gain     not caught: 15.08 dB at worst (ff_hot);
                                    listed as pending
rf_halved_nf          spec:nf       caught: 4.60 dB at ss_hot, two corners
                                    above 4.5 dB
input_fingers_        spec:nf       not caught: 4.31 dB at worst (ss_hot),
halved_nf                           from 3.68 dB; listed as pending
input_fingers_        spec:s11      not caught: -17.22 dB at worst (ss_hot)
halved_s11                          against -17.42 dB; listed as pending
====================  ============  ========================================

The re-centred point has more current and less capacitance on g and rf_out
than the landed one, so both faults leave the gain and NF rows met on the
schematic, where the landed point failed gain (13.85 dB) and NF (4.515 dB)
under them. The entries stay, and the extracted design decides. With RF
halved the noise row catches the same patch, so it has a second entry.

The input fingers fault halves Mn and Mp and the replica ratio with them, so
that the replica copies stay whole devices. The header still sets the slice
current, so the devices run at twice the density and gm falls by less than
half. The plan's fault table assumed the current would halve with the
fingers, which was true of the Mp-mirror bias it had then.
