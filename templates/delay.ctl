* @ID@
echo @EPC begin @ID@
@STATIC@
tran @STEP@ @TSTOP@ 0 @STEP@
@EVENTS@
destroy all
echo @EPC end @ID@
