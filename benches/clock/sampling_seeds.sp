.control

* Declare every vector before the first run. They then live in the constant plot, which each later
* run's plot falls back on, so their values carry from one run to the next.
let vhalf = vsupply/2
let trials = 0
let seed = 0
let code = 8
let step = 0
let high = vector(16)*0 - 1
let tries = 0
let searching = 0
let error = 0
let other = 0
let next = 0
let rise = -1
let fall = -1
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let index = 0

* run one trim code from the snapshot and time its high phase
*@TRIAL
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8)
let level0 = bit0*vsupply
let level1 = bit1*vsupply
let level2 = bit2*vsupply
let level3 = bit3*vsupply
alter vduty0 dc = $&level0
alter vduty1 dc = $&level1
alter vduty2 dc = $&level2
alter vduty3 dc = $&level3
tran 1p $&trun 0 $&tmax
let rise = -1
let fall = -1
meas tran rise when v(sclk)=$&vhalf rise=1 td=$&tlook
meas tran fall when v(sclk)=$&vhalf fall=1 td=$&rise
echo "sampling_trial $&seed $&code $&rise $&fall"
let high[code] = fall - rise
let trials = trials + 1
*@END

* Step the nominal trim to both ends for the step used by the search. Then, for each seed, start at
* code 8, jump by the predicted number of steps and walk one code at a time. The search stops at a range
* end or beside a measured code on the other side of 125 ps. It does not stop within half a mean step,
* because the steps are uneven and the code past that point can be the nearer one.
*@SEARCH
let tries = 0
let code = 8
let searching = 1
while searching > 0.5
*@RUN
  let tries = tries + 1
  let error = high[code] - 125p
  let other = code + 1
  if error > 0
    let other = code - 1
  end
  let searching = 0
  if (other >= 0) & (other <= 15) & (tries < 8)
    let searching = 1
    if high[other] > 0
      if (high[other] - 125p)*error <= 0
        let searching = 0
      end
    end
  end
  if searching > 0.5
    let next = other
    if tries < 1.5
      let next = code - floor(error/step + 0.5)
      if next < 0
        let next = 0
      end
      if next > 15
        let next = 15
      end
      if next = code
        let next = other
      end
    end
    let code = next
  end
end
*@END
echo "sampling_trials $&trials"
.endc
.end
