* @ID@
echo @EPC begin @ID@
setplot const
@STATIC@
@VECTORS@
let ntr = 0
let it = 0
let ph = @FIRST_PHASE@
let dref = 0
let sv = @REFERENCE@
let guess = @GUESS@
let rowstart = @ROW_START@
if gok_@ARC@ = 1
  let guess = g_@ARC@
end
if rowstart = 1 & g0ok_@ARC@ = 1
  let guess = g0_@ARC@
end
if guess < @SCAN_LOW@
  let guess = @SCAN_LOW@
end
if guess > @SCAN_HIGH@
  let guess = @SCAN_HIGH@
end
let dir = 0
let stp = @SCAN_STEP@
let nscan = 0
let edge_lo = 0
let edge_hi = 0
let s_lo = 0
let s_hi = 0
let f_lo = 0
let f_hi = 0
let h_lo = 0
let last = 0
while ph < 3
  let was = ph
  if ph = 1
    if dir = 0
      let sv = guess
    end
  end
  if ph = 2
    if h_lo = 1
      let sv = s_lo + (s_hi - s_lo) * f_lo / (f_lo - f_hi)
    else
      let sv = (s_lo + s_hi) / 2
    end
    if sv < s_lo + @RESOLUTION@ / 2
      let sv = s_lo + @RESOLUTION@ / 2
    end
    if sv > s_hi - @RESOLUTION@ / 2
      let sv = s_hi - @RESOLUTION@ / 2
    end
  end
@EVAL@
  let ntr = ntr + 1
  if was = 2
    let it = it + 1
  end
  let sw = $sw_s
  let fv = $fv_s
  let pass = 0
  let hasf = 1
@JUDGE@
  if was = 1
    if dir = 0
      if pass = 1
        let dir = -1
      else
        let dir = 1
      end
    end
    if pass = 1
      let s_hi = sv
      let f_hi = fv
    else
      let s_lo = sv
      let f_lo = fv
      let h_lo = hasf
    end
    if dir = -1 & pass = 0
      let ph = 2
    end
    if dir = 1 & pass = 1
      let ph = 2
    end
    if ph = 1
      let sv = sv + dir * stp
      let stp = stp * 2
      let nscan = nscan + 1
      if sv < @SCAN_LOW@
        let sv = @SCAN_LOW@
        let edge_lo = edge_lo + 1
      end
      if sv > @SCAN_HIGH@
        let sv = @SCAN_HIGH@
        let edge_hi = edge_hi + 1
      end
      if edge_lo > 1 | edge_hi > 1 | nscan > @SCAN_STEPS@
        let ph = 5
      end
    end
  end
  if was = 2
    if pass = 1
      let s_hi = sv
      let f_hi = fv
      if last = 1
        let f_lo = f_lo / 2
      end
      let last = 1
    else
      let s_lo = sv
      let f_lo = fv
      let h_lo = hasf
      if last = -1
        let f_hi = f_hi / 2
      end
      let last = -1
    end
  end
  if ph = 2
    if s_hi - s_lo <= @RESOLUTION@
      let ph = 3
    end
  end
  if ph < 3 & it >= @ITERATIONS@
    let ph = 6
  end
end
if ph = 3
  let g_@ARC@ = s_hi
  let gok_@ARC@ = 1
  if rowstart = 1
    let g0_@ARC@ = s_hi
    let g0ok_@ARC@ = 1
  end
  echo @EPC result @ID@ ok $&s_hi $&dref $&ntr $&it
else
  let gok_@ARC@ = 0
  echo @EPC result @ID@ fail $&ph $&ntr $&it
end
echo @EPC end @ID@
