* CLK and VREF port loads
.include spice/core.spice
.include spice/halver.spice

.param iload=5u
.csparam iload={iload}

* supply, reference and clock through their source impedances
Vvin vin 0 {vdd}
Vvref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k

* external output capacitor and load sink
Cout vout 0 1n
Bload vout 0 i={iload}*min(1,max(0,v(vout)/0.1))

* MODE = 00 through the inputs' source impedance, so the ratio follows the VIN sense
Rmode1 mode1 0 1k
Rmode0 mode0 0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

* start at the end of a charged state, as the regulation bench does
.ic v(vout)=1.30 v(xdut.ct)={vdd} v(xdut.cb)=1.30 v(xdut.at)={vdd} v(xdut.ab)=1.30 v(xdut.ph)=0
+ v(xdut.xpre.latched)={vdd} v(xdut.xpre.latched_b)=0
+ v(xdut.g6)={vdd-1.1} v(xdut.g6c)={vdd-1.1} v(xdut.xaxd.g6x)={vdd} v(xdut.xaxd.ls)={vdd} v(xdut.xaxd.lsb)=0

.control
set num_threads=1
option method=gear
save v(vin) i(vvin) v(vout) v(xdut.ph) v(xdut.low) v(clksrc) i(vclk) v(vref) i(vvref)

* run 16 clock periods and measure the last 13
* The first strobe is at 1 us, and the rail-side gates reach their levels within the first cycle.
let first = 3e-6
let periods = 13
let swing = 1.3
tran 1n 16u 0 50n
rusage time
echo "ports: transient done"

* add up the charge and energy from the clock source, edge by edge
* The source current is negative while it drives the pin.
let clock_power = -v(clksrc) * i(vclk)
let rise_charge = 0
let fall_charge = 0
let rise_energy = 0
let fall_energy = 0
let largest_kick = 0
let failures = 0
let k = 0
while k < periods
  let rise = first + k * 1e-6
  let fall = rise + 0.5e-6
  let next = rise + 1e-6
  let qr = 1
  let qf = -1
  let er = -1
  let ef = 1
  meas tran qr integ i(vclk) from=$&rise to=$&fall
  meas tran qf integ i(vclk) from=$&fall to=$&next
  meas tran er integ clock_power from=$&rise to=$&fall
  meas tran ef integ clock_power from=$&fall to=$&next
  if qr >= 0 | qf <= 0 | er <= 0 | ef >= er
    let failures = failures + 1
  end
  let rise_charge = rise_charge - qr
  let fall_charge = fall_charge + qf
  let rise_energy = rise_energy + er
  let fall_energy = fall_energy + ef

  * track the largest VREF excursion from its level at each clock edge
  * The strobe starts a few ns after the edge, and VREF recovers with its 0.2 us filter constant.
  let edge = rise
  while edge < next - 0.1e-6
    let settled = edge + 0.25e-6
    let base = -1
    let highest = -1
    let lowest = -1
    meas tran base find v(vref) at=$&edge
    meas tran highest max v(vref) from=$&edge to=$&settled
    meas tran lowest min v(vref) from=$&edge to=$&settled
    if base < 0 | highest < 0 | lowest < 0
      let failures = failures + 1
    end
    if highest - base > largest_kick
      let largest_kick = highest - base
    end
    if base - lowest > largest_kick
      let largest_kick = base - lowest
    end
    let edge = edge + 0.5e-6
  end
  let k = k + 1
end

* mean current out of the reference source
let final = first + periods * 1e-6
let vref_mean_current = 1
meas tran vref_mean_current avg i(vvref) from=$&first to=$&final
if vref_mean_current > 0
  let failures = failures + 1
end

* report the port figures
let edges = 2 * periods
let clk_charge_rise_fc = 1e15 * rise_charge / periods
let clk_charge_fall_fc = 1e15 * fall_charge / periods
let clk_charge_per_edge_fc = 1e15 * (rise_charge + fall_charge) / edges
let clk_energy_rise_fj = 1e15 * rise_energy / periods
let clk_energy_fall_fj = 1e15 * fall_energy / periods
let clk_energy_per_edge_fj = 1e15 * (rise_energy + fall_energy) / edges
let clk_capacitance_ff = clk_charge_per_edge_fc / swing
let vref_current_na = -1e9 * vref_mean_current
let vref_kickback_mv = 1e3 * largest_kick
if failures = 0
  echo "clk_charge_rise_fc = $&clk_charge_rise_fc"
  echo "clk_charge_fall_fc = $&clk_charge_fall_fc"
  echo "clk_charge_per_edge_fc = $&clk_charge_per_edge_fc"
  echo "clk_energy_rise_fj = $&clk_energy_rise_fj"
  echo "clk_energy_fall_fj = $&clk_energy_fall_fj"
  echo "clk_energy_per_edge_fj = $&clk_energy_per_edge_fj"
  echo "clk_capacitance_ff = $&clk_capacitance_ff"
  echo "vref_current_na = $&vref_current_na"
  echo "vref_kickback_mv = $&vref_kickback_mv"
else
  echo "ports: $&failures measurements failed, no figure printed"
end

* keep the converter's record for its efficiency
let ph = v(xdut.ph)
let low = v(xdut.low)
write regulation.raw v(vin) i(vvin) v(vout) ph low
.endc
.end
