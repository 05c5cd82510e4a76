* @ID@
echo @EPC begin @ID@
setplot const
@STATIC@
@VECTORS@
let ntr = 0
let it = 0
let nwid = 0
let ph = @FIRST_PHASE@
let dref = 0
let sv = @REFERENCE@
let guess = @GUESS@
let margin = @MARGIN@
let found = 0
@PREDICT@
if guess < @SCAN_LOW@
  let guess = @SCAN_LOW@
end
if guess > @SCAN_HIGH@
  let guess = @SCAN_HIGH@
end
if ph = 0 & rok_@REF@ = 1
  let dref = rd_@REF@
  let ph = 1
end
let up = margin
let down = margin
let got_lo = 0
let got_hi = 0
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
    if got_hi = 0
      let sv = guess + up
    else
      let sv = guess - down
    end
    if sv < @SCAN_LOW@
      let sv = @SCAN_LOW@
      let edge_lo = edge_lo + 1
    end
    if sv > @SCAN_HIGH@
      let sv = @SCAN_HIGH@
      let edge_hi = edge_hi + 1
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
  if was = 0 & ph = 1
    let rd_@REF@ = dref
    let rok_@REF@ = 1
  end
  if was = 1
    if pass = 1
      if got_hi = 0 | sv < s_hi
        let s_hi = sv
        let f_hi = fv
      end
      if got_hi = 1
        let down = down * 2
        let nwid = nwid + 1
      end
      let got_hi = 1
    else
      let s_lo = sv
      let f_lo = fv
      let h_lo = hasf
      let got_lo = 1
      if got_hi = 0
        let up = up * 2
        let nwid = nwid + 1
      end
    end
    if got_lo = 1 & got_hi = 1
      let ph = 2
    end
    if edge_lo > 1 | edge_hi > 1 | nwid > @SCAN_STEPS@
      let ph = 5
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
@KEEP@
  echo @EPC result @ID@ ok $&s_hi $&dref $&ntr $&it $&nwid
else
  echo @EPC result @ID@ fail $&ph $&ntr $&it $&nwid
end
echo @EPC end @ID@
