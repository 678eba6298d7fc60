* comparator block testbench
.param supply=1.3
.include spice/comparator.spice

* supply and strobe
VSUP VOUT 0 {supply}
VSTB STROBE 0 PULSE(0 {supply} 250n 2n 2n 30n 500n)

* reference through its source resistance
* Hold 5 mV above, then 5 mV below, then ramp at 2 mV/us for the offset.
VREFSRC REFSRC 0 PWL(0 {supply+0.005} 6u {supply+0.005} 6.01u {supply-0.005} 12u {supply-0.005} 12.01u {supply-0.030} 42u {supply+0.030})
RREF REFSRC VREF 100k

* toggle flip-flop clock input
CLOAD LOW 0 3f

X1 VOUT VREF STROBE LOW 0 comparator

.control
set num_threads=1
let period = 500n
let first = 250n
set failures = 0

* run the decisions and the offset ramp
save v(VOUT) v(LOW) v(VREF) v(STROBE) v(x1.outv) i(VSUP) i(VSTB)
tran 1n 42u
echo "comparator: transient done"
meas tran supply find v(VOUT) at=1u
let half = supply / 2

* charge per decision from VOUT
meas tran qlow integ i(VSUP) from=1u to=6u
meas tran qhigh integ i(VSUP) from=7u to=12u
let energy_low_fj = -1e15 * supply * qlow / 10
let energy_high_fj = -1e15 * supply * qhigh / 10
let energy_fj = (energy_low_fj + energy_high_fj) / 2

* charge drawn on each strobe rise
meas tran qstrobe integ i(VSTB) from=5.249u to=5.270u
let strobe_charge_fc = -1e15 * qstrobe

* decision time with 5 mV overdrive
meas tran tdlow trig v(STROBE) val=$&half td=5.2u rise=1 targ v(LOW) val=$&half td=5.2u rise=1
meas tran tdhigh trig v(STROBE) val=$&half td=11.2u rise=1 targ v(x1.outv) val=$&half td=11.2u fall=1
let decision_low_ns = 1e9 * tdlow
let decision_high_ns = 1e9 * tdhigh

* count low pulses and look for a glitch on high decisions
let pulse_ten = 0
let pulse_eleven = 0
meas tran pulse_ten when v(LOW)=$&half rise=10 td=1u
meas tran pulse_eleven when v(LOW)=$&half rise=11 td=1u
if pulse_ten > 0 & pulse_ten < 6u & (pulse_eleven = 0 | pulse_eleven > 6u)
  let pulses_ok = 1
else
  let pulses_ok = 0
end
meas tran glitch max v(LOW) from=6.2u to=12u
let glitch_mv = 1e3 * glitch

* kickback on the filtered reference
meas tran vrlow find v(VREF) at=5.248u
meas tran vrlowmin min v(VREF) from=5.248u to=5.5u
meas tran vrlowmax max v(VREF) from=5.248u to=5.5u
let kick_low_mv = 1e3 * (vrlowmax - vrlowmin)
meas tran vrhigh find v(VREF) at=11.248u
meas tran vrhighmin min v(VREF) from=11.248u to=11.5u
meas tran vrhighmax max v(VREF) from=11.248u to=11.5u
let kick_high_mv = 1e3 * (vrhighmax - vrhighmin)

* find the trip point on the ramp
let tlow = 0
meas tran tlow when v(LOW)=0.65 rise=1 td=13.3u
if tlow > 0
  let strobe_index = floor((tlow - first) / period)
  let tafter = first + strobe_index * period - 2n
  let tbefore = tafter - period
  meas tran vrafter find v(VREF) at=$&tafter
  meas tran vrbefore find v(VREF) at=$&tbefore
  let offset_mv = 1e3 * ((vrafter + vrbefore) / 2 - supply)
else
  let offset_mv = 999
  set failures = 1
end

echo "comparator_energy_low_fj = $&energy_low_fj"
echo "comparator_energy_high_fj = $&energy_high_fj"
echo "comparator_energy_fj = $&energy_fj"
echo "comparator_strobe_charge_fc = $&strobe_charge_fc"
echo "comparator_decision_low_ns = $&decision_low_ns"
echo "comparator_decision_high_ns = $&decision_high_ns"
echo "comparator_low_pulses_ok = $&pulses_ok"
echo "comparator_high_glitch_mv = $&glitch_mv"
echo "comparator_kickback_low_mv = $&kick_low_mv"
echo "comparator_kickback_high_mv = $&kick_high_mv"
echo "comparator_offset_mv = $&offset_mv"
echo "comparator_ramp_failures = $failures"

.endc
.end
