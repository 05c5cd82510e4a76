* epcorner shift-layer device sweep
.lib cornerMOSlv.lib @SECTION@
.temp @TEMP@
.option reltol=@RELTOL@
.options num_threads=1

* Devices: the kit line, and the same line through the shift layer at each shift
@NETLISTS@

* Supplies and the swept gate
vvdd VDD 0 @VDD@
vg g 0 0
@INSTANCES@

.control
set noinit
set num_threads=1
dc vg 0 @VDD@ @GATE_STEP@
@MEASURES@
destroy all
echo @EPC done
.endc
.end
