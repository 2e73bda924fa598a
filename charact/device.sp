* kit devices at fixed drain voltages, each swept in current density
.lib @LIB@ @PROCESS@
.temp @TEMP@

* BIAS
* One finger for each table, on nodes of its own. The body is at the source unless the
* table asks for a body bias. Drain and source junctions are those of an inner finger of a
* mos_array row, half a shared column each. vsense holds the drain and carries its current,
* and hsense turns that current into the noise output (1 V per A, noiseless).
@FINGERS@

.control
@TABLES@
.endc
.end
