* @ID@
echo @EPC begin @ID@
@STATIC@
tran @STEP@ @TSTOP@ 0 @STEP@
@PROBES@
echo @EPC value @ID@ levels @VALUES@
destroy all
echo @EPC end @ID@
