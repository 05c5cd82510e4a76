  if fv <= 0
    let pass = 1
  end
