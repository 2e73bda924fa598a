LNA sizing study
================

We size the LNA by hand analysis on the kit's own device data, following the
noise-parameter method of the dissertation on CMOS low-noise front ends
(sections 2.3 to 2.4), and hold every prediction against a second simulation.
This first part covers what the analysis stands on: tables of the SKY130
devices per um of width, the gate resistance of one finger as mos_array draws
it, and an ngspice bench that measures the noise parameters of a two-port.
Every figure below comes from the charact/tables.tcl run of 2026-12-22 (commit
b0c96c3) unless another run is named.

Device tables
-------------

``make charact`` runs charact/tables.tcl, which measures nfet_01v8 and
pfet_01v8 at L = 0.15 and 0.3 um at every corner of the LNA's limits (tt at
27 C, and tt, ss, ff, sf and fs at -40 C and 85 C, all at 1.8 V). Each of the
44 tables comes from one ngspice run of charact/device.sp on one 2 um finger,
with the models loaded once. The body is on the source, and the drain and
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
pfet's last row is 100 or 150 uA/um depending on the corner, and at
L = 0.3 um 50 or 70 uA/um. The nfet at L = 0.3 um stops short of
200 uA/um at ss 85 C. The LNA runs at 10 to 15 uA/um, far inside every table.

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

blocks/lna/sizing.tcl sizes the HG core at 3.2 mA and 915 MHz. It works on
two descriptions of the same circuit.

- The equations of the dissertation's sections 2.3 to 2.4 for the input
  devices alone: Zopt* by equation 2-24 and its approximation 2-27, Gn by
  2-29, Fmin by 2-30 and 2-31. The kit's models have no induced gate noise,
  so kappa is zero, C_N is Cgs + Cgd and c_1 is 1. Mn and Mp act as one
  device with gm = gmn + gmp, their gate resistances weighted by gm
  squared, and Mc's noise is the load noise i_nL, as much of it as reaches
  the output past Mn's drain node.
- A nodal model of the whole core (blocks/lna/model.tcl) with every element
  of the slice: Cin, RF, Mn with Mc on its drain, Mp with Cp, RB and the
  source bypass Cb, the gate resistances and the 100 fF load. Each device
  takes gm, gds, its capacitances and its drain noise from the tables at its
  own current density. Zin at rf_in is equation 2-32 with RF added to Cgd
  in the feedback admittance, and the tests hold the model to that closed
  form. Gain, S11 over the band and F at 50 ohm come from the nodal model,
  with each noise source's share of F - 1.

The sweep takes the fingers per unit of Mn (with Mc the same) and of Mp from
32 to 64 in steps of 8, because the arrays are built from 8-finger unit
cells, and six forms of RF from 3 segments of 0.5 um to 12 of 5 um. A
candidate must meet the S11 budget (-11 dB) and the gain budget (16 dB) at
ss -40 C, ss 85 C, ff 85 C and tt 85 C, and a typical gain of 18 to 20 dB at
tt, which keeps the plan's 19 dB target and its room for IIP3. Among those
the lowest worst-corner NF wins, then the smaller gate width. The winner is
run at all eleven corners, and the LG segment counts are those whose steps
at tt are nearest 7 and 12 dB.

Run time
--------

``make charact`` on a tree without build/charact ran 44 ngspice runs for the
tables and two for the input unit in 40 s of wall time on this machine's 8
cores (2026-12-22, the commit that added this section). One table run takes 5
to 7 s on one core, and one noise-parameter run about 4 s, most of it spent
reading the models.
