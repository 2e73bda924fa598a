Primitive library
=================

The library draws every cell from a parameter dict with a Magic Tcl
generator, and each cell has a layout, a SPICE subcircuit with kit device
names, a LEF abstract and an xschem symbol. The cells below are the
catalogue (catalogue/primitives.tcl). They are signed off after extraction by
``signoff run signoff/primitives.toml`` at tt (27 C), ss at 85 C and ff at
-40 C, all at 1.8 V, and the figures in this note come from that run on
2026-12-22 unless another run is named. The layout checks of the project
(ring, pin grid, centroid and dummies) run on every cell with
``make check-layout``.

The common keys are:

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - device
     - kit device: nfet_01v8, pfet_01v8, res_high_po_0p35 or cap_mim_m3_1
   * - w, l
     - finger width and length in um (unit width and length for a MiM)
   * - fingers
     - fingers per device (segments of a string, columns of a MiM array)
   * - multiplier
     - parallel copies (rows of a MiM array)
   * - dummies
     - dummy fingers, segments or units at each end; at least 1 for a
       cascode mirror and a resistor string, which carry dummies at both ends
       of every row, and 0 allowed elsewhere
   * - ring
     - none, ptap or nwell

Parameter bounds
----------------

Every dict is checked before anything is drawn, and a value outside its bounds
stops the generator with a message that names the key. The upper bounds are
these:

.. list-table::
   :header-rows: 1

   * - Keys
     - Bound
     - Reason
   * - w, l of nfet_01v8 and pfet_01v8
     - 1010 um and 20.2 um per finger
     - the far edges of the kit's model bins, beyond which ngspice finds no model
   * - w, l of cap_mim_m3_1
     - 30 um
     - the largest unit that the kit's device procedure draws
   * - fingers, multiplier, dummies, ratio, weights, switch_fingers, l of
       res_high_po_0p35, width and height of a ring
     - no side of the cell above 1000 um
     - the LNA, the largest block planned, is about 200 um on a side

The extent is estimated from the keys before drawing: the finger columns,
islands, units or segments at their pitch, plus an allowance for taps, rings
and routing lines that is an upper bound from each generator's geometry. Over
the parameter tests (tests/tcl/params.tcl, every catalogue cell among them)
the estimate is never below the drawn cell and at most 3 um above it. At
l = 0.15 um a mos_array row without a ring holds up to 2320 finger columns,
and at l = 20 um 49.
When a side is too long, the message names dummies if the dummy columns
outnumber the device columns, and otherwise the largest of the counts that
multiply into them.

MOS finger array
----------------

``mos_array`` draws one row of fingers on a shared diffusion, with every gate
contacted at both ends and the sources and drains strapped on met1. Without a
ring, two tap columns at the row ends are joined by a met3 strap. Ports are
d g s b.

The catalogue holds 2/0.15 nfet and pfet arrays of 1 to 8 fingers with 0 to 2
dummies, two of 2/1, two with a multiplier of 2, two with rings, and the LNA
input units lna_unit_nfet and lna_unit_pfet (8 fingers of 2/0.15 in a ring).
The row array_current compares the drain current of the extracted
lna_unit_nfet, lna_unit_pfet and nfet_2x4_l1_d1 with the same kit devices at
VGS = VDS = 0.9 V. The largest error was 1.3e-6 % (ss at 85 C), against a
limit of 2 %. The arrays are extracted with capacitance only; row R12 of the
design review gives the contact resistance that resistance extraction adds.

Rings
-----

``ring_cell`` draws a closed p-tap or n-well ring with an inner opening of
width by height um. The same ring is drawn around any cell whose ring key is
not none. Tap contacts sit on the band's centre line at a pitch of 0.40 um.
ptap_ring_10x5 and nwell_ring_10x5 have 84 contacts over 33.6 um of centre
line (ring check of ``make check-layout``).

Common-centroid pair
--------------------

``cc_pair`` takes the key pattern (abba) and draws the two devices A and B as
ABBA islands of half their fingers, abutting on shared tap columns. The
sources join below the row, and the drains and gates of A and B run on
separate lines. Ports are da db ga gb s b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Offset at equal currents
     - Offset over 30 samples, three sigma
   * - cc_nfet_2x20_l1
     - 20 fingers of 2/1 each, ptap ring
     - under 1e-10 mV
     - 3.5 mV (worse of the two pairs)
   * - cc_pfet_2x20_l2
     - 20 fingers of 2/2 each, n-well ring
     - under 1e-10 mV
     -

The pair bench (benches/pair.sp) holds both drains at a fixed voltage with a
40 uA tail and sweeps the differential input in 10 uV steps. The systematic
offset rows met 0.5 mV with the figures above at all three corners. The
mismatch row is a stretch row with a limit of 5 mV. It takes in each sample
the larger of the two offsets, so it covers both pairs. A pair with every A
finger 1 % wider gives -0.54 mV in the same deck, against 0.53 mV by hand
from the tail current and gm (tests/sh/pair_offset_hand.sh).

Cascode mirror
--------------

``cascode_mirror`` takes the keys ratio (output over input fingers) and form
(plain or wide). The mirror devices M1 and M2 form the lower row and the
cascodes M3 and M4 the upper row. In the plain form M1 and M3 are diodes and
the ports are iin iout s b. In the wide-swing form M1 and M2 take their gate
from iin and the cascodes from vcas, and the ports are iin iout vcas s b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Form and ratio
     - Bench input
     - Ratio error tt / ss 85 C / ff -40 C
   * - cm_nfet_1x4
     - plain, 1 : 4, nfet 2/0.5, 2 input fingers
     - 8 uA
     - 0.078 / 0.076 / 0.087 %
   * - cm_nfet_ws_1x2
     - wide-swing, 1 : 2, nfet 2/0.5
     - 25 uA, vcas 1.2 V
     - 0.029 / 0.035 / 0.023 %
   * - cm_pfet_ws_1x2
     - wide-swing, 1 : 2, pfet 2/0.5
     - 20 uA, vcas 0.1 V
     - 0.075 / 0.071 / 0.079 %

The output is held at 0.9 V (benches/mirror.sp), and the limit is 2 %. A
plain pfet cascode is not in the catalogue: two stacked pfet diodes need more
than 1.8 V at these currents.

Switch slices
-------------

``switch_slices`` takes the keys weights and switch_fingers. Slice k is a
switch of switch_fingers x weight from the rail s to node xk (gate enk) in
series with a device of fingers x weight from xk to the shared drain d
(gate g). Ports are d g s en0.. x0.. b. sw_pfet_112 is the header form of the
LNA slices: weights 1 1 2, per unit of weight an 8-finger 2/0.15 pfet device
and a 4-finger header, in an n-well ring. It has no bench row; it passes drc,
lvs, pex, lef and the layout checks.

Poly-resistor string
--------------------

``res_string`` takes the key connect (series or parallel) and draws
res_high_po_0p35 segments of length l side by side, with dummy segments at
both ends whose heads are both on b. A segment is drawn by Magic's own sky130
device procedure and flattened. A series string is a serpentine joined on
met1 with every joint a tap, ports r0 .. rN b. A parallel string has ports
r0 r1 b. The width is fixed at 0.35 um, l is at least 0.51 um (a 0.50 um
segment draws a body that breaks Magic's 0.35 um xhrpoly width rule), and the
multiplier must be 1.

One segment from the kit model (charact/rc_corners.sh, run of 2026-12-22, tt
devices, 27 C):

.. list-table::
   :header-rows: 1

   * - l
     - R nominal (tt)
     - R low (ll)
     - R high (hh)
   * - 0.5 um
     - 1461 ohm
     - 1261 ohm
     - 1653 ohm
   * - 2 um
     - 2953 ohm
     - 2533 ohm
     - 3352 ohm
   * - 5 um
     - 5938 ohm
     - 5077 ohm
     - 6751 ohm

The low corner is 13.7 to 14.5 % below nominal, whatever the length. The end
and per-length terms read from the model file give 963.7 ohm and
996.5 ohm/um at 30 C, and tests/tcl/res_segment_hand.tcl holds the simulated
2 um and 5 um segments to them within 5 %.

.. list-table::
   :header-rows: 1

   * - Cell
     - Segments
     - R tt / ss 85 C / ff -40 C
   * - rf_lna
     - 12 of 5 um in parallel, LNA feedback resistor
     - 494.8 / 493.4 / 498.6 ohm
   * - rb_lna
     - 1 of 4.06 um, LNA bias resistor
     - 5003 / 4986 / 5043 ohm
   * - rs_5seg_taps
     - 5 of 2 um in series, taps r1 to r4
     - 14766 / 14684 / 14910 ohm

The string bench (benches/string.sp) drives rs_5seg_taps between r0 and r5.
The tap ratio against k/5 was within 2e-13 % at every tap and corner, against
a limit of 0.5 %. The strings are extracted with capacitance only, so this
figure shows that the taps are wired to equal segments and nothing about
wire resistance. The signoff corners keep the resistor parameters nominal,
so the resistances above move with temperature only.

MiM array
---------

``mim_array`` draws cap_mim_m3_1 units of w x l um in multiplier rows and
fingers columns over one met3 bottom plate, with the met4 top plates joined.
Ports are top and bot, and b with a p-tap ring. In a block the bottom plate
goes to the noisier or lower-impedance node, which carries its capacitance to
the substrate. With dummies 1 a ring of dummy units surrounds the array, with
both plates of each dummy on bot. Each unit's capm contact and met4 plate
cover the middle three fifths of its sides (row R20 of the design review).

A 10 x 10 um unit from the kit model (charact/rc_corners.sh, run of
2026-12-22) gives 2.060 fF/um2 at the nominal corner, 1.800 at the low
corner (ll) and 2.341 at the high corner (hh), per um2 of drawn area. The
model adds 0.15 um to each side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units of 11 x 11 um
     - Model
     - Extracted at tt
     - Error
   * - mim_1p
     - 2 x 2
     - 0.995 pF
     - 1.021 pF
     - 2.67 %
   * - mim_1p_d
     - 2 x 2, dummy ring, p-tap ring
     - 0.995 pF
     - 1.025 pF
     - 3.04 %
   * - mim_3p
     - 4 x 3
     - 2.984 pF
     - 3.067 pF
     - 2.81 %
   * - mim_3p_d
     - 4 x 3, dummy ring, p-tap ring
     - 2.984 pF
     - 3.072 pF
     - 2.96 %
   * - mim_10p
     - 8 x 5
     - 9.946 pF
     - 10.235 pF
     - 2.91 %
   * - mim_10p_d
     - 8 x 5, dummy ring, p-tap ring
     - 9.946 pF
     - 10.241 pF
     - 2.97 %

The MiM bench (benches/mim.sp) drives the top plate at 1 MHz with the bottom
plate held at ground and compares the array with a kit unit in the same deck.
The stretch limit is 5 %. No signoff corner moves the capacitor parameters,
so ss at 85 C and ff at -40 C gave the same figures as tt. By hand,
mim_10p_d is 40 x (2 fF/um2 x 121 um2 + 0.15 fF/um x 44 um) = 9944 fF, and
the extracted array is 2.99 % above that (tests/sh/mim_cap_hand.sh). The
excess is Magic's met4-to-met3 overlap under the plates and the wiring.
