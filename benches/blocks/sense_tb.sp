* VIN sense block testbench
.param supply=1.3
.include spice/sense.spice
.include spice/comparator.spice
.include spice/pfm.spice

* supplies standing in for VOUT, one for the sense alone
Vsup vsup 0 {supply}
Vctl vctl 0 {supply}

* regulation comparator 5 mV below VREF, so it decides within a few ns at every strobe
* It also carries the 2 pF VREF filter, and READY low holds the phase toggle.
Vreg vreg 0 {supply-0.005}
Vready ready 0 0

* clock and reference through their source impedances
Vclk clksrc 0 pulse(0 {supply} 0.5u 5n 5n 495n 1u)
Rclk clksrc clk 1k
Vref refsrc 0 1.3
Rref refsrc vref 100k

* VIN: hold between the thresholds, 3 mV/us across each, 14 mV/us for the lag, then 3.3 V
Vvin vin 0 pwl(0 2.975 15u 2.975 65u 2.825 67u 2.825 77.714u 2.975 78u 2.975 128u 3.125
+ 129u 3.125 159.357u 2.7 160u 2.7 202.857u 3.3 210u 3.3)

* SREQ: idle, then every strobe, then one strobe alone, then the ramps
Vsreq sreqsrc 0 pwl(0 0 4.2u 0 4.205u {supply} 12.2u {supply} 12.205u 0 14.2u 0 14.205u {supply}
+ 14.7u {supply} 14.705u 0 15.2u 0 15.205u {supply} 128.2u {supply} 128.205u 0)
Rsreq sreqsrc sreq 1k

* SUP: V_dn tap, V_up tap at 2.975 V, back, then V_up for the rising ramp
Vsup_sel supsrc 0 pwl(0 0 8.25u 0 8.255u {supply} 12.25u {supply} 12.255u 0 66.25u 0 66.255u {supply})
Rsup supsrc sup 1k

* STROBE reaches the sense through a probe, so its input charge can be read
XPFM clk low ready strobe ph vctl 0 pfm
XREG vreg vref strobe low 0 comparator
Vprobe strobe strobe_sense 0
XS vin vref strobe_sense sreq sup sense strobed vsup 0 sense

* logic input on SENSE
Csense sense 0 2f

.control
set num_threads=1
option method=gear
save v(vin) v(vsup) v(vref) v(strobe) v(sense) v(low) v(sreq) v(sup) v(xs.tapdn) v(xs.tapup) v(xs.sclk)
+ v(xreg.outv) v(xreg.outr)
+ i(Vsup) i(Vvin) i(Vprobe)
tran 0.5n 210u 0 5n
write sense_tb.raw
echo "sense: transient done"
meas tran supply find v(vsup) at=0.1u
let half = supply / 2

* static tap ratios, before the first strobe
meas tran vin0 find v(vin) at=0.45u
meas tran dn0 find v(xs.tapdn) at=0.45u
meas tran up0 find v(xs.tapup) at=0.45u
let ratio_dn = dn0 / vin0
let ratio_up = up0 / vin0

* charge from the sense supply, no requests, then decisions low and high
meas tran qidle integ i(Vsup) from=0.2u to=4.2u
meas tran qlow integ i(Vsup) from=4.2u to=8.2u
meas tran qhigh integ i(Vsup) from=8.2u to=12.2u
let idle_fj = -1e15 * supply * qidle / 8
let energy_low_pj = -1e12 * supply * qlow / 8
let energy_high_pj = -1e12 * supply * qhigh / 8
let energy_pj = (energy_low_pj + energy_high_pj) / 2

* charge into the STROBE pin on the rising edge of an idle strobe and of a requested one
meas tran qstrobe_idle integ i(Vprobe) from=1.999u to=2.02u
meas tran qstrobe integ i(Vprobe) from=5.999u to=6.02u
let strobe_idle_fc = 1e15 * qstrobe_idle
let strobe_charge_fc = 1e15 * qstrobe

* decisions at 2.975 V on each tap, low on V_dn, high on V_up, read as the logic does
* The eight strobes from 4.5 us read V_dn, the eight from 8.5 us V_up.
let select_errors = 0
let k = 0
while k < 16
  let t_edge = 4.45u + k * 0.5u
  meas tran t_fall when v(strobe)=$&half fall=1 td=$&t_edge
  let t_read = t_fall + 1n
  meas tran level find v(sense) at=$&t_read
  if k < 8
    if level > half
      let select_errors = select_errors + 1
    end
  else
    if level < half
      let select_errors = select_errors + 1
    end
  end
  let k = k + 1
end

* timing at the narrow strobe of 8.5 us and the wide one of 9.0 us
meas tran strobe_rise trig v(strobe) val=$&half td=8.45u rise=1 targ v(xs.sclk) val=$&half td=8.45u rise=1
* The regulation comparator has decided once its outputs lie half a supply apart, either way,
* because with mismatch it can decide high at 5 mV.
let reg_split = abs(v(xreg.outv) - v(xreg.outr))
meas tran reg_decides trig v(strobe) val=$&half td=8.45u rise=1 targ reg_split val=$&half td=8.45u rise=1
let sense_clock_ns = 1e9 * strobe_rise
let after_regulation_ns = 1e9 * (strobe_rise - reg_decides)
meas tran narrow_fall when v(strobe)=$&half fall=1 td=8.45u
meas tran narrow_sense_rise when v(sense)=$&half rise=1 td=8.45u
meas tran narrow_sense_fall when v(sense)=$&half fall=1 td=8.45u
let t_after = narrow_fall + 1n
meas tran held_narrow find v(sense) at=$&t_after
meas tran wide_fall when v(strobe)=$&half fall=1 td=8.95u
let t_after = wide_fall + 1n
meas tran held_wide find v(sense) at=$&t_after
let setup_ns = 1e9 * (narrow_fall - narrow_sense_rise)
let hold_ns = 1e9 * (narrow_sense_fall - narrow_fall)

* VREF around one requested strobe at 14.5 us, against the idle strobe before it
meas tran vref_idle find v(vref) at=13.998u
meas tran vref_before find v(vref) at=14.498u
meas tran vref_after find v(vref) at=14.998u
meas tran vref_min min v(vref) from=14.498u to=14.8u
meas tran vref_max max v(vref) from=14.498u to=14.8u
meas tran vref_reg_min min v(vref) from=13.998u to=14.3u
meas tran vref_reg_max max v(vref) from=13.998u to=14.3u
let vref_kick_mv = 1e3 * (vref_max - vref_min)
let vref_regulation_kick_mv = 1e3 * (vref_reg_max - vref_reg_min)
let vref_residual_mv = 1e3 * (vref_after - vref_before)
let vref_idle_residual_mv = 1e3 * (vref_before - vref_idle)

* read SENSE as the logic does, 1 ns after each STROBE falls, across both slow ramps
* The down ramp takes strobes from 15.5 us, the up ramp from 78.5 us, 1.5 mV of VIN apart.
let v_dn = 0
let v_up = 0
let chatter = 0
let k = 0
let seen = 0
while k < 99
  let t_edge = 15.45u + k * 0.5u
  meas tran t_fall when v(strobe)=$&half fall=1 td=$&t_edge
  let t_read = t_fall + 1n
  meas tran level find v(sense) at=$&t_read
  meas tran vin_now find v(vin) at=$&t_read
  if level > half
    if seen = 0
      let v_dn = vin_now + 0.00075
      let seen = 1
    end
  else
    if seen = 1
      let chatter = chatter + 1
    end
  end
  let k = k + 1
end
let found_dn = seen
let k = 0
let seen = 0
while k < 99
  let t_edge = 78.45u + k * 0.5u
  meas tran t_fall when v(strobe)=$&half fall=1 td=$&t_edge
  let t_read = t_fall + 1n
  meas tran level find v(sense) at=$&t_read
  meas tran vin_now find v(vin) at=$&t_read
  if level < half
    if seen = 0
      let v_up = vin_now - 0.00075
      let seen = 1
    end
  else
    if seen = 1
      let chatter = chatter + 1
    end
  end
  let k = k + 1
end
let found_up = seen
let failures = 2 - found_dn - found_up
echo "sense: ramps read"
let dn_error_mv = 1e3 * (v_dn - 2.90)
let up_error_mv = 1e3 * (v_up - 3.05)

* split each error into the divider's ratio and the comparator at the tap
let ratio_dn_error_mv = 1e3 * (1.3 / ratio_dn - 2.90)
let ratio_up_error_mv = 1e3 * (1.3 / ratio_up - 3.05)
let offset_dn_mv = 1e3 * (v_dn * ratio_dn - 1.3)
let offset_up_mv = 1e3 * (v_up * ratio_up - 1.3)

* tap lag against the static ratio on the 14 mV/us ramps, no requests
let lag_dn = abs(v(xs.tapdn) - ratio_dn * v(vin))
let lag_up = abs(v(xs.tapup) - ratio_up * v(vin))
meas tran lag_dn_max max lag_dn from=129u to=203u
meas tran lag_up_max max lag_up from=129u to=203u
let lag_dn_mv = 1e3 * lag_dn_max
let lag_up_mv = 1e3 * lag_up_max

* divider current at 3.3 V
meas tran ivin avg i(Vvin) from=205u to=210u
let vin_current_na = -1e9 * ivin

echo "sense_tap_ratio_dn = $&ratio_dn"
echo "sense_tap_ratio_up = $&ratio_up"
echo "sense_idle_energy_fj = $&idle_fj"
echo "sense_energy_low_pj = $&energy_low_pj"
echo "sense_energy_high_pj = $&energy_high_pj"
echo "sense_energy_pj = $&energy_pj"
echo "sense_strobe_idle_charge_fc = $&strobe_idle_fc"
echo "sense_strobe_charge_fc = $&strobe_charge_fc"
echo "sense_select_errors = $&select_errors"
echo "sense_clock_delay_ns = $&sense_clock_ns"
echo "sense_after_regulation_ns = $&after_regulation_ns"
echo "sense_setup_ns = $&setup_ns"
echo "sense_hold_ns = $&hold_ns"
echo "sense_held_narrow_v = $&held_narrow"
echo "sense_held_wide_v = $&held_wide"
echo "sense_vref_kick_mv = $&vref_kick_mv"
echo "sense_vref_regulation_kick_mv = $&vref_regulation_kick_mv"
echo "sense_vref_residual_mv = $&vref_residual_mv"
echo "sense_vref_idle_residual_mv = $&vref_idle_residual_mv"
echo "sense_chatter = $&chatter"
echo "sense_ratio_dn_error_mv = $&ratio_dn_error_mv"
echo "sense_ratio_up_error_mv = $&ratio_up_error_mv"
if found_dn = 1
  echo "sense_v_dn_v = $&v_dn"
  echo "sense_dn_error_mv = $&dn_error_mv"
  echo "sense_offset_dn_mv = $&offset_dn_mv"
end
if found_up = 1
  echo "sense_v_up_v = $&v_up"
  echo "sense_up_error_mv = $&up_error_mv"
  echo "sense_offset_up_mv = $&offset_up_mv"
end
echo "sense_tap_lag_dn_mv = $&lag_dn_mv"
echo "sense_tap_lag_up_mv = $&lag_up_mv"
echo "sense_vin_current_na = $&vin_current_na"
echo "sense_ramp_failures = $&failures"
.endc
.end
