direct noise figure of npn_cell with noisy source impedances
* written per check by lawvce from this template; @NAME@ fields are filled in
.lib cornerHBT.lib @CORNER@
.include @NETLIST@
.option temp=@TEMP@

vbb bias_b 0 @VBE@
vcc bias_c 0 @VCE@

@SOURCES@

.control
set num_threads=1
op
@ANALYSES@
.endc
.end
