* Settling and offset of one integrator, shared by int1.sp and int2.sp
* The deck sets the integrator's output node in the variable output and its gain in stage_gain.

.control
let tclk = 195.3125n
let tstop = 47*tclk

* results live in the constant plot, which every tran plot sees
let step_plus = 0
let e_plus = 0
let slew_plus = 0
let tau_plus = 0
let step_minus = 0
let e_minus = 0
let slew_minus = 0
let tau_minus = 0
let offset = 0
let full_plus_v = 0
let full_plus_uv = 0
let full_plus_count = 0
let full_minus_v = 0
let full_minus_uv = 0
let full_minus_count = 0
let half_plus_v = 0
let half_plus_uv = 0
let half_plus_count = 0
let half_minus_v = 0
let half_minus_uv = 0
let half_minus_count = 0

* Runs 0 and 1 take the full step in both patterns, run 2 the half step with the input on vagnd.
* Every run stretches one step up and one step down.
let run = 0
while run < 3
  let late = run
  let hold = 0
  if run > 1
    let late = 0
    let hold = 1
  end
  alterparam late = $&late
  alterparam hold = $&hold
  reset
  tran 0.5n $&tstop
  let yout = v($output)

  let stretch = 0
  while stretch < 2
    let ks = 20 + 15*stretch
    let tb = (ks + 0.25)*tclk
    let tp = (ks + 0.5)*tclk
    let tn = (ks + 1)*tclk
    let tl = (ks + 11)*tclk - 2n
    meas tran ybefore find yout at=$&tb
    meas tran ynormal find yout at=$&tn
    meas tran ysettled find yout at=$&tl
    let tl = tl - tclk
    meas tran yprevious find yout at=$&tl
    * The switches that still toggle ripple the output every other cycle, so we average two.
    let ysettled = (ysettled + yprevious)/2
    let step = ysettled - ybefore
    let size = abs(step)
    let left = abs(ynormal - ysettled)
    let error = 100*left/size

    * Slew rate from the first half of the step, then the time constant of the tail from 60 ns
    * into the phase to its end, which sets what is left. A tail that no longer falls within the
    * simulator's resolution, or leaves exactly nothing, is read as 1 us.
    let distance = abs(yout - ysettled)
    meas tran t100 when distance=$&size fall=last from=$&tp to=$&tn
    let level = 0.5*size
    meas tran t50 when distance=$&level fall=last from=$&tp to=$&tn
    let slew = 0.5*size/(t50 - t100)/1e6
    let tt = tp + 60n
    meas tran yearly find yout at=$&tt
    let early = abs(yearly - ysettled)
    let tau = 1000
    if early > 1.1*left & left > 0
      let tau = 1e9*(tn - tt)/ln(early/left)
    end

    * What the short phase costs once the switches are open. Phase 2 ends at the rising clk
    * edge, so tn is the last point with the switches closed. The jump as they open comes from
    * cycle ks - 2, which takes the same path and levels, and the result is compared with the
    * output 90 ns into the phase 1 after the stretch. The jump holds the switch charge and the
    * part of the settling error that the feedback capacitor still takes after C1 is let go.
    let tj = (ks - 1)*tclk
    meas tran yopen find yout at=$&tj
    let tj = tj + 90n
    meas tran yjump find yout at=$&tj
    let ta = (ks + 11)*tclk + 90n
    meas tran yafter find yout at=$&ta
    let lost = 1e6*(ynormal + yjump - yopen - yafter)

    * Falling steps come from the vrefp feedback path.
    if hold = 0 & step < 0
      let full_plus_v = full_plus_v + step
      let full_plus_uv = full_plus_uv + lost
      let full_plus_count = full_plus_count + 1
    end
    if hold = 0 & step > 0
      let full_minus_v = full_minus_v + step
      let full_minus_uv = full_minus_uv + lost
      let full_minus_count = full_minus_count + 1
    end
    if hold = 1 & step < 0
      let half_plus_v = half_plus_v + step
      let half_plus_uv = half_plus_uv + lost
      let half_plus_count = half_plus_count + 1
    end
    if hold = 1 & step > 0
      let half_minus_v = half_minus_v + step
      let half_minus_uv = half_minus_uv + lost
      let half_minus_count = half_minus_count + 1
    end

    * Of the full steps, each path keeps its worse one for the slew rate and tail.
    if hold = 0 & step < 0 & error > e_plus
      let step_plus = step
      let e_plus = error
      let slew_plus = slew
      let tau_plus = tau
    end
    if hold = 0 & step > 0 & error > e_minus
      let step_minus = step
      let e_minus = error
      let slew_minus = slew
      let tau_minus = tau
    end
    let stretch = stretch + 1
  end

  * offset: drift in phase 1 over cycles 8 to 20, six steps each way
  if hold = 1
    let ta = 8.25*tclk
    let tb = 20.25*tclk
    meas tran ystart find yout at=$&ta
    meas tran yend find yout at=$&tb
    let offset = 1000*(yend - ystart)/(stage_gain*12)
  end
  let run = run + 1
end

* A missing step leaves its count at zero, and the division below fails the deck.
let full_plus_v = full_plus_v/full_plus_count
let full_plus_uv = full_plus_uv/full_plus_count
let full_minus_v = full_minus_v/full_minus_count
let full_minus_uv = full_minus_uv/full_minus_count
let half_plus_v = half_plus_v/half_plus_count
let half_plus_uv = half_plus_uv/half_plus_count
let half_minus_v = half_minus_v/half_minus_count
let half_minus_uv = half_minus_uv/half_minus_count

echo "step_plus_v = $&step_plus"
echo "e_plus_pct = $&e_plus"
echo "slew_plus_v_us = $&slew_plus"
echo "tau_plus_ns = $&tau_plus"
echo "step_minus_v = $&step_minus"
echo "e_minus_pct = $&e_minus"
echo "slew_minus_v_us = $&slew_minus"
echo "tau_minus_ns = $&tau_minus"
echo "full_step_plus_v = $&full_plus_v"
echo "full_lost_plus_uv = $&full_plus_uv"
echo "full_step_minus_v = $&full_minus_v"
echo "full_lost_minus_uv = $&full_minus_uv"
echo "half_step_plus_v = $&half_plus_v"
echo "half_lost_plus_uv = $&half_plus_uv"
echo "half_step_minus_v = $&half_minus_v"
echo "half_lost_minus_uv = $&half_minus_uv"
echo "offset_mv = $&offset"
.endc
