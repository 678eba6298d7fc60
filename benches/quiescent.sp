halver quiescent
* No load: the converter idles on its own consumption, from the steady state of that point.
.include spice/core.spice
.include spice/halver.spice

* supply, reference and clock through their source impedances
Vvin vin 0 {vdd}
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k
Cout vout 0 1n

* MODE = 00 through the inputs' source impedance, so the ratio follows the VIN sense
Rmode1 mode1 0 1k
Rmode0 mode0 0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

* start at the end of a charged state
* Both capacitors have been charged in series with the output (2:1 phase A), so CT = AT = VIN and
* CB = AB = VOUT, PH is low and READY is latched (LATCHED_B low). S6 is closed, with its rail-side
* and AT-side gates at the coupled on level and its gate latch set. The logic starts from its reset
* state, whose PH-low selection is that charged state. VREF settles about 4 mV below its source
* because of the precharge divider, so VOUT starts 2 mV above the comparator's trip point, which
* the idle load reaches in about 15 us.
.ic v(vout)=1.30 v(xdut.ct)={vdd} v(xdut.cb)=1.30 v(xdut.at)={vdd} v(xdut.ab)=1.30 v(xdut.ph)=0
+ v(xdut.xpre.latched)={vdd} v(xdut.xpre.latched_b)=0
+ v(xdut.g6)={vdd-1.1} v(xdut.g6c)={vdd-1.1} v(xdut.xaxd.g6x)={vdd} v(xdut.xaxd.ls)={vdd} v(xdut.xaxd.lsb)=0

.control
set num_threads=1
option method=gear
save i(vvin) v(vout) v(xdut.ph) v(xdut.low)

* stop at every phase change until the record holds one whole cycle after a steady one
* A phase change is steady when its strobe follows one that decided high, so more than
* 0.75 us after the previous change (the first strobe is at 1 us). A no-load cycle moves two
* packets of about (VIN - 2 VOUT) Cfly/(Cfly + Cout) = 14 pC on about 150 nA, so it lasts
* about 190 us.
let limit = 500e-6
let previous = 0.5e-6
let steady = 0
let changes = 0
let finished = 0
stop when v(xdut.ph) > 0.65
tran 1n $&limit 0 50n
while finished = 0
  let now = time[length(time) - 1]
  let level = v(xdut.ph)[length(time) - 1]
  let changes = changes + 1
  if steady = 0
    if now - previous > 0.75e-6
      let steady = changes
    end
  end
  let previous = now
  delete all
  if now > limit - 0.1e-6
    let finished = 1
  end
  if steady > 0
    if changes = steady + 2
      let finished = 1
    end
  end
  if finished = 0
    if level > 0.65
      stop when v(xdut.ph) < 0.65
    else
      stop when v(xdut.ph) > 0.65
    end
    resume
  end
end

* end the record a little after the last change
let tail = now + 0.2e-6
stop when time > tail
resume
* report the CPU time of the transient
rusage time
echo "quiescent: $&changes phase changes, steady from change $&steady, record ends at $&tail s"

let ph = v(xdut.ph)
let low = v(xdut.low)
write quiescent.raw i(vvin) v(vout) ph low
.endc
.end
