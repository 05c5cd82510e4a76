  set fv_s = 0
  set sw_s = 0
  let whole = 0
  let stay = @STAY@
  meas tran top max v(@OUTPUT@) from=@FROM@ to=@TO@
  if top > @REACH@
    let whole = 1
  end
  if whole = 1 & stay = 1
    meas tran rose when v(@OUTPUT@)=@REACH@ rise=1 from=@FROM@
    set rose_s = "$&rose"
    if sv = @REFERENCE@
      let rrise = rose - @FROM@
      set rr_@REF@ = "$&rrise"
    end
    let rlim = @FROM@ + @LIMIT@ * $rr_@REF@
    if rose > rlim
      let whole = 0
    end
    meas tran dip min v(@OUTPUT@) from=$rose_s to=@TO@
    if dip < @HIGH@
      let whole = 0
    end
  end
  let nl = length(time) - 1
  let ve = v(@OUTPUT@)[nl]
  if whole = 1
    if ve @SWITCHED@
      meas tran tx when v(@OUTPUT@)=@MIDDLE@ @EDGE@=1 from=$from_s
      let dx = tx - trig
      set fv_s = "$&dx"
      set sw_s = 1
    end
  end
