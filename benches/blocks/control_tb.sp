* control path testbench
.param supply=1.3
.include spice/comparator.spice
.include spice/pfm.spice
.include spice/nonoverlap.spice

* one supply source per block
VSUPC VOUTC 0 {supply}
VSUPP VOUTP 0 {supply}
VSUPN VOUTN 0 {supply}

* clock through its source resistance
VCLK CLKSRC 0 PULSE(0 1.3 250n 5n 5n 495n 1u)
RCLK CLKSRC CLK 1k

* ready low until 4 us
VREADY READY 0 PWL(0 0 4u 0 4.01u {supply})

* reference: low decisions, then none, then every strobe, then a triangle
VREFSRC REFSRC 0 PWL(0 {supply+0.03} 4u {supply+0.03} 4.01u {supply-0.03} 14u {supply-0.03} 14.01u {supply+0.03} 24u {supply+0.03}
+ 24.01u {supply-0.015} 34u {supply+0.015} 44u {supply-0.015} 54u {supply+0.015} 64u {supply-0.015})
RREF REFSRC VREF 100k

XCMP VOUTC VREF STROBE LOW 0 comparator
XPFM CLK LOW READY STROBE PH VOUTP 0 pfm
* 2:1 selection: the PH-low level charges through S1 and S2 with the auxiliary pair held,
* the PH-high level discharges through S3 and S4
XNOV PH READY VOUTN 0 0 0 VOUTN 0 VOUTN VOUTN 0 0 READY ON1 ON1B ON2 ON3 ON3B ON4 ON4B
+ ON58 ON58B ON6 ON6B ON7 ON7B VOUTN 0 nonoverlap

* gate-drive inputs
CL1 ON1 0 10f
CL2 ON2 0 10f
CL3 ON3 0 10f
CL4 ON4 0 10f
CL1B ON1B 0 10f
CL58B ON58B 0 2f
CL3B ON3B 0 10f
CL4B ON4B 0 10f

.control
set num_threads=1
save v(VOUTC) v(CLK) v(STROBE) v(LOW) v(PH) v(READY) v(ON1) v(ON2) v(ON3) v(ON4) v(ON1B) v(ON58B) v(ON3B) v(ON4B) i(VSUPC) i(VSUPP) i(VSUPN)
tran 1n 64u
echo "control: transient done"
meas tran supply find v(VOUTC) at=1u
let half = supply / 2

* strobe width at a rising and a falling clock edge
meas tran strobe_rise trig v(STROBE) val=$&half td=10.2u rise=1 targ v(STROBE) val=$&half td=10.2u fall=1
meas tran strobe_fall trig v(STROBE) val=$&half td=10.7u rise=1 targ v(STROBE) val=$&half td=10.7u fall=1
let strobe_rise_ns = 1e9 * strobe_rise
let strobe_fall_ns = 1e9 * strobe_fall

* ready low holds phase A open
meas tran ready_low_ph max v(PH) from=0.5u to=3.99u
meas tran ready_low_on1 max v(ON1) from=0.5u to=3.99u
meas tran ready_low_on2 max v(ON2) from=0.5u to=3.99u
meas tran ready_low_on3 max v(ON3) from=0.5u to=3.99u
meas tran ready_low_on4 max v(ON4) from=0.5u to=3.99u
meas tran ready_low_onb1 min v(ON1B) from=0.5u to=3.99u
meas tran ready_low_onb2 min v(ON58B) from=0.5u to=3.99u
meas tran ready_low_onb3 min v(ON3B) from=0.5u to=3.99u
meas tran ready_low_onb4 min v(ON4B) from=0.5u to=3.99u
let onmax = ready_low_on1
if ready_low_on2 > onmax
  let onmax = ready_low_on2
end
if ready_low_on3 > onmax
  let onmax = ready_low_on3
end
if ready_low_on4 > onmax
  let onmax = ready_low_on4
end
let onbmin = ready_low_onb1
if ready_low_onb2 < onbmin
  let onbmin = ready_low_onb2
end
if ready_low_onb3 < onbmin
  let onbmin = ready_low_onb3
end
if ready_low_onb4 < onbmin
  let onbmin = ready_low_onb4
end
meas tran ready_low_pulses max v(LOW) from=0.5u to=3.99u

* ready rise closes S2 then S1
meas tran ready_on2 when v(ON2)=$&half rise=1 td=4u
meas tran ready_on1 when v(ON1)=$&half rise=1 td=4u
let ready_margin_ns = 1e9 * (ready_on1 - ready_on2)

* phase A to B at the first low decision after 14 us
meas tran ab_on1 when v(ON1)=$&half fall=1 td=14.2u
meas tran ab_on2 when v(ON2)=$&half fall=1 td=14.2u
meas tran ab_on4 when v(ON4)=$&half rise=1 td=14.2u
meas tran ab_on3 when v(ON3)=$&half rise=1 td=14.2u
let ab_open = ab_on1
if ab_on2 > ab_open
  let ab_open = ab_on2
end
let dead_ab_ns = 1e9 * (ab_on4 - ab_open)
let margin_ab_ns = 1e9 * (ab_on3 - ab_on4)

* phase B to A at the next one
meas tran ba_on3 when v(ON3)=$&half fall=1 td=14.7u
meas tran ba_on4 when v(ON4)=$&half fall=1 td=14.7u
meas tran ba_on2 when v(ON2)=$&half rise=1 td=14.7u
meas tran ba_on1 when v(ON1)=$&half rise=1 td=14.7u
let ba_open = ba_on3
if ba_on4 > ba_open
  let ba_open = ba_on4
end
let dead_ba_ns = 1e9 * (ba_on2 - ba_open)
let margin_ba_ns = 1e9 * (ba_on1 - ba_on2)

* average currents without and with low decisions
meas tran qc_idle integ i(VSUPC) from=6u to=14u
meas tran qp_idle integ i(VSUPP) from=6u to=14u
meas tran qn_idle integ i(VSUPN) from=6u to=14u
meas tran qc_busy integ i(VSUPC) from=16u to=24u
meas tran qp_busy integ i(VSUPP) from=16u to=24u
meas tran qn_busy integ i(VSUPN) from=16u to=24u
let i_comparator_idle_na = -1e9 * qc_idle / 8u
let i_pfm_idle_na = -1e9 * qp_idle / 8u
let i_nonoverlap_idle_na = -1e9 * qn_idle / 8u
let i_total_idle_na = i_comparator_idle_na + i_pfm_idle_na + i_nonoverlap_idle_na
let i_comparator_busy_na = -1e9 * qc_busy / 8u
let i_pfm_busy_na = -1e9 * qp_busy / 8u
let i_nonoverlap_busy_na = -1e9 * qn_busy / 8u
let i_total_busy_na = i_comparator_busy_na + i_pfm_busy_na + i_nonoverlap_busy_na
let energy_per_change_fj = 1e15 * supply * (-qn_busy + qn_idle) / 16

* count low pulses and phase changes with ready high
let t = time
let window = t gt 4.5u
let low_high = (v(LOW) gt half) * window
let ph_high = (v(PH) gt half) * window
let n = length(t)
let low_now = low_high[1,n-1]
let low_before = low_high[0,n-2]
let ph_now = ph_high[1,n-1]
let ph_before = ph_high[0,n-2]
let low_pulses = mean(low_now * (1 - low_before)) * (n - 1)
let ph_changes = mean(abs(ph_now - ph_before)) * (n - 1)
let changes_per_low = ph_changes / low_pulses

echo "strobe_width_rise_ns = $&strobe_rise_ns"
echo "strobe_width_fall_ns = $&strobe_fall_ns"
echo "ready_low_ph_max_v = $&ready_low_ph"
echo "ready_low_on_max_v = $&onmax"
echo "ready_low_onb_min_v = $&onbmin"
echo "ready_low_low_max_v = $&ready_low_pulses"
echo "ready_rise_bottom_before_top_ns = $&ready_margin_ns"
echo "dead_time_a_to_b_ns = $&dead_ab_ns"
echo "bottom_before_top_a_to_b_ns = $&margin_ab_ns"
echo "dead_time_b_to_a_ns = $&dead_ba_ns"
echo "bottom_before_top_b_to_a_ns = $&margin_ba_ns"
echo "low_pulses = $&low_pulses"
echo "ph_changes = $&ph_changes"
echo "ph_changes_per_low = $&changes_per_low"
echo "i_comparator_idle_na = $&i_comparator_idle_na"
echo "i_pfm_idle_na = $&i_pfm_idle_na"
echo "i_nonoverlap_idle_na = $&i_nonoverlap_idle_na"
echo "i_total_idle_na = $&i_total_idle_na"
echo "i_comparator_busy_na = $&i_comparator_busy_na"
echo "i_pfm_busy_na = $&i_pfm_busy_na"
echo "i_nonoverlap_busy_na = $&i_nonoverlap_busy_na"
echo "i_total_busy_na = $&i_total_busy_na"
echo "nonoverlap_energy_per_change_fj = $&energy_per_change_fj"
.endc
.end
