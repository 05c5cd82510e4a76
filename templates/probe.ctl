* @ID@
echo @EPC begin @ID@
setplot const
@STATIC@
@VECTORS@
let sv = @SV@
@EVAL@
echo @EPC value @ID@ probe $sw_s $fv_s
echo @EPC end @ID@
