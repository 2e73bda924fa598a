* one kit device at a fixed drain voltage, swept in current density
.lib @LIB@ @PROCESS@
.temp @TEMP@

* BIAS
* The body is at the source unless the table asks for a body bias. Drain and source
* junctions are those of an inner finger of a mos_array row, half a shared column each. vsense holds the drain and carries its current, and
* hsense turns that current into the noise output (1 V per A, noiseless).
vdrain dd 0 @VDRAIN@
vsense d dd 0
vgate g 0 0 ac 1
vsource s 0 @VSOURCE@
vbody b 0 @VBODY@
xdut d g s b sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ ad=@AREA@ as=@AREA@ pd=@PERIMETER@ ps=@PERIMETER@
hsense out 0 vsense 1

.control
dc vgate 0 @VDD@ 0.001
let id = @ID@
* densities past the sweep's end are measured at its top and dropped by the reader
let top = 0.99 * vecmax(id)
let reach = vecmax(id)
echo "reach $&reach"
@POINTS@
.endc
.end
