  if fv <= 0
    let pass = 1
  end
  if sw = 1
    let hasf = 0
  end
