* @ID@
echo @EPC begin @ID@
@STATIC@
tran @STEP@ @TSTOP@ 0 @STEP@
meas tran q_rise integ i(v@PIN@) from=@RISE_FROM@ to=@RISE_TO@
meas tran q_fall integ i(v@PIN@) from=@FALL_FROM@ to=@FALL_TO@
echo @EPC value @ID@ charge $&q_rise $&q_fall
destroy all
echo @EPC end @ID@
