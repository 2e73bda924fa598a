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
kit device. The layout is drawn from the same file (see Layout).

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

The block takes 20 uA at ibias, except at two corners after extraction. At
ss_cold and fs_cold the ibias pass switch, one 2/0.15 nfet finger with its
gate on bias_on, sits near its threshold and would need the pin above vdd to
pass 20 uA. A source on a 1.8 V supply, such as the benches' mirror, then
delivers less, and the HG current falls to 3.115 mA (ss_cold) and 2.993 mA
(fs_cold), the figures of the After extraction table. An nfet mirror sinks the
branch currents: the header replica (a copy of Sh over a copy of Mp, with the
diode connection taken below the Mp copy, so the copy of Sh sits at the core's
VSD), the pb generator and the vcas stack. The slice current is the replica
current times the replica ratio (32). bias_en low opens the ibias path, pulls
the mirror gate to vss and every header gate to vdd, so power-down leaves only
leakage.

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

==============  =========  ============  ======================================
Pin             Direction  Layer, edge   Description
==============  =========  ============  ======================================
rf_in           input      met3, left    RF input, 50 ohm source, DC-blocked by
                                         Cin
rf_out          output     met4, top     RF output, 100 fF load, 0.7 to 0.87 V
                                         DC when on
ibias           input      met4, bottom  20 uA reference current; after
                                         extraction a source on 1.8 V delivers
                                         less at ss_cold and fs_cold (Bias)
bias_en         input      met4, bottom  1.8 V logic, high enables the bias
slice_en[2:0]   input      met4, bottom  1.8 V logic, high enables slice k
lg[1:0]         input      met4, bottom  1.8 V logic, lg[1] switches RF_LG1,
                                         lg[0] RF_LG2
vdd             supply     met4, top     1.8 V; the rows hold at 1.8 V only
vss             supply     met4, bottom  ground, substrate
==============  =========  ============  ======================================

The rows of the specification hold at 1.8 V only. At 1.62 V the crossings
run ff at 85 C alone, which passes; at 1.62 V at ss, -40 C the ibias pass
switch starves the bias (Bias), and on the extraction the HG current falls
and S11 and NF fail.

Every pin is centred on the sky130hd track of its layer within one track of
the cell's edge, which ``make check-layout`` proves.

Layout
------

blocks/lna/layout.tcl draws views/mag/lna.mag, a flat cell, from
blocks/lna/lna.sizing with the library's mos_array islands, res_string and
mim_array cells and rings (``make`` writes build/mag/lna.mag, its LEF and
build/mag/lna.rings, and ``make views`` copies the .mag and the LEF over the
committed ones). Each MOS device is a row of islands of at most 8 fingers on
shared tap columns, with its drain and source buses run over every island
and its gate buses joined across the columns, which is the drawing that the
schematic's junctions assume. Devices whose source is their body (Mn, Sh,
the bias mirror and the header replica) carry one dummy finger at each end of
every island. Mp, its replica, Mc and the switches carry none, because a
dummy tied to the body would be an off device between the body and the
source net that the schematic does not hold.

The cell is built in tiers from the bottom up:

- the bias: the mirror and the short devices (the ibias switches, the vcas
  replica and the n half of the enable logic) in one ptap ring, a channel,
  and the p half of the logic with the pb generator and the vcas source in an
  nwell ring, with res_cas and res_pb beside them;
- the four unit slices, one tier each: Cp (3 units, top plate on g), then Mn
  below Mc with the unit's cascode-gate and header switches above them in a
  ptap ring, RB, and the four header rows below Mp with the p switches above
  them in an nwell ring, then Cb (24 units) in a column of its own;
- the banks: RF_HG, RF_LG1 and RF_LG2 left of the rf_out trunk and the two LG
  switches right of it in a ptap ring.

Cin (80 units) fills the left edge, with rf_in on its bottom plate. Unit 0
holds both replicas: the header replica at the end of the first header row,
on the headers' vdd bus, and the Mp replica in Mp's row behind a diffusion
break. One outer ptap ring encloses the block.

Terminals rise from via stacks on their buses on met4 columns to the met3
tracks of the channel above or below their tier, one track per net, and a
corridor of met4 risers right of the p groups joins the channels. g reaches
the Mn gates through a met3 plate over each Mn row, fed from a 4 um met4
trunk left of the units, beside which a 4 um vss riser takes the Mn sources'
return and runs on down to the vss pin. The vss and sp tracks of the unit
channels are 2.9 um wide, just under the 3 um at which met3 takes the wide
spacing rules, and a riser lands on a track with as many via3 cuts as the
crossing holds, because one cut is 3.4 ohm. Each Cb joins its sp track
through a 4 um strap, and Mp's source bus rises on 8 columns. Cin's top plate
is bridged on every row to a 4 um met4 spine that 4 um Cp exits join to the g
trunk. The rf_out track of each unit channel keeps 1.5 um from its
neighbours. rf_out runs on the tier channels to a met4 trunk
between the n and p groups, which continues up through the bank tier to its
pin. The banks take g on their top straps from the channel above them and
rf_out and their bank nodes on the channel below, so g and rf_out stay a
tier apart and never cross. The RF bank joins g through one via stack, which
the fault feedback_contact_open leaves out.

``make layout-png`` draws the layout with the kit's KLayout layer colours in
build/lna/lna_layout.png (not committed).

The plan put the trunks on met3 and rf_out on the right edge. We moved both
trunks to met4 so that the tracks pass under them, and rf_out to the top edge
because a wire to the right edge would have crossed the risers and Cb. Cb sits
in its own column and not over the p groups, whose routing uses met3 and met4
over them, which is most of the gap between the area and its target.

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

``make allowance`` (blocks/lna/allowance.tcl) runs the ac, noise, op and wake
benches on the wrapper through ``signoff sim blocks/lna/allowance.toml`` at
the eleven corners and at the crossings, and the op bench over 30 mismatch
samples at tt, and writes build/lna/allowance.txt with the worst corner of
each row against the margins of the schematic:

=======================  ==================  ==================
Row                      Eleven corners      Crossings
=======================  ==================  ==================
S11                      at most -11 dB      at most -10.3 dB
NF                       at most 4.2 dB      at most 4.4 dB
gain                     at least 16 dB      at least 15 dB
HG current               at most 3.7 mA      (not a margin)
settle_ns                at most 180 ns      at most 180 ns
HG current, 30 samples   within 5 % of mean
=======================  ==================  ==================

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
tt                 19.20      -18.70    3.35     3.610     8.01      14.27
tt_cold            19.33      -20.62    2.60     3.564     7.64      13.39
tt_hot             19.10      -16.66    3.98     3.644     8.23      14.85
ss_cold            19.68      -25.80    2.66     3.531     7.20      12.76
ss_hot             19.34      -18.99    4.07     3.623     8.40      15.16
ff_cold            18.85      -16.18    2.59     3.584     7.47      13.15
ff_hot             18.67      -13.99    3.97     3.661     7.97      14.47
sf_cold            19.23      -18.71    2.61     3.548     7.84      13.73
sf_hot             19.11      -16.69    3.95     3.635     8.27      14.88
fs_cold            19.32      -21.14    2.62     3.547     6.51      11.75
fs_hot             19.07      -16.42    4.02     3.650     8.05      14.61
=================  =========  ========  =======  ========  ========  ========

Every margin of the eleven corners is met: S11 -13.99 dB at ff_hot, NF
4.07 dB at ss_hot, gain 18.67 dB at ff_hot and 3.661 mA at ff_hot. Over the
30 mismatch samples at tt the HG current runs from 3.483 to 3.735 mA about a
mean of 3.610 mA, 3.52 % at most from it.

Without the allowance, from the signoff run of the schematic of 2026-12-23 (then in signoff/lna.toml, now signoff/lna_schematic.toml)
(the rows signoff holds the schematic to):

=================  =========  ========  =======  ========  ========  ========
Corner             Gain (dB)  S11 (dB)  NF (dB)  Idd (mA)  LG1 step  LG2 step
=================  =========  ========  =======  ========  ========  ========
tt                 20.14      -28.67    3.04     3.610     8.52      14.40
tt_cold            20.18      -23.31    2.34     3.564     8.12      13.51
tt_hot             20.11      -25.28    3.63     3.644     8.76      14.99
ss_cold            20.52      -17.81    2.40     3.531     7.65      12.79
ss_hot             20.37      -22.93    3.72     3.623     8.93      15.29
ff_cold            19.70      -28.67    2.33     3.584     7.95      13.30
ff_hot             19.68      -20.42    3.63     3.661     8.49      14.62
sf_cold            20.09      -25.27    2.34     3.548     8.36      13.91
sf_hot             20.09      -27.51    3.61     3.635     8.80      15.04
fs_cold            20.20      -23.32    2.36     3.547     6.93      11.73
fs_hot             20.12      -23.34    3.67     3.650     8.57      14.72
=================  =========  ========  =======  ========  ========  ========

The power-down current is at most 0.40 uA (ff_hot). The LG current ratios
are 0.529 and 0.294 at every corner, and the LG steps are least at fs_cold
(6.93 and 11.74 dB on the schematic, 6.52 and 11.76 dB with the allowance),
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
ss_cold            -12.05 / 3.15 / 16.93    -25.80 / 2.66 / 19.68
ff_hot_low_vdd     -8.15 / 4.61 / 15.70     -13.24 / 4.03 / 18.42
ff_cold_rc_high    -8.86 / 2.87 / 16.68     -14.51 / 2.43 / 19.45
ff_hot_rc_high     -7.78 / 4.32 / 16.40     -12.42 / 3.78 / 19.20
ss_cold_rc_low     -13.43 / 3.40 / 16.19    -20.13 / 2.88 / 18.77
ss_hot_rc_low      -11.05 / 5.00 / 15.88    -24.18 / 4.33 / 18.50
=================  =======================  =======================

The landed point failed S11 at four crossings and NF at two, and at the
eleven corners it failed S11 (-8.36 dB at ff_hot), NF (4.68 dB at ss_hot)
and gain (15.93 dB at ff_hot) against the margins. The re-centred point
meets every crossing margin, with NF at ss_hot_rc_low (4.33 against 4.4 dB)
the closest and S11 at ff_hot_rc_high (-12.42 against -10.3 dB) next. High
R and C against ff raise RF and cost S11, and low R and C against ss lower
RF and cost NF, so the two pull against each other across the resistor
spread. The HG current at the crossings is 3.48 to 3.67 mA.

Wake
----

After a long power-down pb and every Mp gate sit near vdd, the header gates
at vdd, and g and rf_out near vss. bias_en starts the replica and the pb and
vcas branches, and the slices are enabled 94 ns later, the sequencer's
latest timing. Two charges then set the settling. When the header pass gates
close, the header gates (384 fingers of 2/1) share their charge with hb, and
the replica sink must pull it back to the header bias. When g rises to its
operating level, Cp moves its step into pb (design review R23), and the pb
sink must take it out again. The committed point speeds both: the replica
ratio is 32, so the replica sink is 110 uA, and Cp is 0.75 pF per unit with
RB of 8 um, so the charge into pb is 40 % smaller. At the earlier point
(replica ratio 64, Cp 1.25 pF, RB 4 um) the wake with the allowance settled at
207.8 ns at sf_hot and 212.2 ns at ff_hot_rc_high.

benches/wake.sp runs .ac at 915 MHz in HG for the target gain, then a 300 ns
transient from the power-down DC state with the enables driven by the
sequencer (see Sequencer below) through d_cosim, a -40 dBm tone at 915 MHz
from the 50 ohm source, the 100 fF load and a 50 ps step limit. A clock edge
falls at 2.000 ns and wake rises 1 ps later, the worst phase, so bias_en
rises at 2.05 ns and the slices at 95.85 ns. The figures below up to the
Sequencer section were made with the enables as ideal steps at the same
timing (bias_en at 2.001 ns, every slice_en at 96.001 ns). benches/settle.py fits each
RF cycle of rf_out with the tone and a quadratic drift, and prints settle_ns,
the time from the bias_en edge (at half swing) to the end of the last cycle
whose gain lies more than 1 dB from the .ac gain. It refuses the run when the
last cycle is more than 1 dB off, or when a file is missing or garbled.
tests/sh/lna_wake.sh holds it to synthetic envelopes of known settling, rising
and falling, with a drift on rf_out. ``make wake-plot`` draws the per-cycle
gain, pb, g and the enables at tt and at a second corner (build/lna/).

From the signoff run of the schematic (then signoff/lna.toml) and ``make allowance``
(with the allowance), 2026-12-23:

=================  ==================  ==================
Corner             Schematic (ns)      With allowance (ns)
=================  ==================  ==================
tt                 130.2               137.8
tt_cold            130.2               137.8
tt_hot             147.7               155.3
ss_cold            131.3               138.9
ss_hot             141.1               149.9
ff_cold            129.1               136.8
ff_hot             148.8               155.3
sf_cold            134.6               143.3
sf_hot             148.8               156.4
fs_cold            130.2               136.8
fs_hot             140.0               147.7
ff_hot_low_vdd     152.1               159.7
ff_cold_rc_high    130.2               136.8
ff_hot_rc_high     152.1               159.7
ss_cold_rc_low     131.3               143.3
ss_hot_rc_low      138.9               147.7
=================  ==================  ==================

The wake row (200 ns) holds on the schematic at every corner, worst 148.8 ns
at ff_hot and sf_hot, and with the allowance every corner and crossing
settles within 160 ns against the 180 ns asked before layout. Each
transient took 2.5 to 3.3 s of ngspice time on the schematic. The wake
changes cost 57 uA of supply in HG (the larger replica) and leave the
power-down current at 0.40 uA. Cp is 8 MiM units smaller in all, about
1000 um2 less.

Sequencer
---------

blocks/lna/rtl/sequencer.v is the mode and wake sequencer. It runs on the
32 MHz reference clock and is not part of the layout.

=============  =========  =================================================
Signal         Direction  Description
=============  =========  =================================================
clk            input      32 MHz
rst_n          input      asynchronous reset, active low
wake           input      high to be awake, asynchronous
mode[1:0]      input      0 HG, 1 LG1, 2 LG2, 3 as LG2, synchronous to clk
bias_en        output     rst_n and (wake or the hold bit)
slice_en[2:0]  output     per mode, as in the Modes table
lg[1:0]        output     per mode, as in the Modes table
ready          output     high while the enables equal the mode's set
=============  =========  =================================================

wake passes a two-flop synchroniser. The states are POWER_DOWN, BIAS, AWAKE
and SHUTDOWN. When the synchronised wake appears the hold bit is set, and
after BIAS_WAIT cycles (default 1) the mode's slices and lg are switched on
together. With the default, the slices come on at the third clock edge after
wake, 93.75 ns after a wake that just misses an edge. BIAS is skipped for a
wait of one cycle, because the cycle in which the hold is set is the wait.
When wake falls, the slices and lg go off first, and the hold clears after
the wait. A wake during shutdown starts again at the bias step, and a wake
pulse shorter than a clock leaves nothing on, because the hold samples the
synchroniser and bias_en is wake or the hold (design review R7). A mode
change while awake switches on the new enables for one cycle beside the old
ones, then drops the old ones.

tests/sh/sequencer.sh compiles tests/rtl/sequencer_tb.v with Icarus and runs
45 self-checking cases on two instances (BIAS_WAIT 1 and 3). The cases cover
sub-cycle wake pulses, wake in each mode with the latency checked to the edge,
the outputs of every mode against the Modes table, all twelve mode changes
with the overlap cycle, shutdown order, wake during and at the end of
shutdown, reset in the middle of wake, awake and shutdown, and two planted
faults applied to a copy (the hold bit left out, and break-before-make mode
changes), which fail 11 and 13 cases. ``verilator --lint-only -Wall`` finds
nothing.

``make`` compiles the sequencer for d_cosim with ngspice's Verilator script
(build/rtl/sequencer.so) and with Icarus (build/rtl/sequencer.vvp).
benches/wake.sp uses the first, with bridges of 1 ps in and 100 ps edges out.
tests/sh/lna_wake_cosim.sh runs the bench at tt on the schematic through both
routes: settle_ns is 130.19 ns both ways, and the sequencer's latency from
wake to slice_en0 93.80 ns. libvvp runs one simulation per process, so the
Icarus run takes the transient alone with the Verilator run's .ac gain as its
target. On the VPI route an input is unknown to the model until it first
changes, so the bench pulses wake and mode once inside the reset.

The RTL is Verilog-2005, and the Makefile and tests/sh/sequencer.sh compile
it with ``iverilog -g2005``. Compiled as SystemVerilog (``-g2012``), a mode
held from time zero by a declaration initializer (``reg [1:0] mode = 0;``)
never starts the mode table's ``always @*``, so ready, slice_en and lg stay
unknown until mode first changes. A mode from a continuous assignment or a
constant port connection works either way.

On the schematic with the sequencer (``signoff sim signoff/lna_schematic.toml
wake``, 2026-12-23) the row holds at every corner, and the sequencer's latency
is 93.80 ns at each. The first deck with the sequencer did not end on the
extraction: a 40 ns stretch at tt ran more than 5 min against 74 s with the
enables as ideal steps. Each bridge output then sat between two ideal
sources, the bridge and the series source that holds the HG level for .op
and .ac. Each bridge now drives its series source through 1 ohm. The
schematic's figures are unchanged (130.19 ns at tt on both routes), and the
extracted run ends in about 12 minutes a corner.

The signoff run of signoff/lna_extracted.toml of 2026-12-23 (seven runs at a
time on 8 cores) measured the row on the extraction with the sequencer at the
eleven corners. Every corner settles within 170 ns, worst 169.53 ns at sf_hot,
and the sequencer's latency is 93.80 ns at each. The figures agree with the
earlier extracted run with ideal steps at the sequencer's timing within one
RF cycle. The Icarus route on the same extraction at tt (the transient of
that run's deck, with the Verilator run's .ac gain, run once outside CI) gave
146.580 ns against 146.581 ns, and 93.80 ns for the sequencer.

=========  ================  ================  ==========  ================
Corner     Schematic with    Extracted with    tran_s      Extracted, ideal
           sequencer (ns)    sequencer (ns)                steps (ns)
=========  ================  ================  ==========  ================
tt         130.19            146.58            764         146.6
tt_cold    130.19            148.77            764         149.9
tt_hot     146.58            167.35            777         167.3
ss_cold    131.28            150.95            772         151.0
ss_hot     141.12            161.88            750         163.0
ff_cold    129.09            146.58            754         146.6
ff_hot     147.67            168.44            761         168.4
sf_cold    133.47            161.88            716         161.9
sf_hot     147.67            169.53            741         169.5
fs_cold    129.09            144.40            728         144.4
fs_hot     138.93            159.70            711         159.7
=========  ================  ================  ==========  ================

CI runs the wake bench on the extraction at sf_hot and ff_hot, the two
slowest corners, through ``signoff sim`` (stage wake-extracted of ``make
test``), which fails when the row misses. The eleven corners do not fit in CI
(see CI budget), so the row stays listed for signoff/lna.toml.

Faults
------

The faults of the specification are patches of blocks/lna/lna.sizing in
tests/faults/, and each build writes the netlist again from the patched file.
Figures are from the signoff run of the schematic of 2026-12-23 (then
signoff/lna.toml, now signoff/lna_schematic.toml) and, where a
row holds under the fault, from ``signoff sim`` of the patched sizing at the
eleven corners on the same day.

====================  ============  ========================================
Entry                 Row           Result on the schematic
====================  ============  ========================================
rf_halved             spec:gain     not caught: 15.04 dB at worst (ff_hot);
                                    listed as pending
rf_halved_nf          spec:nf       caught: 4.64 dB at ss_hot
input_fingers\_       spec:nf       not caught: 4.33 dB at worst (ss_hot),
halved_nf                           from 3.72 dB; listed as pending
input_fingers\_       spec:s11      not caught: -17.16 dB at worst (ss_hot)
halved_s11                          against -17.81 dB; listed as pending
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

The same four entries run on the layout's extraction in
signoff/lna_extracted.toml, where each build writes the netlist and the layout
from the patched sizing and extracts it again (run of 2026-12-23):

====================  ============  ========================================
Entry                 Row           Result on the extraction
====================  ============  ========================================
rf_halved             spec:gain     not caught: 15.15 dB at worst (ff_hot);
                                    listed as pending
rf_halved_nf          spec:nf       caught
input_fingers\_       spec:nf       caught: 5.02 dB at ss_hot
halved_nf
input_fingers\_       spec:s11      not caught: -11.64 dB at worst
halved_s11                          (fs_hot), better than without the
                                    fault; listed as pending
====================  ============  ========================================

The four entries ran again in the signoff run of signoff/lna_extracted.toml
with the sequencer in the wake bench (same day), with the same results
(rf_halved_nf caught at 5.16 dB and input_fingers_halved_nf at 5.02 dB, both
at ss_hot). S11 improves
under the fault, so only the noise row catches it. The halved devices put
less capacitance on g and rf_out, which limit S11 after extraction, but the
fault's own netlist was not broken down.

The first run of the input fingers entries failed in their build, because
the layout generator put as many source and drain columns on the halved Mp
and Mn as on the full ones and found no free column. The column counts now
follow the finger counts, a part of a bus with no free column is left out
when its neighbours reach the same bus, and the banks are drawn before the
units so that the rf_out trunk stands right of them on a narrower core. The
committed layout is unchanged by this. The layout of the halved sizing passes
LVS but has met4 spacing errors near the unit 0 p group, which the routing
claims do not see because the shape comes from a placed cell. The fault
checks the spec rows only, so the errors do not change its result, but they
are a weakness of the generator at other sizes.

The two faults of the layout are patches of blocks/lna/layout.tcl in
signoff/lna.toml. feedback_contact_open leaves out the via stack from the RF
bank to g, and LVS finds g split in two, with the RF_HG segments on a net of
their own. output_gate_short joins the rf_out track under the banks to the g
track above them with a met4 column, and LVS finds g merged into rf_out. Both
are caught (``signoff run signoff/lna.toml`` of 2026-12-23).

After extraction
----------------

signoff/lna.toml runs the op, pd, ac and noise benches on the "rc" extraction
of the layout at the eleven corners in CI, and signoff/lna_extracted.toml
(``make signoff-extracted``) adds the wake bench and the spec faults outside
it. Figures from the signoff run of signoff/lna.toml of 2026-12-23 (extracted)
beside those of signoff/lna_schematic.toml of the same day (schematic):

=========  ================  ==================  ============  ==============
Corner     Gain (dB)         S11 (dB)            NF (dB)       Idd (mA)
=========  ================  ==================  ============  ==============
tt         20.14 / 18.80     -28.67 / -12.88     3.04 / 3.65   3.610 / 3.619
tt_cold    20.18 / 18.98     -23.31 / -14.11     2.34 / 2.87   3.564 / 3.561
tt_hot     20.11 / 18.62     -25.28 / -11.74     3.63 / 4.32   3.644 / 3.658
ss_cold    20.52 / 19.07     -17.81 / -14.30     2.40 / 3.06   3.531 / 3.115
ss_hot     20.37 / 18.85     -22.93 / -12.41     3.72 / 4.41   3.623 / 3.625
ff_cold    19.70 / 18.53     -28.67 / -12.26     2.33 / 2.84   3.584 / 3.599
ff_hot     19.68 / 18.21     -20.42 / -10.59     3.63 / 4.30   3.661 / 3.683
sf_cold    20.09 / 18.84     -25.27 / -13.53     2.34 / 2.86   3.548 / 3.538
sf_hot     20.09 / 18.63     -27.51 / -11.85     3.61 / 4.29   3.635 / 3.642
fs_cold    20.20 / 18.66     -23.32 / -12.63     2.36 / 3.08   3.547 / 2.993
fs_hot     20.12 / 18.58     -23.34 / -11.52     3.67 / 4.35   3.650 / 3.665
=========  ================  ==================  ============  ==============

Each cell is schematic / extracted. The worst corners:

==========================  ===================  ===================
Row                         Schematic            Extracted
==========================  ===================  ===================
gain, at least 14 dB        19.68 dB, ff_hot     18.21 dB, ff_hot
S11, at most -10 dB         -17.81 dB, ss_cold   -10.59 dB, ff_hot
NF, at most 4.5 dB          3.72 dB, ss_hot      4.41 dB, ss_hot
HG current, at most 4 mA    3.661 mA, ff_hot     3.683 mA, ff_hot
power-down, at most 2 uA    0.40 uA, ff_hot      0.40 uA, ff_hot
wake, at most 200 ns        148.8 ns             169.5 ns, sf_hot
LG1 step (stretch, 6 dB)    6.93 dB, fs_cold     5.43 dB, fs_cold
LG2 step (stretch, 10 dB)   11.74 dB, fs_cold    10.91 dB, fs_cold
LG1 current (0.45 to 0.55)  0.530                0.567, fs_cold
LG2 current (0.2 to 0.3)    0.294                0.329, fs_cold
HG current, 30 samples      3.483 to 3.735 mA    3.477 to 3.716 mA
area (stretch, 40000 um2)                        99410 um2
==========================  ===================  ===================

Every binding row holds at every corner. S11 keeps 0.59 dB and NF 0.09 dB
from its limit, against the 1 dB and 0.3 dB that the plan's budget held for
the layout. At ss_cold and fs_cold the extracted HG current is 12 to 16 %
under the schematic's, which moves the LG current ratios past their stretch
rows there. The cause is the ibias pass switch (Bias): its gate, bias_on,
sits under the vdd pin by the drop of the extracted supply feed at the HG
current, which leaves the switch near threshold at those two corners, and the
bench's mirror passes less than 20 uA.

The wake bench runs on the extraction in signoff/lna_extracted.toml (run of
2026-12-23), with the enables as ideal steps at the sequencer's latest timing:

=========  ==========  ==========
Corner     settle_ns   tran_s
=========  ==========  ==========
tt         146.6       608
tt_cold    149.9       608
tt_hot     167.3       613
ss_cold    151.0       629
ss_hot     163.0       610
ff_cold    146.6       600
ff_hot     168.4       620
sf_cold    161.9       604
sf_hot     169.5       610
fs_cold    144.4       609
fs_hot     159.7       598
=========  ==========  ==========

At the five corner crossings (``make crossings``, blocks/lna/crossings.toml,
2026-12-23) the extraction misses two rows, and one more holds by 0.03 dB:

=================  =========================
Crossing           S11 / NF / gain (dB)
=================  =========================
ff_hot_low_vdd     -10.03 / 4.38 / 17.87
ff_cold_rc_high    -11.30 / 2.69 / 19.05
ff_hot_rc_high     -9.71 / 4.11 / 18.64
ss_cold_rc_low     -16.11 / 3.27 / 18.31
ss_hot_rc_low      -14.04 / 4.66 / 18.19
=================  =========================

The allowance run gave -12.42 dB and 4.33 dB at the two failing crossings,
and the extraction holds more than the allowance (see Parasitics). High R
and C against ff raise RF and cost S11, and low R and C against ss lower RF
and cost NF, so both cannot be mended by the layout alone. They stay listed
(open:lna:crossings) until the sizing is re-centred on the extracted
parasitics.

Mending after extraction
------------------------

The first layout missed S11 (-9.14 dB at ff_hot) and NF (5.11 dB at ss_hot)
after extraction (signoff/lna_extracted.toml, 2026-12-23). The parasitic
report and ngspice on the extracted netlist with the resistances of one net
shorted at a time found the causes, and each step was measured on a
``signoff extract`` of the changed layout with the ac bench at ff_hot and the
noise bench at ss_hot:

1. The vss pin sat on a column that reached the bottom channel through one
   via3 (3.4 ohm), and each riser met each vss track through one via3. The
   pin moved onto the 4 um riser itself, and risers land on their tracks with
   a via3 array. vss from the pin to the Mn sources fell from 8.19 to
   1.47 ohm, S11 went to -10.66 dB and NF to 4.47 dB.
2. The unit channels' vss tracks grew from 1.28 to 2.9 um, and Cin's spine
   and the Cp exits from 1 to 4 um. vss fell to 1.38 ohm and the g feed from
   1.71 to 1.61 ohm, S11 went to -10.57 dB and NF to 4.46 dB.
3. Each Cb joined its sp track through one 0.33 um column. It now joins it
   through a 4 um strap, the sp track is 2.9 um wide and Mp's source bus has
   8 columns instead of 4, which took the sp feed from 24.8 to 11.6 ohm and NF
   to 4.42 dB, at a cost of 0.18 dB of S11 at ff_hot (-10.40 dB).
4. The rf_out track of each unit channel keeps 1.5 um from its neighbours,
   which took rf_out's coupling to pg from 11.9 to 8.4 fF in three units,
   and S11 at ff_hot to -10.59 dB in the signoff run.

With every Cw on rf_out removed from the same netlist S11 at ff_hot was
-13.05 dB, with those on g (but for rf_in) -11.62 dB, and with those from
rf_in to vss -10.87 dB, so rf_out's capacitance is what is left of the S11
loss. Most of it lies inside the arrays (Mp's and Mc's drain strips, the off
LG switches) and on the wells under the p devices.

Parasitics
----------

``make parasitics`` (blocks/lna/parasitics.py) reads the netlist that
signoff/lna.toml extracts and prints, for g, rf_in, rf_out, each x and sp
net and the Mn sources, the capacitance to every other net and the feed
resistance between two sets of device terminals, each set joined, against
the wiring allowance plus the array couplings that the allowance wrapper
adds (blocks/lna/schematic.tcl and blocks/lna/array_couplings.txt). The
figures are held to the allowance as a report, not a gate. Lines of its run
on the netlist of the signoff run of signoff/lna.toml of 2026-12-23, worst
first (one line of each kind):

=================================  ============  ============  ======
Figure                             Extracted     Allowance     Ratio
=================================  ============  ============  ======
sp feed, each unit                 11.64 ohm     0.30 ohm      38.8
vss feed of all Mn sources         1.40 ohm      0.075 ohm     18.7
vss feed of unit 3's Mn sources    4.02 ohm      0.30 ohm      13.4
rf_out to vdd                      28.31 fF      10.67 fF      2.65
rf_out to gc, each unit            10.55 fF      5.45 fF       1.94
rf_out to sp, each unit            18.06 fF      10.95 fF      1.65
g feed                             1.62 ohm      1.00 ohm      1.62
g to vss                           230.64 fF     197.61 fF     1.17
rf_in to vss                       173.37 fF     160.00 fF     1.08
rf_out to vss                      64.66 fF      77.61 fF      0.83
x to vss, each unit                25.51 fF      48.37 fF      0.53
g to rf_out                        0.48 fF       2.00 fF       0.24
=================================  ============  ============  ======

53 of 59 figures are over their allowance, most by less than a factor of
two. The feeds count every resistance that Magic puts between a device
terminal and the wiring, and its licon resistance (585 ohm per p+ cut) sits
in series with every source strip, although the model's rdsw already holds
the source resistance (section 6 of the plan, design review R14). With the
resistors that touch Mp's source and Cb's terminals shorted, the sp feed is
0.21 ohm (a solve of the same netlist), so almost all of its 11.6 ohm is
contact resistance of the 32 source strips. The x feeds (4.81 ohm, Mn drains
to Mc sources) are of the same kind and have no allowance.

Two figures of the report are checked against hand calculations from the
Magic tech file's coefficients in tests/sh/lna_parasitics.sh, on a test cell
of one met4 strip 100 um by 2 um over the substrate and one 200 um by 0.5 um,
extracted with ``signoff extract`` and "rc": 9.17 fF to vss against 9.17 fF
by hand (8.42 aF/um2 of area and 36.68 aF/um of perimeter), and a feed of
18.95 ohm against 18.80 ohm by hand (47 mohm per square).

CI budget
---------

One bench run on the extraction reads the netlist (about 1600 devices and
56000 resistors) before it simulates. With Sparse the ac bench at tt took
7 min and the wake bench did not end within 30 min. KLU solves the same
netlist with the same figures (the ac bench at ff_hot gave S11 -9.1127 dB and
gain 17.1174 dB with both solvers on the first layout's netlist) in 48 s, so every LNA deck but noise sets
``.option klu``. ngspice 45 does not run .noise under KLU, and the noise bench
takes about 30 s with Sparse. The ac bench was cut to nine points across the
band for S11 and one at 915 MHz for each gain, which gives the schematic's
worst figures exactly.

signoff/lna.toml therefore runs op, pd, ac and noise on the extraction at the
eleven corners and the 30 mismatch samples in CI. The wake bench with the
sequencer takes 711 to 777 s of transient per corner with KLU (signoff run of
signoff/lna_extracted.toml, 2026-12-23), about 140 core-minutes for the
eleven corners against the 120 of a 60 minute CI on 2 cores, so CI runs it
at the two slowest corners and the full run stays outside CI. A longer step
limit does not help within the plan's rule. At sf_hot on the schematic with the sequencer, the gain of
the cycles around the slices' enable moved from a 20 ps run by up to 0.28 dB
at the present 50 ps, 0.56 dB at 100 ps and 0.71 dB at 150 ps, against the
0.1 dB allowed, although settle_ns moved by one RF cycle at most (147.67 ns
at 20 and 50 ps, 148.77 ns at 100 and 150 ps). On the extraction at sf_hot a
20 ps run (a copy of the signoff run's deck, 1671 s of transient, once
outside CI) settled at 168.44 ns against 169.53 ns at 50 ps. The cycle gains
differed by up to 0.47 dB at the enable and by at most 0.034 dB after 150 ns.

Most of the time goes into the supply nets. A 30 ns stretch of the wake run
at tt (ngspice ``rusage all``, one run each on copies of the signoff run's
folder) took 707 time points and 1969 Newton iterations, with 42.8 s in LU
factorisation and 31.4 s in loading of 80.9 s. The vss and vdd nets hold
about 38000 of the netlist's 54000 resistors, and their meshes account for
most of the 359000 fill-in entries. With the pieces of vss merged the same
stretch took 40.3 s, with those of vdd 70.1 s, and with both 17.8 s (fill-in
51000). These copies were for the diagnosis only and measure nothing. The
dense part of vss lies over the n-channel rows of the four slices (x 90 to
135 um), where the Mn source columns were widened to close S11 and NF after
extraction. A sparser vss was not tried, because fewer columns would raise
the source resistance that those rows depend on. Other solver settings gave little: Gear
integration 88.9 s, reltol 2e-3 77.0 s, and a 100 ps step limit (not
allowed) 54.1 s.

A clean-clone CI of 2026-12-23 (``taskset -c 0,1``, empty HOME, the commit
that added the wake stage) took 43 min 9 s:

======================  ========
Stage                   Time (s)
======================  ========
build                   21
tests                   523
check-layout            19
signoff-primitives      196
signoff-lna             1046
parasitics              1
signoff-lna-schematic   46
wake-extracted          737
======================  ========

The wake stage's two runs took 689 s (sf_hot) and 699 s (ff_hot) of
transient side by side. The CI of the commit that added the extracted rows
took 25 min 7 s without that stage.

The machine of 2026-12-24 was slower. A clean-clone CI of the documents'
commit of that day, set up the same way, took 81 min 42 s and failed: build
27 s, tests 817 s, check-layout 35 s, signoff-primitives 305 s, signoff-lna
1786 s, parasitics 2 s, signoff-lna-schematic 89 s, and wake-extracted 1840 s,
where sf_hot settled at 169.53 ns (1046 s of transient) and ff_hot was stopped
at the bench's time-out of 30 minutes. Copies of the two runs' folders, run
side by side on one core each with nothing else running, took 1353 s (sf_hot)
and 1713 s (ff_hot) of transient for 6330 and 6331 time points and about 18100
Newton iterations each. The bench and the layout were unchanged since the runs
of 2026-12-23, so the longer times are the machine's. The wake bench's
time-out in signoff/lna_extracted.toml is now 60 minutes; on such a machine CI
takes more than 60 minutes.

The tests and the primitives were made faster first. The device tables come
from one ngspice run per corner (44 s against 247 s), the pair bench ends its
sweep past both crossings (8 s a run against 16 s), and tests/run runs two
scripts at a time, keeping alone those that start parallel jobs of their
own. The CI before these changes took 18 min 46 s without the extracted rows.
