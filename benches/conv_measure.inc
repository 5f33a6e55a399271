* ----------------------------------------------------------------------------
* conv_measure.inc    codes, ideal codes and worst error
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(ibias) v(done) v(xadc.hi) v(xadc.lo) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
let tstop = tstart + nconv*tconv
tran 5n $&tstop 0 20n uic

let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let inputs = vector(4)
let inputs[0] = vin0v
let inputs[1] = vin1v
let inputs[2] = vin2v
let inputs[3] = vin3v

* A measure that fails keeps the values set here, which count as a miss.
* The ideal code is (1024 + S) >> 1 with S = round(1024 vin/Vref), a
* quarter-LSB offset that the 1.5-bit decisions place on every transition.
let worst = 0
let k = 0
while k < nconv
  let tread = tstart + (50*k + 48.5)*tclk
  let code_read = -9999
  let done_read = -1
  meas tran code_read find codev at=$&tread
  meas tran done_read find v(done) at=$&tread
  let code_read = floor(code_read + 0.5)
  let ideal = floor(1024*inputs[k]/(2*vrefv) + 512.25)
  if ideal < 0
    let ideal = 0
  end
  if ideal > 1023
    let ideal = 1023
  end
  let error = abs(code_read - ideal)
  if done_read < half
    echo "conversion $&k gave no done pulse"
    let error = 9999
  end
  let vin_now = inputs[k]
  echo "conversion $&k vin $&vin_now code $&code_read ideal $&ideal"

  * Decisions D1 to D10 as the FSM samples them, at the end of periods
  * 11, 15, ... 47 of the conversion
  let j = 0
  let decisions = vector(10)
  while j < 10
    let tdecide = tstart + (50*k + 11 + 4*j)*tclk - 20n
    let hi_at = -1
    let lo_at = -1
    meas tran hi_at find v(xadc.hi) at=$&tdecide
    meas tran lo_at find v(xadc.lo) at=$&tdecide
    let decisions[j] = (hi_at gt half) + (lo_at gt half) - 1
    let j = j + 1
  end
  echo conversion $&k decisions $&decisions
  if error > worst
    let worst = error
  end
  let k = k + 1
end
let tbias = tstart + 10*tclk
meas tran ibias_v find v(ibias) at=$&tbias
echo "error_lsb = $&worst"
.endc
