LNA sizing study
================

We size the LNA by hand analysis on the kit's own device data, following the
noise-parameter method of the dissertation on CMOS low-noise front ends
(sections 2.3 to 2.4), and hold every prediction against a second simulation.
The analysis stands on tables of the SKY130 devices per um of width, the
gate resistance of one finger as mos_array draws it, and an ngspice bench
that measures the noise parameters of a two-port. The sizing then chooses the
point and its bias, and writes blocks/lna/lna.sizing. The device figures
below come from the charact/tables.tcl run of 2026-12-22 (commit b0c96c3),
the others from the run that each section names.

Device tables
-------------

``make charact`` runs charact/tables.tcl, which measures nfet_01v8 and
pfet_01v8 at L = 0.15, 0.3, 0.5 and 1 um at every corner of the LNA's limits (tt at
27 C, and tt, ss, ff, sf and fs at -40 C and 85 C, all at 1.8 V). The tables of one corner come from one ngspice run of charact/device.sp, one
2 um finger for each table on nodes of its own, with the models loaded once (88 tables at these lengths, and 55 more at the
LNA's own terminal voltages, described with the nodal model). The body is on the source, and the drain and
source junctions are those of an inner finger of a mos_array row. The drain is
held at the LNA's operating value: 0.5 V for the nfet (Mn) and 0.95 V below
the source for the pfet (Mp).

The gate is swept from 0 to vdd, and for each drain current density from 0.01
to 200 uA/um the run finds the gate voltage and then measures, at 915 MHz:

- VGS, VTH and VDSAT, and gm, gds and gmb from the operating point;
- Cgg from the gate admittance, Cgd from the gate current with the drain
  driven, and Cdb from the drain admittance less Cgd. Cgs is Cgg less Cgd, so
  it holds the gate-to-body part, the body being on the source;
- the drain noise current density from ``.noise``, with the flicker part and
  the channel thermal part read from ngspice's per-device contributions.

The tables go to build/charact/DEVICE_lLENGTH_CORNER.tcl as Tcl dicts, one row
per density, per um of width. ``rfc::device_at`` reads one at any density,
interpolating in the logarithm of the density and scaling to a width, and adds
gm/ID, fT = gm / (2 pi Cgg) and gamma, the channel noise over 4kT gm. This
gamma is the gamma/alpha of the dissertation's equation 2-31. A density or
width of zero or below, a corner without a table, and a table with a garbled
row are refused with a message that names the value or the file.

The pfet cannot reach the top of the range with |VGS| at vdd. A table lists
such densities as beyond vdd instead of measuring them: at L = 0.15 um the
pfet's last row is 100 or 150 uA/um depending on the corner, at L = 0.3 um
50 or 70 uA/um, and at L = 0.5 um 30 uA/um. The nfet stops short of
200 uA/um at L = 0.3 um at ss 85 C and at L = 0.5 um at several corners.
Each table records its reach, the density at |VGS| = vdd, and a density
within 1 % of it counts as beyond. The LNA runs at 10 to 15 uA/um, far inside every table.

At the LNA's current density
----------------------------

The second schematic run of the plan put 3.2 mA through Mn of 240 um and Mp of
320 um, which is 13.3 uA/um in Mn and 10 uA/um in Mp. At those densities the
tables give, per um of width (fT in GHz, capacitances in fF/um, flicker as a
percentage of the drain noise at 915 MHz):

nfet_01v8, L = 0.15 um, 13.3 uA/um:

=======  =====  =====  ====  ====  ====  =====  =======
Corner   |VGS|  gm/ID  fT    Cgg   Cgd   gamma  flicker
=======  =====  =====  ====  ====  ====  =====  =======
tt       0.809  12.4   21.7  1.22  0.25  1.45   18
tt_cold  0.840  14.0   23.9  1.24  0.25  1.29   27
tt_hot   0.787  11.4   20.1  1.21  0.25  1.55   13
ss_cold  0.878  13.7   23.4  1.24  0.24  1.37   24
ss_hot   0.820  11.0   19.5  1.20  0.24  1.62   12
ff_cold  0.803  14.4   24.6  1.25  0.26  1.21   29
ff_hot   0.757  11.7   20.4  1.22  0.26  1.46   14
sf_cold  0.791  14.0   24.0  1.24  0.25  1.29   27
sf_hot   0.738  11.4   20.1  1.21  0.25  1.55   13
fs_cold  0.890  14.0   23.9  1.24  0.25  1.29   27
fs_hot   0.838  11.4   20.0  1.21  0.25  1.55   13
=======  =====  =====  ====  ====  ====  =====  =======

pfet_01v8, L = 0.15 um, 10 uA/um:

=======  =====  =====  ====  ====  =====  =====  =======
Corner   |VGS|  gm/ID  fT    Cgg   Cgd    gamma  flicker
=======  =====  =====  ====  ====  =====  =====  =======
tt       0.890  7.4    10.9  1.08  0.01   1.22   0
tt_cold  1.017  8.5    12.4  1.09  0.01   1.18   0
tt_hot   0.780  6.6    9.9   1.06  0.01   1.25   0
ss_cold  1.091  8.5    12.4  1.09  0.03   1.07   0
ss_hot   0.863  6.7    10.1  1.06  0.03   1.15   0
ff_cold  0.929  8.3    11.9  1.10  -0.01  1.38   0
ff_hot   0.684  6.3    9.4   1.08  -0.01  1.44   0
sf_cold  1.104  8.7    12.6  1.09  0.01   1.18   0
sf_hot   0.862  6.8    10.2  1.06  0.01   1.25   0
fs_cold  0.932  8.3    12.0  1.10  0.01   1.18   0
fs_hot   0.700  6.4    9.6   1.07  0.01   1.26   0
=======  =====  =====  ====  ====  =====  =====  =======

At L = 0.3 um and the same densities, tt 27 C gives gm/ID of 9.9 (nfet) and
6.2 (pfet), fT of 10.0 and 5.2 GHz, and Cgg of 2.12 and 1.88 fF/um. The
tables above are printed by ``tclsh charact/summary.tcl``, which also prints
the L = 0.3 um tables at every corner.

What this means for the sizing:

- The stage transconductance per mA of core current is gm/ID of Mn plus that
  of Mp, since both carry the same current. It is 19.8 mS/mA at tt 27 C, so
  3.2 mA gives 63 mS, but only 17.7 mS/mA (57 mS) at ss 85 C and 18.0 mS/mA
  at tt and ff 85 C. The NF budget asks for about 56 mS, so these densities
  are the lowest the budget allows at 85 C. Wider devices at the same current
  raise gm/ID only slowly from here, and cost input capacitance.
- fT is 20 to 25 GHz for the nfet and 9 to 13 GHz for the pfet, so at 915 MHz
  the term omega (Cgs + Cgd) / gm of equation 2-31 is about 0.04 to 0.1, and
  Fmin stays small unless Rg grows. The optimum source resistance of the
  input devices alone is therefore far above 50 ohm, which is why the
  resistive feedback, not the device, sets the match.
- gamma is 1.2 to 1.6 for the nfet and 1.1 to 1.4 for the pfet, highest at
  85 C. The budget of the plan assumed about 1 to 1.3 for the device share,
  so the sizing must use these values and not the long-channel 2/3.
- The kit's nfet model puts 12 to 29 % of the drain noise at 915 MHz in its
  flicker term, most at -40 C; the pfet's is below 1 %. The sizing uses the
  total drain noise, not the thermal part alone.
- The pfet's net Cgd in saturation is close to zero in the model, and
  slightly negative at ff: its intrinsic gate-drain charge term cancels the
  overlap capacitance. Mp therefore adds almost no Miller capacitance in the
  schematic. The layout adds wiring capacitance that the model lacks.
- Mp at L = 0.3 um (one of the bias options of design review row R10) costs a
  sixth of Mp's gm/ID, half its fT and 1.7 times its gate capacitance per um.

Gate resistance
---------------

The models hold no gate resistance, so charact/gate_resistance.tcl adds it
per finger, as the paper on RF CMOS LNA design methodology explains in section
IV (Input Match). The finger is the one lib/mos.tcl draws. The poly over the
diffusion is distributed, W/3L squares when fed from one end and W/12L from
both. At each end the path runs through the poly neck to the bar, the licon
row along the bar (cut at a 0.34 um pitch, so 1.26 cuts per 0.43 um finger
pitch at L = 0.15 um), li along the row to the mcon at every other
source/drain column, and that mcon, shared by two fingers. The sheet and
contact resistances are read from the extract section of the kit's Magic tech
file (typical, high and low variants), and the cut pitches from its GDS
output style.

One 2 x 0.15 um finger contacted at both ends:

=============================  ======  =====  ======
Part (ohm)                     low     typ    high
=============================  ======  =====  ======
poly over the diffusion         46.9    53.6   62.0
one end: neck and bar           49.3    56.3   65.2
one end: licon                  41.1   120.2  199.3
one end: li                     13.3    16.2   21.5
one end: mcon, shared            3.2    18.6   46.0
finger, both ends              100.4   159.2  228.0
=============================  ======  =====  ======

The same finger fed from one end has 425.5 ohm at typical. At L = 0.3 um a
finger has 107.4 ohm. The plan's estimate was about 165 ohm. The metal from
the mcon to the gate pin belongs to the array's gate feed and is counted by the
sizing as drawn (design review row R15).

Noise-parameter bench
---------------------

benches/noise_params.sp and its driver charact/noise_params.tcl measure Fmin,
Rn and Yopt of a two-port at one frequency (915 MHz unless given). The source
is a noiseless resistor (``noisy=0``) with an ideal series L or C, so each of
six source impedances (50, 25 +/- j25, 100 +/- j100 and 200 ohm) gives one
``.noise`` run and F = 1 + inoise^2 / (4 k 290 Rs), with the circuit at the
corner temperature and the source at 290 K. The output is held at a DC level
by an ideal source whose short-circuit current is the noise output. A least
squares fit of F Gs = a Gs + Rn |Ys|^2 + c Bs + d gives Rn, Yopt and Fmin.
A linear two-port follows this form exactly, so the driver fails when the
worst misfit of F exceeds one part in a million. The deck also carries a
copy of the source into a short, whose noise must be zero, so an ngspice that
ignores ``noisy=0`` fails the run.

The bench is checked on two passive networks whose noise parameters follow
by hand at 290 K: a series capacitor of 2 pF (or a series inductor of
15.13 nH) at the input, a shunt 200 ohm and a series 50 ohm to the output.
By hand Fmin is 1 + 2 R1 (Gopt0 + 1/R2) = 4.18 dB and Zopt is 89.44 -/+ j86.97
ohm. The bench gives 4.1798 dB and 89.44 + j86.97 ohm (capacitor) and
89.44 - j86.98 ohm (inductor), within the test's 0.1 dB and 5 %.

The input unit is one slice of weight 1 of the input stage at the second
schematic run's density: Mn of 30, Mp of 40 and Mc of 30 fingers of
2 x 0.15 um at 0.8 mA (charact/input_unit.tcl). Mn and Mp share the RF gate
(Mp's gate through an ideal coupling capacitor), Mc sits on Mn's drain with
its gate at 1.2 V, and the output is held at 0.85 V. The bias is ideal in this
bench only: each gate's DC comes through a large inductor from a servo that
holds its device at 0.8 mA within 1 %. Each device has the gate resistance of
its fingers from the model above (5.31 ohm for Mn and Mc, 3.98 ohm for Mp).

``make charact`` runs the bench on the unit at tt 27 C and at ss 85 C:

======  =========  ========  ===============
Corner  Fmin (dB)  Rn (ohm)  Zopt (ohm)
======  =========  ========  ===============
tt      0.168      110       205 + j1070
ss_hot  0.212      148       202 + j1094
======  =========  ========  ===============

Zopt is mostly the reactance of the unit's 160 fF of gate capacitance, and
its real part is set by the gate resistance, as equation 2-27 predicts.
With the gate resistances set to zero the same bench gives Fmin of 0.10 dB
and Re Zopt of 127 ohm at tt. The whole core has four units in parallel, so
its Rn and its Zopt are a quarter of the unit's (about 51 + j267 ohm at tt),
and the reactance keeps Zopt far from 50 ohm. This is why the match comes
from the feedback resistor rather than from noise matching, and why the
sizing aims at a small Rn (a large gm) instead.

Sizing method
-------------

blocks/lna/sizing.tcl sizes the HG core at 915 MHz, first at 3.2 mA and,
since the re-centring, at 3.52 mA. It works on two descriptions of the same
circuit.

- The equations of the dissertation's sections 2.3 to 2.4 for the input
  devices alone: Zopt* by equation 2-24 and its approximation 2-27, Gn by
  2-29, Fmin by 2-30 and 2-31. The kit's models have no induced gate noise,
  so kappa is zero, C_N is Cgs + Cgd and c_1 is 1. Mn and Mp act as one
  device with gm = gmn + gmp, their gate resistances weighted by gm
  squared, and Mc's noise is the load noise i_nL, as much of it as reaches
  the output past Mn's drain node.
- A nodal model of the whole LNA (blocks/lna/model.tcl, built by
  ``rfc::lna::circuit``) with every device of the schematic that carries RF,
  described in the next section. Zin at rf_in is equation 2-32 with RF added
  to Cgd in the feedback admittance, and the tests hold the solver to that
  closed form. Gain, S11 over the band and F at 50 ohm come from the nodal
  model, with each noise source's share of F - 1.

The sweep takes the fingers per unit of Mn (with Mc the same) and of Mp from
32 to 64 in steps of 8, because the arrays are built from 8-finger unit
cells, and six forms of RF from 3 segments of 0.5 um to 12 of 5 um. A
candidate must meet the S11 budget (-11 dB) and the gain budget (16 dB) at
ss -40 C, ss 85 C, ff 85 C and tt 85 C, and a typical gain of 18 to 20 dB at
tt, which keeps the plan's 19 dB target and its room for IIP3. Among those
we take the least gate width whose worst-corner NF is within 0.05 dB of the
best, because the last hundredths of a dB cost area and input capacitance.
The header is modelled as a current source (the table of its pfet at the
slice current), since the bias scheme below was chosen with it. The winner is
run at all eleven corners, and the LG segment counts are those whose steps
at tt are nearest 7 and 12 dB. This sweep chose the point of 2026-12-22. The
committed point was re-centred on the schematic, as the section on the
chosen point explains, and the sweep now only reports (``--sweep FILE``).


Nodal model of the drawn circuit
--------------------------------

The model holds the four unit slices as the schematic draws them. The units
that are on are lumped into one group and those that are off into another,
because identical units in parallel share their node voltages. It contains:

- Mn, Mc and Mp from the device tables, with Mc's and Mp's body effect (gmb)
  and the forward transcapacitance Cdg of each, the header Sh with its gate
  node behind its pass gate, Cb, Cp (top plate on g) and RB per unit;
- Mc's gate node gc behind its pass gate to vcas (4 pF) and the pull-down,
  and the header's gate behind its pass gate to hb and the pull-up;
- both LG banks: the RF_LG segments from the bank node to g and the switch
  between the bank node and rf_out, off in HG and on in its own mode;
- in LG1 and LG2 the off units: Mn's channel holding x at vss, Mc and Mp cut
  off, Mc's gate pulled to vss, Cb, Cp and RB on their own nodes;
- the row-end junctions of ``rfc::mos_junctions`` on every device, Mc's
  source junction on x and the header's drain junction on sp;
- optionally the gate resistance of the fingers with the gate feed, the
  wiring allowance of the layout plan and the array couplings of
  blocks/lna/array_couplings.txt.

Cin, Cp, Cb and the vcas capacitor are counted in whole MiM units of
11 x 11 um, as the schematic places them. Every element comes from a table;
the model reads neither the schematic's netlist nor its ``.op``.

Characterisation
~~~~~~~~~~~~~~~~

Three kinds of data are added to ``make charact``:

- Device tables at the LNA's own terminal voltages, beside the first ones
  (charact/tables.tcl, names ending in ``_vds`` and ``_vsb``): Mn's drain at
  0.35 V, Mc at 0.45 V VDS with its source 0.35 V above the body, Mp at
  0.65 V VSD with its source 0.35 V below vdd, the header at 0.4 V VSD, and
  the header at L = 1 um. The model takes the table nearest the operating
  point. With the tables at 0.5 and 0.95 V alone, the model's gain was
  0.3 dB high, because Mp's output conductance at 0.95 V is 5 % low.
- Cdg next to every table (``NAME.cdg``), the drain current in quadrature
  with the gate voltage. The model's gate-drain capacitor is reciprocal and
  carries Cgd, and a transcapacitance of Cdg - Cgd is added in the forward
  path. At 7 uA/um Mn has Cdg of 0.46 fF/um against Cgd of 0.25 fF/um.
  The same run measures the gate's capacitance to the source alone. The
  model still places the gate-to-body part on the source, because with it on
  the body the model's Re{Zin} fell 3 ohm below the schematic's.
- Passives per corner (charact/passives.tcl, ``passives_CORNER.tcl``): the
  res_high_po_0p35 segment at 0.5, 2 and 5 um and its capacitance, the MiM
  unit, the junction of one 2 um finger at five area and perimeter pairs
  from 0 to 1.4 V of reverse bias, and one switch finger at VDS = 0 (on, off,
  and with its gate swept) from 0 to 1.7 V. The runs cover the eleven
  corners and the crossings (R and C high at ff, low at ss, ff 85 C at
  1.62 V), each loading the kit files by path as signoff does.

The kit counts a junction's perimeter past the gate edge only, so the
table devices' inner-finger junction (0.28 um2, 0.28 um) is its area part
alone, and a finger inside a drawn row (0.28 um2, 2.28 um) adds 0.01 fF on
the drain to it. The source side adds 0.1 fF per finger, and Mc's source
on x and Mp's on sp carry their whole junction, because the tables have
the body on the source. The feedback segment moves with the MOS corner and
the temperature as well as with the R corner: 2 um is 2803 ohm at ss -40 C,
2953 at tt 27 C and 3126 at ff 85 C.

The operating point (core current, x, sp, vcas and rf_out) comes from the
bias run of blocks/lna/bias.tcl when the report has it, and otherwise from
the tables (rf_out at Mn's VGS) and fixed levels. The core runs 3 % below
current_ma, and that alone moves Re{Zin} by about 0.6 ohm. The pass gate
to vcas is near its threshold at cold corners, so its conductance is
interpolated on a logarithmic scale.

The crossings take the bias point of their corner, with sp moved by the
change of supply. The device tables are at 1.8 V, and at a fixed current
density and terminal voltages they do not depend on the supply, so at
1.62 V only sp, the switch levels and the passives change. The model does
not see Mp or the header leave saturation at 1.62 V.

Model against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/tclsh/lna_sizing.tcl runs ``signoff sim build/model/lna_model.toml
ac --schematic`` and ``noise`` on views/spice/lna.spice, runs the bias at
every corner, and holds the model of blocks/lna/lna.sizing (junctions drawn,
no gate resistance, no allowance) to it. Each row fails on a difference past
0.5 dB of gain, 0.15 dB of NF or 1.5 dB of S11, or on a different worst
corner. The run of 2026-12-23 on the committed point gave:

=======  =================  ===================  ===============
Corner   Gain (dB) mod/sch  S11 (dB) mod/sch     NF (dB) mod/sch
=======  =================  ===================  ===============
tt       20.09 / 20.14      -24.74 / -28.67      2.94 / 3.04
tt_cold  20.11 / 20.18      -21.13 / -23.31      2.24 / 2.34
tt_hot   20.09 / 20.11      -26.81 / -25.28      3.54 / 3.63
ss_cold  20.48 / 20.52      -16.50 / -17.81      2.30 / 2.40
ss_hot   20.35 / 20.37      -21.59 / -22.93      3.63 / 3.72
ff_cold  19.62 / 19.70      -28.51 / -28.67      2.23 / 2.33
ff_hot   19.64 / 19.68      -23.11 / -20.42      3.54 / 3.63
sf_cold  20.00 / 20.09      -23.16 / -25.27      2.26 / 2.34
sf_hot   20.03 / 20.09      -30.21 / -27.51      3.52 / 3.61
fs_cold  20.18 / 20.20      -20.64 / -23.32      2.25 / 2.36
fs_hot   20.14 / 20.12      -24.31 / -23.34      3.57 / 3.67
=======  =================  ===================  ===============

NF agrees within 0.11 dB and gain within 0.09 dB at every corner, and the
worst NF (ss_hot) and S11 (ss_cold) corners are the same in both. The worst
gain corner is not: the schematic's ff_hot and ff_cold are 0.02 dB apart,
and the model puts ff_cold lowest. S11 is past 1.5 dB at seven corners. With
Mc's gate near AC ground the match is deep everywhere (the schematic's
worst is -17.8 dB), where 1.5 dB is under 1 ohm of Zin. On the earlier
point without that capacitor (the schematic of commit 9167ed8) the same
test put the model within 0.51 dB of gain and past 1.5 dB of S11 at four
corners, with all three worst corners the same. Both rows are listed in
tests/misses. Held by their two-port admittances at tt, the model's forward
transadmittance is about 2 % above the schematic's and its input
conductance 0.6 mS higher, which puts Re{Zin} about 2 ohm low.

With the wiring allowance and the array couplings the model's worst rows
on the committed point (build/lna/sizing_report.txt of 2026-12-23) are
S11 -15.25 dB at ff_hot, NF 3.98 dB at ss_hot and gain 18.71 dB at ff_hot,
and at the crossings S11 -13.52 dB at ff 85 C with R and C high and NF
4.22 dB at ss 85 C with R and C low. The allowance run gives -13.99, 4.07
and 18.67 dB at the same corners, and -12.42 and 4.33 dB at the same
crossings, so the model is close on gain, 0.1 dB optimistic on NF and
optimistic on S11.

Mc's gate
~~~~~~~~~

The landed cascode gate was fed through a 2 x 0.15 um pass gate of one
finger each way, about 4 kohm at tt, so Mc's gate was not at AC ground at
915 MHz. In the schematic of the landed point (049a82d) a 100 pF capacitor
on each gc raised the gain at tt from 18.41 to 19.65 dB and moved S11 from
-14.84 to -23.42 dB.

We first drew 1 pF on each unit's gc, which in the allowance runs of
2026-12-23 took the worst S11 at the corners from -11.81 to -15.90 dB and
the worst NF from 4.08 to 3.89 dB. It made the wake slower: when the slices
turn on, the four gc capacitors at vss share their charge with the 1 pF on
vcas, vcas falls from 1.58 to 0.31 V, and the vcas stack (27 uA) takes
about 150 ns to restore it. With the LG switch of 56 fingers the wake bench
on the allowance wrapper (benches/wake.sp) settled at 274 ns at worst.

The committed point widens the pass gate instead, to 16 fingers each way,
with 4 pF on vcas (16 MiM units, the same MiM as the
four gc capacitors). Mc's gates then add only their own capacitance to vcas
at turn-on. With the allowance this gives S11 -14.24 dB and NF 4.02 dB at
the corners, against -14.46 and 4.00 dB with the gc capacitors, and the wake
bench settled at 212 ns at worst (16 runs), as it did with no gc capacitor
and the small pass gate. In the report the switches together are 0.007 of
F - 1 at ss 85 C.

The chosen point
----------------

The point of 2026-12-22 met every row on the schematic as it then stood,
but with the junctions, the LG switches, the wiring allowance and the array
couplings it missed S11, NF and gain at the corners and S11 and NF at the
crossings (design review R22 and R28). We re-centred it on the schematic
itself, because the allowance run measures those rows directly. Each trial
was lna.sizing with a few keys changed, written by ``tclsh
blocks/lna/schematic.tcl --sizing TRIAL --allowance FILE`` and run through
``signoff sim`` of blocks/lna/allowance.toml at the eleven corners and the
five crossings, on 2026-12-23. Each row below keeps the changes of the rows
above it. The first three rows used the l = 0.15 um pfet row as a stand-in
for the header row's couplings, which the later rows take from its own
extraction (it moved S11 by 0.03 dB).

============================================  =======  =====  =====  =====  =======  =====  ========
Change                                        S11      NF     Gain   Idd    S11      NF     LG1 step
                                              corners  corn.  corn.  (mA)   cross.   cross. least
============================================  =======  =====  =====  =====  =======  =====  ========
landed point (LG switch 64 nfet + 16 pfet)    -8.36    4.68   15.93  3.339  -7.78    5.00   5.71
LG switch one nfet of 32 fingers              -8.52    4.51   16.59  3.339  -7.75    4.84   5.27
Cb 24 units per weight, Mp 32, Mc 40,         -10.78   4.20   17.78  3.339  -9.64    4.44   5.23
Cin 20 pF
7 RF segments, 3.52 mA                        -13.72   4.20   17.42  3.660  -12.09   4.47   4.99
RF back to 6 segments                         -11.43   4.05   18.11  3.660  -10.17   4.29   5.07
Mc 32                                         -11.81   4.08   18.26  3.660  -10.52   4.33   5.09
LG switch 24 fingers                          -11.99   4.06   18.35  3.660  -10.63   4.30   4.80
header at l = 1 um                            -11.86   4.08   18.29  3.604  -10.54   4.34   4.82
LG banks of 8 and 10 segments                 -11.81   4.08   18.29  3.604  -10.49   4.33   5.21
cascode-gate switch 16 fingers, vcas 4 pF     -15.61   3.92   19.21  3.604  -13.45   4.17   5.46
LG switch 56 fingers                          -14.24   4.02   18.75  3.604  -12.62   4.27   6.52
Cp 0.75 pF, RB 8 um, replica ratio 32         -13.99   4.07   18.67  3.661  -12.42   4.33   6.52
(committed)
============================================  =======  =====  =====  =====  =======  =====  ========

S11 and NF are the worst over the eleven corners and over the crossings,
gain the least over the corners. The margins are S11 -11 dB, NF 4.2 dB, gain
16 dB and 3.7 mA at the corners, and S11 -10.3 dB and NF 4.4 dB at the
crossings. The main steps were these:

- The off LG switch is the largest load that the landed model left out. One
  nfet does the switching at about 0.8 V, where the pfet beside it was
  mostly capacitance.
- More Cb, fewer Mp and Mc fingers and a larger Cin each took a little off
  S11 and NF, and 10 % more
  current bought NF at 0.32 mA of supply.
- The header at l = 1 um doubles the gate area of its replica copy, which
  took the largest deviation of the HG current over 30 mismatch samples at
  tt from 5.25 to 3.99 % of the mean (30 fixed-seed samples, same runs),
  against the 5 % asked of it.
- A pass gate of 16 fingers to a vcas of 4 pF puts Mc's gate near AC
  ground (see Mc's gate), which gave back 3.8 dB of S11 and 0.16 dB of NF,
  and with that room the LG switch grew to 56 fingers, so the LG steps meet
  their stretch rows at every corner and the switch is under 10 % of either
  bank.
- The last row is for the wake (doc/lna.rst, Wake). With the allowance the
  point above it settled at 212.2 ns at worst over the sixteen runs, and the
  committed one at 159.7 ns, for 0.05 dB of NF and 57 uA of supply.

The committed point, per unit of weight 1:

=====================  ==================================================
Part                   Size
=====================  ==================================================
Mn                     56 fingers of 2 x 0.15 um (224 in the core)
Mc                     32 fingers of 2 x 0.15 um (128 in the core)
Mp                     32 fingers of 2 x 0.15 um (128 in the core)
Sh                     96 fingers of 2 x 1 um, replica ratio 32
RF_HG                  6 parallel segments of 2 um (492 ohm at tt)
RF_LG1, RF_LG2         8 and 10 more segments of 2 um
LG switches            one nfet of 56 fingers of 2 x 0.15 um each
RB                     one 8 um segment per unit
Cin, Cp, Cb            20 pF; 0.75 and 6 pF per unit
Mc's gate              pass gate of 16 + 16 fingers to vcas, 4 pF on vcas
Current                3.52 mA in the core (110 uA in the replica)
=====================  ==================================================

blocks/lna/sizing.tcl holds this point and writes blocks/lna/lna.sizing from
it, with the bias sizes of the scheme below. Its sweep is kept for the
model's own pick, reported with ``--sweep FILE``. From its fixed base (the
landed Cb, Cin, header and LG switch, with one MiM unit on each cascode
gate) the model picked Mn = Mc 56, Mp 48 and five RF segments of 2 um in the
run of 2026-12-23, which with the allowance misses S11 (-9.69 dB at ff_hot)
and NF (4.51 dB at ss_hot), because the levers that moved the point are not
swept.

The figures below come from the report of ``make sizing`` of 2026-12-23
(build/lna/sizing_report.txt), the nodal model, unless ngspice is named.
All four criteria of section 2.4.2 hold:

#. Mn and Mp are at the least length, 0.15 um.
#. omega Cgd Re{ZL} is 0.018.
#. Re{Zopt} of the core devices is 47.4 ohm at tt (44.8 at ss 85 C), inside
   the band of 25 to 100 ohm that we set around the 50 ohm source. Zopt
   keeps a reactance of +j213 ohm, which no inductorless input can supply.
#. The feedback matches Re{Zin} (S11 -15.8 dB at the model's worst corner),
   and RF's share of F - 1 at ss 85 C is 0.247, inside the plan's 0.60.

F - 1 at ss 85 C without the allowance (source at 290 K) is 1.323 (3.66 dB),
in shares: Mn 0.727, RF 0.247, Mp 0.241, RB 0.042, gate resistance 0.037,
Mc 0.012, RF_LG 0.007, the switches 0.007 and Sh 0.005.

Extraction allowance (design review R14): the model's worst gain without the
wiring allowance is 19.67 dB, 4.67 dB above the 15 dB that keeps 1 dB for
extraction, and its worst NF 3.66 dB, 0.54 dB under the 4.2 dB that keeps
0.3 dB. The wiring allowance of the layout plan is now held in the schematic
itself (doc/lna.rst), where NF at ss 85 C is 4.07 dB.

Gate resistance (R15): 159.2 ohm per finger gives 0.71 ohm for Mn and
1.24 ohm for Mp and Mc, and the sizing adds 1 ohm of gate feed to Mn and Mp.
The gate share is 0.0365 of F - 1 at ss 85 C, 2.8 % of it.

R and C low against ss (R4): the gain is 19.46 dB at ss -40 C and 19.32 dB at
ss 85 C, against the budget of 15 dB, and NF at ss 85 C rises to 3.89 dB.

LG steps (R6): with 8 extra segments in LG1 and 10 in LG2 the model gives
steps of 8.29 and 14.17 dB at tt, and 6.86 to 8.76 dB and 11.68 to 15.15 dB
over the corners, against the schematic's 6.93 to 8.93 and 11.74 to 15.29 dB.

Equations against ngspice
-------------------------

tests/tclsh/lna_sizing.tcl holds the equations to the noise-parameter bench
on the chosen point's input unit (Mn 56, Mp 48, Mc 56 fingers at 0.8 mA, gate
resistance of the fingers). The test fails on 0.3 dB in Fmin, 20 % in |Zopt|
or an opposite sign of Im{Zopt}. Its run of 2026-12-22 gave:

=======  ==================  ==================  ===================  ============
Corner   Fmin (dB) eq./sim.  Zopt eq. (ohm)      Zopt sim. (ohm)      Rn eq./sim.
=======  ==================  ==================  ===================  ============
tt       0.137 / 0.210       103.7 + j736.7      141.1 + j717.5       84.4 / 88.9
ss_hot   0.172 / 0.270       98.5 + j750.4       139.5 + j735.1       115.7 / 121.3
=======  ==================  ==================  ===================  ============

|Zopt| agrees within 3 % and Rn within 5 %, because both follow C_N and the
drain noise, which the tables measure. The equations place Re{Zopt} 27 to
29 % low and Fmin 0.07 to 0.1 dB low. Both come from the gate resistance
term: the equations take Rg as a noise voltage at one gate, while in the
unit Mn's and Mp's gate resistances sit in separate branches behind their own
capacitances, and Mc's gate noise reaches the output through a path that the
load-noise term only estimates. The nodal model has every branch, so the
choices above rest on it and the equations serve as the check.

Fault predictions
-----------------

The sizing runs both faults of the specification on the nodal model at every
corner (design review R5), in the report of 2026-12-23:

- RF halved (the RF_HG segment count doubled): the gain falls to 15.06 dB at
  ff 85 C and stays above the 14 dB row at every corner, so spec:gain does
  not catch it on the schematic. S11 rises to -8.80 dB at ss -40 C and NF to
  4.58 dB at ss 85 C, so those rows would. The schematic gave 15.04 dB,
  -9.45 dB and 4.64 dB (doc/lna.rst, Faults).
- Input fingers halved (Mn and Mp, with the replica ratio halved so that the
  header keeps the slice current): NF rises to 4.26 dB at ss 85 C and S11
  stays at -17.19 dB or better, so neither row catches it on the schematic,
  which gave 4.33 dB and -17.16 dB.

Supply current
--------------

The report runs ``rfc::lna_bias_currents`` (blocks/lna/bias.tcl, ngspice
``.op`` of the HG core and its bias at each corner) on the chosen sizes. In
the report of 2026-12-23 the total (vdd plus the 20 uA into ibias) is 3.563
to 3.675 mA, worst at ff 85 C, 0.325 mA below the 4 mA limit and 0.025 mA
under the 3.7 mA margin. The core carries 3.352 to 3.459 mA, 0.6 to 1.4 %
under 32 times the replica, the replica 106 to 109 uA, the pb generator 57
to 59 uA and the vcas stack 27 to 28 uA. The schematic's op bench gives
3.531 to 3.661 mA.

Bias scheme
-----------
The HG core takes its current from a pfet current source in the place of the
header, option (c) of design review row R10. Each slice's header Sh is a long
pfet (L = 0.5 um) whose gate line hb comes from a replica of the header, and
Mp keeps L = 0.15 um. Mp's gate bias pb no longer sets the current. It only
sets the level of the node sp between Sh and Mp, so that both stay saturated.
Every figure below comes from the blocks/lna/bias.tcl run of 2026-12-22
(schematic, HG, one ngspice ``.op`` per corner at the eleven corners of
signoff/lna.limits.toml).

Bias circuit
~~~~~~~~~~~~

The core is the HG core of architecture section 1 with all slices on, drawn as
one slice of four unit cells: Mn 120, Mc 120 and Mp 160 fingers of
2 x 0.15 um, and Sh 400 fingers of 2 x 0.5 um. RF is three res_high_po_0p35
segments of 0.5 um in parallel and RB one segment of 4 um. Every pfet body is
on vdd. The block is fed with ibias = 20 uA from an ideal bench source, and
everything else is a kit device.

==================  ===========================================================  ==========
Branch              Devices                                                      Design
==================  ===========================================================  ==========
ibias mirror        nfet diode, 4 fingers of 2 x 2 um                            20 uA
header replica      Sh copy (10 fingers) from vdd to sp_replica, Mp copy          80 uA
                    (4 fingers, gate pb) from sp_replica to hb, sink of 16
                    fingers. hb is the gate of Sh and of the Sh copy.
pb generator        res_high_po_0p35 of 6.5 um from vdd, Mp copy (3 fingers) as   60 uA
                    a diode whose gate and drain are pb, sink of 12 fingers
vcas stack          Sh copy (3 fingers, gate hb) into an Mc copy (1 finger) as    24 uA
                    a diode on vcas, res_high_po_0p35 of 12.4 um to vss
core                Sh, Mp, Mc, Mn                                               3.2 mA
==================  ===========================================================  ==========

The header replica is the point of the scheme. Its diode connection is taken
below the Mp copy, which runs at the core's density with its gate on pb, so
the drain of the Sh copy sits at the core's sp. Sh and its copy therefore see
the same VSG and the same VSD at every corner, and the slice current follows
the replica whatever pb does, as long as both stay saturated.

The pb generator places sp. The Mp copy carries 20 uA per finger, the
density of Mp, so the core's sp sits at vdd less the resistor drop (0.35 to
0.44 V over the corners). This drop is Sh's VSD, and it tracks vdd rather
than a threshold.

vcas is the VGS of an Mc copy at about the slice density plus 24 uA through
the resistor, so Mn's VDS is about that resistor drop.

Bias figures
~~~~~~~~~~~~

- The core current is Mn's drain current, and the replica, pb and vcas
  currents are those of their sinks and of the Mc copy.
- The total is the current into vdd plus the 20 uA into ibias. It equals the
  sum of the branches within 0.1 % at every corner.
- Tracking is the core current over replica_ratio (40) times the replica
  current, less one.
- The core margin is the least VDS less VDSAT (magnitudes, with the model's
  vdsat) over Sh, Mp, Mc and Mn. In option (a) the header is a switch in the
  triode region and is left out.
- gm is that of Mn plus Mp.

Option (c), the current-source header:

=======  =========  ============  =======  =========  ==========  ============  ==========  ===============  =======
Corner   Core (mA)  Replica (uA)  pb (uA)  vcas (uA)  Total (mA)  Tracking (%)  Mn VDS (V)  Core margin (V)  gm (mS)
=======  =========  ============  =======  =========  ==========  ============  ==========  ===============  =======
tt       3.158      79.3          58.5     24.5       3.341       -0.38         0.303       0.153 Sh         63.0
tt_cold  3.120      78.5          57.7     24.3       3.300       -0.63         0.294       0.151 Sh         70.8
tt_hot   3.186      79.8          59.0     24.6       3.369       -0.18         0.314       0.160 Sh         57.8
ss_cold  3.112      78.3          57.2     24.2       3.291       -0.61         0.285       0.134 Sh         69.0
ss_hot   3.176      79.6          58.6     24.5       3.359       -0.24         0.305       0.136 Sh         56.1
ff_cold  3.128      78.7          58.2     24.4       3.309       -0.65         0.303       0.170 Sh         71.9
ff_hot   3.196      80.0          59.3     24.7       3.380       -0.11         0.323       0.186 Sh         58.4
sf_cold  3.110      78.3          57.1     24.4       3.290       -0.67         0.294       0.143 Sh         71.0
sf_hot   3.180      79.7          58.7     24.7       3.363       -0.19         0.315       0.154 Sh         58.2
fs_cold  3.128      78.7          58.1     24.2       3.308       -0.61         0.293       0.157 Sh         70.3
fs_hot   3.190      79.9          59.2     24.5       3.374       -0.17         0.313       0.164 Sh         57.2
=======  =========  ============  =======  =========  ==========  ============  ==========  ===============  =======

The least margin among the bias devices is 0.105 V (the pb sink at sf_cold).
The core runs up to 3 % below 3.2 mA, because the replica sink's drain (0.47
to 0.75 V) sits below the VGS of the ibias diode (0.71 to 0.82 V). The
tracking error itself stays under 0.7 %.

Option (a), Mp and its replica at L = 0.3 um, with the header a switch
(40 fingers of 2 x 0.15 um per unit, gate on vss) and a plain diode replica
(Mp copy of 4 fingers on a switch copy of 4 fingers). The replica current is
82 uA (current_ma 3.28 with replica_ratio 40) so that the core centres near
3.2 mA, and the vcas source is an Mp copy with its gate on pb:

=======  =========  ============  =========  ==========  ============  ==========  ===============  =======
Corner   Core (mA)  Replica (uA)  vcas (uA)  Total (mA)  Tracking (%)  Mn VDS (V)  Core margin (V)  gm (mS)
=======  =========  ============  =========  ==========  ============  ==========  ===============  =======
tt       3.165      81.2          23.9       3.290       -2.56         0.351       0.250 Mn         58.8
tt_cold  3.084      80.1          23.6       3.208       -3.77         0.340       0.260 Mn         65.0
tt_hot   3.224      81.9          24.0       3.350       -1.57         0.363       0.244 Mn         54.8
ss_cold  3.056      79.7          23.9       3.180       -4.18         0.336       0.251 Mn         63.0
ss_hot   3.194      81.6          24.2       3.320       -2.10         0.358       0.233 Mn         52.5
ff_cold  3.115      80.5          23.4       3.239       -3.30         0.346       0.269 Mn         67.3
ff_hot   3.256      82.2          23.9       3.382       -0.99         0.369       0.255 Mn         56.7
sf_cold  3.071      79.8          24.2       3.195       -3.76         0.349       0.270 Mn         64.9
sf_hot   3.212      81.7          24.4       3.338       -1.66         0.370       0.251 Mn         54.7
fs_cold  3.097      80.5          23.2       3.220       -3.78         0.333       0.252 Mn         65.0
fs_hot   3.235      82.1          23.7       3.361       -1.49         0.358       0.238 Mn         54.7
=======  =========  ============  =========  ==========  ============  ==========  ===============  =======

Here the least bias margin is 0.197 V (the vcas source at fs_hot). The
replica sits at VSD = VSG, above the core Mp's VSD, so the core runs 1 to 4 %
below forty times the replica.

Option (b), a replica slice held at the core's VSD by a DC loop, was not
simulated, because (a) and (c) both meet the limits.

Fixed pb
~~~~~~~~

We checked whether a fixed pb could replace the pb generator in option (c),
with pb forced by an ideal bench source (scheme c_fixed, the rest of the block
as above). An ideal source is the best case of any fixed generator. Because
sp is pb plus Mp's VSG, and that VSG moves by about 0.4 V over the corners,
the window is narrow:

=======  ======================  =================  ==================
pb (V)   Least core margin (V)   Where              Worst tracking (%)
=======  ======================  =================  ==================
0.20     -0.015                  Mp at fs_hot       -0.59
0.25     0.025                   Mp at fs_hot       -0.66
0.30     0.064                   Mp at fs_hot       -0.79
0.35     0.065                   Sh at sf_cold      -1.06
0.40     0.026                   Sh at sf_cold      -1.69
=======  ======================  =================  ==================

Only 0.30 and 0.35 V keep 50 mV of margin, and only just. The generated pb
keeps 0.134 V, so we keep the generator.

Bias choice
~~~~~~~~~~~

Both (a) and (c) meet the supply current budget of 3.7 mA (3.38 mA at worst,
ff_hot, for both) and the +-8 % tracking at all eleven corners. We choose (c)
because it gives the most gm: 56.1 mS at ss_hot and 63.0 mS at tt, against
52.5 and 58.8 mS for (a) at about the same current. The NF budget asks for
about 56 mS, which (a) misses at 85 C in every process but ff. Option (a)
also raises Mp's gate capacitance per um by 1.7 times (doc/lna_sizing.rst).
In (c) Mp's channel-length modulation reaches the current only through Sh's
small change of current with VSD, and the current is set by the long header.
Contact resistance in Mp's source (design review row R14) should therefore
move sp rather than the current, which extraction must confirm.

The keys of the sizing dict, with the chosen values (``rfc::lna_bias_defaults c``):

===================  ======  =========================================================
Key                  Value   Meaning
===================  ======  =========================================================
scheme               c       a, c or c_fixed
units                4       unit cells in HG (slices of weights 1, 1, 2)
w                    2       finger width of every MOS device (um)
l                    0.15    length of Mn, Mc and their copies (um)
mn_fingers_unit      30      Mn fingers per unit
mp_fingers_unit      40      Mp fingers per unit
mc_fingers_unit      30      Mc fingers per unit
mp_l                 0.15    length of Mp and its copies (um)
header_fingers_unit  100     Sh fingers per unit
header_l             0.5     length of Sh and its copies (um)
current_ma           3.2     core current asked of the replica (replica current times
                             replica_ratio)
replica_ratio        40      core over replica, both in current and in fingers of Mp
                             and Sh (must give whole fingers)
ibias_ua             20      reference current at pin ibias
mirror_fingers       4       fingers of the ibias diode (sinks must come out whole)
mirror_l             2       length of the ibias mirror (um)
cas_fingers          1       fingers of the Mc copy in the vcas stack
cas_source_fingers   3       fingers of the vcas current source
cas_resistor_um      12.4    length of the vcas stack resistor (um)
rf_segments          3       parallel RF segments
rf_um                0.5     length of one RF segment (um)
rb_um                4       length of RB (um)
pb_fingers           3       fingers of the Mp copy in the pb generator (c only)
pb_ua                60      current of the pb generator (c only)
pb_resistor_um       6.5     length of the pb generator resistor (um, c only)
===================  ======  =========================================================

Scheme c_fixed takes pb_fixed_v (the forced pb in V) in place of the three pb
keys. Scheme a takes none of them, and its run above used mp_l 0.3,
header_fingers_unit 40, header_l 0.15, current_ma 3.28, mirror_fingers 10,
cas_source_fingers 1 and cas_resistor_um 15 (``rfc::lna_bias_defaults a``).
An unknown or missing key, a count that is not a positive whole number, a
value that is not above zero, and a ratio that gives fractional fingers are
refused with a message that names the key.

At 1.62 V
---------

A one-off run of the same decks at 1.62 V (ss and sf at -40 C, ff and fs at
85 C, outside the corners of CI) gave for (c) a total of 3.20 to 3.33 mA,
tracking of -0.5 to -1.3 %, a core margin of at least 0.082 V (Sh) and Mn VDS
of at least 0.275 V. The pb sink leaves saturation at ss and sf -40 C (margin
-0.010 and -0.018 V, pb at 0.13 V), so the pb generator carries about 52
instead of 60 uA there, which the core does not see. A fixed pb of 0.30 V
failed there: the core margin went to -0.049 V and the tracking to -7.8 % at
sf -40 C. These figures are of the study's first sizes, not of the committed
sizing, which fails at 1.62 V at ss, -40 C: there the ibias pass switch
starves the bias, and on the extraction the HG current falls and S11 and NF
miss their rows (LNA, sections Bias and Ports).

Open points
-----------

- Sh is now a current source, so a slice must be switched off at Sh's gate
  (pulled to vdd) rather than by Sh itself. This is not in the netlist yet.
- switch_slices draws the switch and the device at one length, and Sh must be
  at 0.5 um beside Mp at 0.15 um.
- The charge on hb (Sh's gates) and on pb (RB, Cp and Mp's gates) must move
  within the wake budget at 80 and 60 uA. The pb generator runs at 60 uA for
  that reason. The wake bench must show it.
- The figures are from the schematic. The extraction allowance of design
  review row R14 and the mismatch of a 4-finger replica are not in them.

Running it
----------

``tclsh blocks/lna/bias.tcl`` prints one line per corner for scheme c, then
the worst corner and its margin to 4 mA, then every limit missed. It exits
with 1 when a limit is missed. ``--scheme a`` or ``--scheme c_fixed`` picks
another scheme, ``--param key=value`` changes a key and ``--corner NAME``
runs some corners only. The run took 13 s of wall time on this machine's 8
cores. tests/sh/lna_bias.sh checks the figures against a case with known
currents (every probed device fed by an ideal source, 2.07 mA in all), the
worst-corner and least-margin picks in both orders, each limit from both
sides, the refused keys, a failed and a garbled log, and an unknown corner.

The tables above were run with the study's first sizes (Mn 30, Mp 40 per
unit, replica ratio 40). The supply current of the chosen sizes is in the
previous section.

Run time
--------

``make charact`` on a tree without build/charact ran 66 ngspice runs for the
tables, three for the resistor and MiM corners and two for the input unit in
61 s of wall time on this machine's 8 cores (2026-12-22, the commit that
added the sizing), with another ngspice job sharing the machine. The table
runs took 43 s of it. One noise-parameter run takes about 4 s, most of it
spent reading the models. The tables now come from one run per corner, so the
models are read eleven times, and the 143 tables took 44 s on 2 cores in a
clean-clone CI of 2026-12-23, against 247 s with one run per table.
``make sizing`` takes about 20 s on the committed point (2026-12-23), most of
it the bias runs, and ``--sweep`` took 64 s on the same day.
