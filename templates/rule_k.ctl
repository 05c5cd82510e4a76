  meas tran pk @EXTREME@ v(@OUTPUT@) from=$from_s to=$upto_s
  let dev = @DEVIATION@
  set fv_s = "$&dev"
  set sw_s = 0
  if @CROSSED@
    set sw_s = 1
  end
