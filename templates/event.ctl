meas tran @NAME@_x when v(@OUTPUT@)=@MIDDLE@ @EDGE@=1 from=@FROM@
meas tran @NAME@_a when v(@OUTPUT@)=@FIRST@ @EDGE@=1 from=@FROM@
meas tran @NAME@_b when v(@OUTPUT@)=@SECOND@ @EDGE@=1 from=@FROM@
meas tran @NAME@_v find v(@OUTPUT@) at=@CHECK@
let @NAME@_d = @NAME@_x - @TRIGGER@
let @NAME@_s = @NAME@_b - @NAME@_a
echo @EPC value @ID@ @NAME@ $&@NAME@_d $&@NAME@_s $&@NAME@_v
