* Noise figure of a two-port at several source impedances, for its noise parameters
@MODELS@
@TEMPERATURE@
@DUT@

* SOURCE
* Rsource is noiseless, so the noise referred to the source EMF is the two-port's own.
* Lsource and Csource are set per impedance to give its reactance at the frequency.
Vsource emf 0 dc 0 ac 1
Rsource emf source_l 50 noisy=0
Lsource source_l source_c 0
Csource source_c in 1

* DEVICE UNDER TEST
* subcircuit (in out), in held at 0 V DC by Lreturn when the driver writes it, out at vout by Vhold
Xdut in out @CELL@
@RETURN@

* OUTPUT TERMINATION
Vhold out 0 dc @VOUT@
Hsense sense 0 Vhold 1

* NOISELESS SOURCE CHECK
* The same kind of source into a short, with no two-port. Its input-referred noise must
* be zero, or this ngspice adds noise of its own to Rsource, Lsource or Csource.
Vblank blank_emf 0 dc 0 ac 1
Rblank blank_emf blank_l 50 noisy=0
Lblank blank_l blank_c 10n
Cblank blank_c blank_in 1p
Vblank_hold blank_in 0 0
Hblank_sense blank_sense 0 Vblank_hold 1

.control
set num_threads=1
set numdgt=15

noise v(blank_sense) vblank lin 1 @FREQUENCY@ @FREQUENCY@
let blank_inoise_sq = inoise_spectrum^2
print blank_inoise_sq

* OPERATING POINT
op
@OPERATING@

* ONE NOISE RUN PER IMPEDANCE
* The loop's vectors go in the const plot, which every noise plot can read.
setplot const
compose resistances values @RESISTANCES@
compose inductances values @INDUCTANCES@
compose capacitances values @CAPACITANCES@
let index = 0
while index < length(resistances)
  alter rsource = resistances[index]
  alter lsource = inductances[index]
  alter csource = capacitances[index]
  noise v(sense) vsource lin 1 @FREQUENCY@ @FREQUENCY@
  let source_ohm = @rsource[resistance]
  let source_h = @lsource[inductance]
  let source_f = @csource[capacitance]
  let inoise_sq = inoise_spectrum^2
  print source_ohm source_h source_f inoise_sq
  let index = index + 1
end
.endc
.end
