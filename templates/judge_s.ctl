  if was = 0
    if sw = 1
      let dref = fv
      let ph = 1
    else
      let ph = 4
    end
  else
    if sw = 1
      let fv = fv - @LIMIT@ * dref
      if fv <= 0
        let pass = 1
      end
    else
      let hasf = 0
    end
  end
