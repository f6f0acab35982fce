vco duty bench: duty cycle at the buffer output at the duty points just outside the predicted 5 to 20 MHz range
.include $ROOT/build/sky130/vco.points.sp

* DEVICE UNDER TEST
xdut vctrl ibias out vdd 0 vco
vsup vdd 0 {vdd}
vctl vctrl 0 0
iib vdd ibias 0

* RING START
* The start is centred near the loads' diode drop, and its common-mode error dies out in the settling periods.
.param kick_mid = {vdd - 0.6}
.ic v(xdut.s1p)={kick_mid + points_kick / 2} v(xdut.s1n)={kick_mid - points_kick / 2}

.control
if corner_count <> 1
  echo Error: vdd $&points_vdd V and temp $temp C match $&corner_count corners of the points file where one is needed
  quit 1
end
alter iib dc = $&points_ibias
set wr_singlescale
set wr_vecnames
let kick_now = points_kick_start
echo run kind point vdd_v vctrl_v f_pred_hz f_run_hz length_s kick_v > duty_runs.txt

* TRANSIENTS
let k = 0
while k < length(duty_vctrl)
  let kind = duty_kind[k]
  let point = duty_point[k]
  let vc = duty_vctrl[k]
  let fpred = duty_fpred[k]
  let frun = duty_frun[k]
  let span = duty_length[k]
  let step = duty_step[k]
  let kick = duty_kick[k]
  if kick <> kick_now
    alterparam points_kick = $&kick
    reset
    * The bias goes back in here, since reset undoes every alter.
    alter iib dc = $&points_ibias
    let kick_now = kick
  end
  alter vctl dc = $&vc
  tran $&step $&span 0 $&step
  wrdata duty_{$&k}.txt v(out) v(xdut.s1p) v(xdut.s1n) i(vsup) v(vctrl)
  echo $&k $&kind $&point $&points_vdd $&vc $&fpred $&frun $&span $&kick >> duty_runs.txt
  destroy all
  let k = k + 1
end
.endc
