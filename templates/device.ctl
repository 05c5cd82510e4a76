echo @EPC begin @ID@
meas dc level find i(vd_@KEY@_kit) at=@MIDDLE@
@WHEN@
echo @EPC value @ID@ gates $&level @GATES@
echo @EPC end @ID@
