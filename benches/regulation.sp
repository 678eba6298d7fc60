halver regulation
* Starts at the steady state of its operating point and stops once it holds whole cycles.
.include spice/core.spice
.include spice/halver.spice

.param iload=5u
.csparam iload={iload}
* MODE = 00 selects the ratio from the VIN sense, MODE = 10 asks for 3:2 below V_up
.param mode1=0 mode0=0
.csparam mode1={mode1}

* supply, reference and clock through their source impedances
Vvin vin 0 {vdd}
Vref vrefsrc 0 1.3
Rref vrefsrc vref 100k
Vclk clksrc 0 pulse(0 1.3 1u 5n 5n 495n 1u)
Rclk clksrc clk 1k

* external output capacitor
Cout vout 0 1n
* load sink that saturates above 0.1 V, as a transistor sink does
Bload vout 0 i={iload}*min(1,max(0,v(vout)/0.1))

* mode inputs through their source impedance
Vmode1 mode1src 0 {1.3*mode1}
Rmode1 mode1src mode1 1k
Vmode0 mode0src 0 {1.3*mode0}
Rmode0 mode0src mode0 1k

Xdut vin vout vref clk 0 mode1 mode0 halver

* start at the end of a charged state
* Both capacitors have been charged in series with the output (2:1 phase A, or 3:2 step 1b), so
* CT = AT = VIN and CB = AB = VOUT, PH is low and READY is latched (LATCHED_B low). S6 is closed,
* with its rail-side and AT-side gates at the coupled on level and its gate latch set. The logic
* starts from its reset state, whose PH-low selection is that charged state, and its first
* strobe senses VIN and chooses the ratio. VREF settles about 4 mV below its source because of
* the precharge divider, so VOUT starts 2 mV above the comparator's trip point when its offset
* is zero. Everything else comes from the operating point, and the rail-side gates that it
* leaves off reach their levels within the first cycle.
.ic v(vout)=1.30 v(xdut.ct)={vdd} v(xdut.cb)=1.30 v(xdut.at)={vdd} v(xdut.ab)=1.30 v(xdut.ph)=0
+ v(xdut.xpre.latched)={vdd} v(xdut.xpre.latched_b)=0
+ v(xdut.g6)={vdd-1.1} v(xdut.g6c)={vdd-1.1} v(xdut.xaxd.g6x)={vdd} v(xdut.xaxd.ls)={vdd} v(xdut.xaxd.lsb)=0

.control
set num_threads=1
option method=gear
save v(vin) i(vvin) v(vout) v(xdut.ph) v(xdut.low) v(xdut.on58) v(xdut.hold)

* stop at every phase change until the record holds one whole cycle after a steady one
* A phase change is steady when its strobe follows one that decided high, so more than
* 0.75 us after the previous change (the first strobe is at 1 us). A 2:1 cycle takes two
* changes and lasts about 70 us at 0.5 uA and 3.6 V. A 3:2 cycle takes three, and six after the
* steady one hold a whole cycle between two entries into phase 2 wherever the steady one falls.
let limit = 200e-6
let needed = 2 + 4 * mode1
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
    if changes = steady + needed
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
echo "regulation: $&changes phase changes, steady from change $&steady, record ends at $&tail s"

let ph = v(xdut.ph)
let low = v(xdut.low)
let on58 = v(xdut.on58)
let hold = v(xdut.hold)
write regulation.raw v(vin) i(vvin) v(vout) ph low on58 hold
.endc
.end
