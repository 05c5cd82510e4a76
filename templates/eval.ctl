@MOVE@
  let tend = @END_BASE@ + @END_COEFFICIENT@ * sv
  if tend < @END_LEAST@
    let tend = @END_LEAST@
  end
  let trig = @TRIGGER_BASE@ + @TRIGGER_COEFFICIENT@ * sv
  let from = trig - @TRIGGER_HALF_RAMP@
  let upto = tend - 1e-12
  set tend_s = "$&tend"
  set from_s = "$&from"
  set upto_s = "$&upto"
  tran @STEP@ $tend_s 0 @STEP@
@MEASURE@
  destroy all
