  let nl = length(time) - 1
  let ve = v(@OUTPUT@)[nl]
  if ve @SWITCHED@
    meas tran tx when v(@OUTPUT@)=@MIDDLE@ @EDGE@=1 from=$from_s
    let dx = tx - trig
    set fv_s = "$&dx"
    set sw_s = 1
  else
    set fv_s = 0
    set sw_s = 0
  end
