Design review
=============

The plan of the LNA, its sequencer and the charge pump was examined before
any design work began. The review worked from the requirements and the plan
alone, by reading and hand calculation, and findings raised by more than one
reviewer are merged into one row. Rows R1 to R9 come from that review. R10 was
found afterwards on the schematic of the corrected plan, and R11 is a case
from a second review.

The LNA's sizing (blocks/lna/sizing.tcl) covers rows R3 to R6, R8, R10,
R14 and R15 with lines of its report, and the op, pd, ac and noise benches
and the two spec faults have run on the LNA schematic (rows R1, R3 to R6, R8
and R10). The layout's rows are measured after extraction in CI, all but
wake at the eleven corners and wake at its two slowest, and wake at all
eleven outside CI. The sequencer drives the wake bench (rows R2, R7 and
R11). The charge pump is not built yet, so the runs through it named in rows
R1 to R11 have not been run. R12 was found on the
first primitives, the MOS finger array and the rings, in the signoff run of
``signoff/primitives.toml`` (bench ``array``) of 2026-12-22. R13 to R15 were
measured on the LNA input devices drawn by ``mos_array`` and extracted by
``signoff extract``, in a current-reuse stage with RF 500 ohm, Cin 15 pF,
Cp 5 pF, RB 5 kohm, pb fixed at 0.85 V and a 100 fF load, at tt and 27 C.
R16 was found by the pin-grid check (``make check-layout``) on its first run
over the catalogue. R17 and R18 were found while the pair, mirror and slice
generators were brought up, by ``signoff run signoff/primitives.toml`` (drc)
and by the ring check on the new cells, and R19 by the pair bench in that run.
R20 was found by the MiM bench while the array generator was brought up.
R21 to R29 come from the review of the layout plan and of the crossings, the
first layout answered R24, R25 and R27, and
R35 was found while the sizing was re-centred against them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 31 18

   * - \#
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - An off slice pulled its Mp gate to vdd while RB still tied that gate
       to pb. Each off slice then pushed about 150 to 180 uA into pb, and
       only the replica sink (20 to 100 uA) pulls pb down. In LG2 pb rose to
       1.1 to 1.55 V and slice 0 was starved. The 2 : 1 : 0.5 current
       proportion broke, and the LG step rows, which have only a lower
       limit, would still have passed.
     - high
     - A slice is switched off by a pfet header in the source of Mp
       (bypassed to vss by Cb) and by a switch that pulls the gate of Mc to
       vss. The gate of Mp stays on pb through RB in every mode.
     - op bench, stretch rows lg1_current_ratio (0.45 to 0.55) and
       lg2_current_ratio (0.2 to 0.3), on the schematic in the signoff run of
       signoff/lna.toml of 2026-12-22: 0.523 and 0.285 at every corner. The
       same bench prints r1_pb_shift_mv and r1_pg_shift_mv, pb and the Mp
       gates in LG2 against HG, and tests/sh/lna_benches.sh holds both under
       10 mV at tt, ss and ff at -40 C and 85 C (below 0.001 mV in its run).
   * - R2
     - The wake budget counted only the RB Cp time constant. After a long
       sleep pb and every Mp gate sit at vdd, and 2.4 to 3.7 pC has to leave
       through the replica sink. At 20 uA this alone takes 120 to 185 ns,
       which put the HG wake at 220 to 320 ns against a limit of 200 ns.
     - high
     - I_rep is raised to 64 uA and pb has no decoupling capacitor of its
       own, since RB and Cp filter it. Because the headers and not the gates
       switch the slices, the Cp charge moves during the bias wait. The wake
       budget counts charge over current.
     - wake bench, row wake, at every corner from the power-down DC state,
       with the enables from the sequencer through d_cosim and wake 1 ps
       after a clock edge: 129.1 to 147.7 ns on the schematic
       (signoff/lna_schematic.toml, in CI), and 144.4 to 169.5 ns on the
       extraction (signoff run of signoff/lna_extracted.toml, outside CI,
       where sf_hot and ff_hot also run in CI), both 2026-12-23. The pb
       generator carries 58 uA and the header replica 50 uA, not the 64 uA
       of the plan.
   * - R3
     - With RF near 404 ohm for a 17 dB gain, the NF at 85 C came to 4.4 to
       4.9 dB before any layout. The RF share of a matched stage is
       4 Rs/RF rather than Rs/RF, and at 85 C the circuit noise is at 358 K
       while the source stays at 290 K (a factor of 1.235).
     - high
     - The gain target is 19 dB (RF about 500 ohm). The NF budget is kept
       as shares of F - 1 at 85 C. gmn + gmp reaches about 56 mS at 3.2 mA
       by widening the input devices at fixed current.
     - Sizing report, lines "F - 1 as shares at 85 C" (1.446 at ss 85 C,
       RF 0.261, in the blocks/lna/sizing.tcl run of 2026-12-22) and
       "noise parameters", held to ngspice by tests/tclsh/lna_sizing.tcl.
       noise bench, row nf, on the schematic in the signoff run of
       signoff/lna.toml of 2026-12-22: 2.69 to 4.13 dB, worst at ss 85 C.
   * - R4
     - One res_high_po_0p35 segment is above 1 kohm, so RF cannot be a
       series string. At the low resistor corner RF falls by about 15 % and
       the matched gain (RF/Rs - 1) by about 1.5 dB, which left the 17 dB
       design near 14.2 dB at R low against ss. A fault that halves the
       segment count of a string would double RF and raise the gain.
     - medium
     - RF is built from parallel segments, the gain budget holds 1.5 dB for
       R low, and the fault patch doubles the parallel count. An estimate of
       32 % drop for short segments did not hold. ngspice on the model gives
       13.7 % at 0.5 um and 14.5 % at 5 um (ll against tt, 27 C).
     - Sizing report, line "gain with R and C low against ss" (19.29 dB at
       ss 85 C on the nodal model). Fault entry rf_halved on the schematic
       (signoff run of 2026-12-22): caught, 13.85 dB at ff -40 C. Crossings
       run on the schematic and after layout: not run yet.
   * - R5
     - Halving the input fingers halves gm and doubles the output
       resistance, and Rin rises by only about 1/gm (to 70 to 90 ohm). S11
       stays near -10.5 dB at tt, and the s11 fault entry is caught only if
       some corner crosses the limit.
     - medium
     - The patch is run on the schematic at every corner during sizing. If
       no corner fails, the entry is kept and listed as a miss with its
       figures. The match is not weakened to expose it. The nf entry for the
       same fault does not depend on this.
     - Sizing report, lines "fault predictions": on the nodal model NF
       reaches 5.48 dB and S11 stays at -11.83 dB or better, so only the nf
       entry is predicted to catch. Both fault entries on the schematic
       (signoff run of 2026-12-22): input_fingers_halved_nf caught, 4.515 dB
       at ss 85 C; input_fingers_halved_s11 not caught, S11 -13.0 dB at
       worst, kept as an entry and listed in signoff/pending.
   * - R6
     - Switching slices alone puts LG1 only 1.8 to 4.2 dB and LG2 5 to
       9.8 dB below HG, because the feedback sets the gain through RF and
       not through gm.
     - medium
     - LG1 and LG2 also switch extra parallel RF segments in, through switch
       slices that are off in HG. They are sized for steps of 7 and 12 dB on
       RF/Rs - 1.
     - Sizing report, lines "LG segments" (6 and 7 segments of 2 um, steps
       of 7.25 and 12.34 dB at tt on the nodal model). ac bench, rows
       lg1_step and lg2_step, on the schematic (signoff run of 2026-12-22):
       6.14 to 7.53 dB and 11.04 to 13.46 dB, least at fs -40 C.
   * - R7
     - A wake pulse shorter than one clock raised bias_en directly, but the
       synchroniser never saw it. The state machine stayed in power-down
       with the bias on, drawing about 100 uA against the 2 uA limit.
     - medium
     - bias_en is the OR of wake and a hold bit that the state machine owns.
       A pulse that the synchroniser misses then leaves the bias off.
     - tests/sh/sequencer.sh (Icarus, 45 cases on BIAS_WAIT 1 and 3): two
       sub-cycle wake pulses, a wake during and at the end of shutdown, reset
       in the middle of wake, awake and shutdown, and all twelve mode
       changes. The planted fault that leaves the hold bit out fails 11
       cases.
   * - R8
     - The ideal-bias runs already spread the supply current from 2.8 to
       3.6 mA before any bias branch was counted. This left 5 % to the 4 mA
       limit at the worst corner.
     - medium
     - Budget per branch: core 3.2 mA within 8 %, replica 64 uA, vcas stack
       30 uA, ibias 20 uA. The PMOS replica is held at the VSD of Mp. The
       cascode first proposed for this is replaced by the options of R10.
     - Sizing report, lines "supply current" (ngspice .op of the HG core
       and its bias: 3.353 mA at worst, ff 85 C). op bench, row idd, on the
       schematic in the signoff run of 2026-12-22: 3.236 to 3.340 mA, worst
       at ff 85 C, and 3.01 to 3.72 mA over 30 mismatch samples at tt (row
       idd_mc). After layout: not run yet.
   * - R9
     - Over the 0.3 to 1.5 V output range of the charge pump, only 0.3 V is
       left at each end for a cascode, a source and a switch. A one-sided
       buffer cannot follow across that range, and the UP/DOWN mismatch near
       the ends reached tens of percent.
     - medium
     - Wide-swing cascodes, a rail-to-rail buffer, and the range row over
       0.4 to 1.4 V.
     - dc bench sweep, row mismatch_range. Not run yet.
   * - R10
     - A plain diode replica for pb at L = 0.15 um sits at a VSD of about
       0.7 V while Mp sits near 0.95 V. Channel-length modulation took the
       supply current of the 3.2 mA design to 3.95 mA at tt and 4.8 mA at
       ff 85 C, past the 4 mA limit. A cascode cannot help a diode replica,
       because the diode connection pins its drain at VSG.
     - high
     - The sizing chooses and proves one of three options. Mp at
       L = 0.3 um (3.48 to 3.60 mA over four corners, with NF and S11 to win
       back), a replica slice held at the core VSD by a DC loop, or a
       current-source header.
     - Sizing report, lines "supply current": scheme c, the current-source
       header, chosen by blocks/lna/bias.tcl at the eleven corners (study in
       doc/lna_sizing.rst, section Bias scheme). op bench, row idd, on the
       schematic: met at every corner (see R8).
   * - R11
     - settle_ns compares the tone with its own final amplitude, so the wake
       row passes when the LNA never reaches its HG gain or is still
       drifting. With every slice left off, or only slice 0 on, the tone
       still reaches rf_out through RF and its amplitude soon stops
       changing. A replica DC loop with a slow gain error of
       3 dB x exp(-t/1 us) moves only 0.5 dB between 200 ns and the end of a
       400 ns CI transient, yet its gain is within 1 dB only after 1.1 us.
       The ac, noise and op benches use static enables and see neither.
     - high
     - Written into the description of the wake bench. settle_ns is
       measured against the HG gain from .ac at the same corner and on the
       same netlist. The bench fails if the tone at the end of the run is
       not within 1 dB of that gain.
     - benches/wake.sp with benches/settle.py: settle_ns against the .ac
       gain of the same corner and netlist, and the run refused when the
       last cycle is more than 1 dB off (tests/sh/lna_wake.sh). Run with the
       sequencer at every corner on the schematic in CI, and on the
       extraction by the signoff run of signoff/lna_extracted.toml outside
       CI and at sf_hot and ff_hot in CI (2026-12-23). Every final cycle was
       within 0.17 dB of the .ac gain of its corner on the extraction.
   * - R12
     - With resistance extraction ("rc"), Magic puts its diffusion contact
       resistance (185 ohm per ndc cut, 585 ohm per pdc cut) in series with
       every finger of a MOS array, on top of the kit model. The 8-finger
       LNA units then read 3.8 to 6.8 % less drain current than the kit
       devices at VGS = VDS = 0.9 V, against the 2 % of array_current.
     - medium
     - None yet. The arrays are signed off with "c", which holds the
       extracted devices, sizes and diffusion areas against the kit. Two
       contact columns per source and drain would about halve the drop, at
       the cost of drain capacitance, and are left for the LNA sizing.
     - array bench with parasitics "rc", run once on 2026-12-22 (not in CI).
   * - R13
     - CI time. A 300 ns transient of the two input devices alone took 4 to
       7 s on the schematic, 17 s extracted with "c", 64 s with "rc" at a
       50 ps step limit and 122 s at 20 ps, on one ngspice thread. The whole
       LNA with "rc" is about twice that, so a wake bench and a two-level
       IIP3 bench at eleven corners come to about 50 minutes of one core,
       against a 60 minute CI on 2 cores that also holds the primitives and
       the charge pump.
     - high
     - Transients use a 50 ps step limit (the output swing agreed with
       20 ps within 0.1 %). The wake run ends at 300 ns, and IIP3 starts
       from the operating point with at most 30 ns of settling before its
       100 ns window. Each transient bench prints its own ngspice time.
     - CI wall time at each landing (``make test`` prints each stage's) and
       the bench times in the run logs. On the extracted LNA one run costs
       minutes (row R25).
   * - R14
     - Extraction costs gain and current. Against the schematic (5.03 mA,
       12.69 dB), "c" gave 4.84 mA and 12.38 dB and "rc" 4.26 mA and
       12.02 dB. About 15 % of the current is lost at a fixed pb, because
       Magic puts its licon resistance (585 ohm per p+ cut) in the source of
       Mp, which a fixed pb does not see.
     - high
     - pb comes from a replica built from the same unit cells as Mp and
       drawn in the same array, so both carry the same contact resistance
       per finger. The sizing holds 1 dB of gain and 0.3 dB of NF for
       extraction.
     - Sizing report, lines "allowance held for extraction" (4.06 dB of
       gain and 0.28 dB of NF beyond the allowance at the worst corners). The
       header replica is built from Sh's and Mp's unit fingers. op and ac rows
       after extraction in signoff/lna.toml (run of 2026-12-23): HG current
       3.683 mA at ff_hot against 3.661 mA on the schematic, gain 18.21 dB at
       ff_hot against 19.68 dB. At ss_cold and fs_cold the extracted current
       is 12 to 16 % under the schematic's (3.115 and 2.993 mA): bias_on sits
       under the vdd pin by the extracted supply drop, the ibias pass switch
       nears threshold, and the bench's mirror passes less than 20 uA. The
       parasitic report (``make parasitics``) puts 11.6 ohm in each sp feed,
       all but 0.21 ohm of it in the contacts of Mp's source strips.
   * - R15
     - Gate feed. In one row of 120 fingers the gate bus is a single
       0.32 um met2 strap about 250 um long. Its extracted resistance from
       the gate pin to all gates in parallel is 5.1 ohm, against about
       0.8 ohm of finger and contact resistance by hand, which adds about
       0.4 dB of NF in series with a 50 ohm source.
     - medium
     - The LNA input devices are arrays of the 8-finger unit cells in
       several rows, fed by a wide gate trunk, so that the extracted gate
       feed stays under 1 ohm. The sizing's gate-resistance share counts the
       feed as drawn.
     - Sizing report, lines "gate resistance" (1 ohm of feed counted on Mn
       and Mp, share 0.036 of F - 1 at ss 85 C). The layout feeds each Mn row
       through a met3 plate over both gate buses from a 4 um trunk. The
       parasitic report gives 1.62 ohm from Cin's top plates to the Mn gates,
       contacts and gate poly included, against 1 ohm, and shorting every
       extracted resistance of g at ss_hot moved NF from 4.46 to 4.43 dB
       (ngspice on a ``signoff extract`` of the layout of 2026-12-23). The noise
       row after extraction holds at every corner (4.41 dB at ss_hot,
       signoff/lna.toml).
   * - R16
     - On every MOS array without a ring, the body pin b was labelled on
       the via stack of the met3 strap that joins the two tap columns.
       Magic saves such a label on via1, so the pin had no single routing
       layer. Its centre was on the met1 grid but not on the met2 grid.
     - medium
     - The via stack of the strap sits one met1 track above the body pin,
       and the pin's label lies on met1 alone.
     - pin-grid check in ``make check-layout``, on every catalogue cell at
       every landing.
   * - R17
     - A MOS array shifts itself in x so that its own gate pin lands on a
       met2 track, by an amount that depends on its dummy count. The two
       islands of a switch slice have equal widths but different dummies,
       so their tap columns missed each other by a fraction of a track and
       the first slice layout failed difftap.3, ct.2, m1.2 and m2.2.
     - medium
     - Islands of a block keep their origin (``rfc::island``). Only the
       block's own pins are put on the routing grid.
     - drc of sw_pfet_112 in ``signoff/primitives.toml``.
   * - R18
     - The ring check first took every tap contact of a cell as a ring
       contact. In a block the islands' tap columns lie inside the ring,
       and a column next to a missing ring contact would have filled the
       gap in the count.
     - medium
     - The ring is the outermost piece of tap, and only contacts on it
       count. Inner taps are allowed.
     - ring check cases inner_taps and gap_behind_tap in
       tests/tcl/ring_check.tcl.
   * - R19
     - The first catalogue pairs had 4 fingers of 2/0.5 per device. Their
       offset over 30 fixed-seed samples at tt was 14.3 mV three sigma
       (the larger of the two pairs in each sample), against the 5 mV of the
       stretch row pair_offset_mc. The spread fits about 6.5 mV um (nfet)
       and 8.7 mV um (pfet) for the offset sigma times the root of the gate
       area.
     - low
     - The pairs are 20 fingers of 2/1 (nfet, 40 um2 per device) and of 2/2
       (pfet, 80 um2). On the schematics the row read 3.6 mV (signoff sim
       --schematic --samples 30 of 2026-12-22). The pfet pair is one ABBA
       row about 118 um long; a cross-quad over two rows would be more
       compact and is not built.
     - pair bench, stretch row pair_offset_mc, on the extracted pairs.
   * - R20
     - With the capm contact and the met4 plate over the whole unit, as the
       kit's own device procedure draws them, Magic counts the met4 over the
       capm as met4-to-met3 capacitance (84 aF/um2), although the capm lies
       between them. The extracted arrays read 4.7 to 5.7 % over the model
       (scratch runs of the MiM bench), past the 5 % of the stretch row
       mim_cap for the arrays with dummies.
     - low
     - The contact and the met4 plate cover the middle three fifths of each
       side of a unit. The cost is fewer via3 cuts and a longer path through
       the capm to the contact, whose resistance neither the kit model nor
       Magic gives. About 3 % of the same overcount remains.
     - mim bench, stretch row mim_cap; tests/sh/mim_cap_hand.sh.
   * - R21
     - The kit model takes ad, as, pd and ps as zero when a line leaves them
       out, so the schematic had no junction capacitance. With 0.28 um2 and
       2.28 um per side of a 2 um finger, as Magic extracts an inner finger,
       S11 at ff 85 C went from -11.31 to -10.31 dB and NF at ss 85 C from
       4.12 to 4.21 dB.
     - high
     - Every MOS line of the schematic carries the junctions of the rows the
       layout will draw (rows of at most 8 fingers, each starting on a source
       column), from rfc::mos_junctions in lib/mos.tcl.
     - tests/sh/lna_junctions.sh: lna_unit_nfet and lna_unit_pfet against
       ``signoff extract``, summed per net, within 1 %. The schematic rows at
       every corner in the signoff run of signoff/lna.toml of 2026-12-23
       (doc/lna.rst).
   * - R22
     - With the junctions and the wiring allowance, S11 at ff 85 C was
       -9.60 dB and NF at ss 85 C 4.29 dB. The off LG gates cost 1.4 dB of
       S11 and 0.2 dB of NF there, and the sizing's nodal model judged S11 at
       ss -40 C and left the LG gates out.
     - high
     - The sizing is re-centred on the schematic with junctions, LG gates
       and allowance, to the margins of S11 -11 dB, NF 4.2 dB, gain 16 dB and
       3.7 mA at the eleven corners. The nodal model gains the junctions, the
       LG switches in every mode and the allowance.
     - ``make allowance`` (tests/sh/lna_allowance.sh runs it with --strict):
       S11 -13.99 dB at ff_hot, NF 4.07 dB at ss_hot, gain 18.67 dB at
       ff_hot, 3.661 mA at ff_hot, in the run of 2026-12-23. The
       model-against-schematic comparison is in tests/tclsh/lna_sizing.tcl
       (doc/lna_sizing.rst).
   * - R23
     - In power-down g floats, so pb pulls it down through Cp during the bias
       wait. When the headers close, g rises by about 0.8 V and pushes its
       step through Cp into pb, which the pb sink must remove again. With the
       slices enabled 94 ns after wake the gain came within 1 dB at 200.0 ns
       at sf 85 C on the schematic with junctions. On the re-centred point
       a second charge showed as well: the header gates at vdd share their
       charge with hb when the pass gates close (R30).
     - high
     - Cp is 0.75 pF per unit with RB of 8 um, so the step into pb is 40 %
       smaller, and the replica ratio is 32, so the replica sink that pulls
       hb back is 110 uA. A capacitor on each cascode gate was tried and
       dropped, because it shared its charge with vcas at wake. No keeper
       holds g; the wake margin was reached without one.
     - wake bench (benches/wake.sp, benches/settle.py) in ``signoff run
       signoff/lna.toml`` of 2026-12-23: 129.1 to 148.8 ns at the eleven
       corners on the schematic; ``make allowance``: 136.8 to 159.7 ns at the
       corners and crossings. The run through the sequencer by d_cosim is not
       written yet.
   * - R24
     - The layout plan drew slice 2 as two unit slices while the schematic
       had one slice 2 with one RB, pg, x and sp. Strapped, the two RBs
       merge to w = 0.70 against 0.35 and fail LVS on size, and unstrapped,
       the layout has four of each net against three.
     - high
     - The schematic is written as four unit slices, slice 2 being two units
       that share only their enables, each with its own Sh, Cb, Mp, Cp, RB,
       Mc, Mn, x, sp, pg, hb, gc and switches.
     - lvs of signoff/lna.toml passes with device sizes on the layout of
       2026-12-23, which draws four unit slices. The op bench prints the shift
       of all four pg nets between HG and LG2 (tests/sh/lna_benches.sh holds
       it under 10 mV), which on the extraction needs the pg nets labelled in
       the layout.
   * - R25
     - Scaled from R13 by device count, one 300 ns wake run on the extracted
       LNA was put at about 290 s, eleven corners at about 53 core-minutes,
       which with IIP3 would take CI near 80 minutes on 2 cores.
     - high
     - The first extracted layout times one wake run before anything is
       planned on it; runs stop when the row is decided, and the step limit
       rises only while the amplitude holds within 0.1 dB of a 20 ps run.
     - With Sparse the wake run on the extraction at tt did not end within
       signoff's 30 minutes, and the extracted op, pd, ac and noise benches
       took 156 core-minutes. With KLU (``.option klu`` in every LNA deck but
       noise, which KLU does not run) one wake run took 571 s and the four
       other benches with the 30 mismatch samples 26 core-minutes (signoff
       runs of 2026-12-23). CI therefore runs those rows on the extraction
       (signoff/lna.toml), and signoff/lna_extracted.toml runs the wake bench
       and the spec faults outside it (doc/lna.rst, CI budget), where one
       wake run with the sequencer took 711 to 777 s. LU factorisation of
       the vss and vdd meshes takes most of it. CI runs the wake bench at the
       two slowest corners. The ac bench was cut to the ten points that give
       its worst figures. A clean-clone CI on 2 cores took 43 min 9 s with
       these rows and the wake stage at two corners (2026-12-23).
   * - R26
     - The allowance left out the couplings inside the arrays and the MiM
       plates. Each off LG switch finger couples about 0.3 fF from rf_out to
       its bank, Mp's strips about 60 fF from rf_out to sp, and Cp's
       bottom plate was on g.
     - medium
     - The array couplings are taken from ``signoff extract`` of one row of
       each array kind (blocks/lna/couplings.sh, blocks/lna/array_couplings.txt)
       and added in the allowance wrapper, together with Cin's bottom plate on
       rf_in. Cp's top plate is on g.
     - The allowance run of 2026-12-23. The extraction gives 2.74 fF per
       8-finger row from drain to source (0.34 fF per finger, Mp 44 fF in
       all at the re-centred point) and puts 3.5 fF per Mn row on g. The
       parasitic report (``make parasitics``, doc/lna.rst) holds every net of
       the allowance against it after layout: rf_out to vss (64.7 fF against
       77.6 fF) and x to vss are within it, g to vss (230.6 fF against
       197.6 fF) and rf_out to vdd (28.3 fF against 10.7 fF) are not.
   * - R27
     - A replica drawn inside Mp's array shares no strip with Mp, so
       continuous diffusion would put an extra pfet between two nets, which
       LVS keeps.
     - medium
     - The Mp replica sits in Mp's row behind a diffusion break.
     - lvs of signoff/lna.toml of 2026-12-23 passes. The replica carries no
       end dummies, because a dummy tied to the body would be an off pfet from
       vdd to sp_replica that the schematic does not hold.
   * - R28
     - The feedback resistance moves with the MOS corner and the R corner.
       With junctions and the allowance, S11 at ff 85 C with R and C high
       was -8.50 dB, NF at ss 85 C with R and C low 4.63 dB, and S11 at ff
       85 C and 1.62 V -9.27 dB.
     - high
     - The sizing is judged at the crossings as well as the corners, to S11
       -10.3 dB, NF 4.4 dB and gain 15 dB. The re-centred point has Cb of
       24 units per weight, Mp and Mc of 32 fingers per unit, Cin of 20 pF,
       a cascode-gate switch of 16 fingers with 4 pF on vcas, one nfet LG
       switch of 56 fingers, the header at l = 1 um, Cp of 0.75 pF with RB
       of 8 um, a replica ratio of 32 and 3.52 mA.
     - ``make allowance`` at the crossings of 2026-12-23: S11 -12.42 dB at
       ff_hot_rc_high, NF 4.33 dB at ss_hot_rc_low, gain 18.42 dB at
       ff_hot_low_vdd; the crossing table of doc/lna.rst, which keeps the
       landed point's failures beside them.
   * - R29
     - The kit sets scale to 1u, so junctions written as ad=0.28p or
       pd=2.28u are scaled a second time and vanish. A finger's drain
       capacitance was 0.773 fF with or without them.
     - medium
     - The schematic writes ad, as, pd and ps unitless.
     - tests/sh/lna_junctions.sh: one 2/0.15 finger at tt, 0.772 fF without
       junctions, 1.396 fF with them, 0.772 fF with suffixed values.
   * - R35
     - The kit divides its mismatch by the square root of w l mult, and a
       line with m alone draws one finger's spread for the whole device. The
       HG current over 30 samples at tt ran from 3.01 to 3.72 mA on the
       landed schematic (signoff run of 2026-12-22). On a trial point of the
       re-centring the sigma was 5.6 % of the mean without mult and 2.3 %
       with it.
     - medium
     - Every multi-finger MOS line carries mult equal to m, and so does the
       bench's mirror. The header is 2/1 um so that its copy has twice the
       area, which with mult took the largest deviation from the mean from
       5.25 to 3.99 % in the lever runs.
     - op bench, stretch row idd_mc, and the 30-sample margin of ``make
       allowance``: 3.52 % at most from the mean in the run of 2026-12-23.

Corrected figures
-----------------

Two figures were corrected in the review, and the plan now uses them. A
2/0.15 gate finger has about 165 ohm once its contacts are counted, which is
still under 0.1 dB of NF with 100 fingers. cap_mim_m3_1 gives 2.0 fF/um2, and
1.78 fF/um2 at the low capacitor corner.

Open items
----------

The CI time budget holds only if one extracted transient takes about a
minute, and the first extracted LNA runs will show whether it does. S11 with
a Cin of 10 pF over all corners was not settled by hand.
