* epcorner @JOB@: @GATE@ driving the clock pins of @COUNT@ @FLOP@
.lib cornerMOSlv.lib @SECTION@
.include cell.sp
.temp @TEMP@
.option reltol=@RELTOL@ trtol=@TRTOL@
.options num_threads=1

* Supplies
vvdd VDD 0 @VDD@
vvss VSS 0 0

* Inputs; every measurement sets its own waveforms with alter
@SOURCES@

* Cells, one instance a flip-flop
@CELLS@

* Output loads of the flip-flops
@LOADS@

.control
set noinit
set num_threads=1
save @SAVE@
@BODY@
echo @EPC done
.endc
.end
