* epcorner @CELL@ @JOB@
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

* Cell
xdut @PORTS@ @CELL@

* Output loads
@LOADS@

.control
set noinit
set num_threads=1
save @SAVE@
@SESSION@
@BODY@
echo @EPC mem
rusage space
echo @EPC done
.endc
.end
