# Design failures

Each entry is a failure met while designing halver, with its cause and the fix.
Figures name the deck, corner and netlist that showed them.

## Core transient stopped at the first bottom-plate closure

The core testbench with ideal phase inputs stopped with "timestep too small" at the first closure of S2, with trapezoidal integration and no step limit.
The stiff charge transfer into Cfly with a 1 ns input edge made the trapezoidal rule ring.
Every bench now uses `option method=gear` and a maximum step of 5 ns.

## CT parked far from VIN/2 before READY

A g5v0d10v5 pfet and two g5v0d10v5 nfets in series, each with a long channel, were meant to park CT at VIN/2 before READY.
At ff, 70 C and 3.6 V (schematic), CT settled near 0.9 V with the first sizing and near 2.8 V with the second, because the ratio of two device types does not track over corners.
At 0.9 V the S3 cascode saw 1.85 V between gate and source.
The park is now a res_xhigh_po divider (2 x 1 MOhm) switched by g5v0d10v5 devices, which sets CT ratiometrically.

## S2 stack more than half the S1 stack

A DC run of each stack at its on levels at slow_cold (schematic) gave S1 690 Ohm and S2 441 Ohm, a ratio of 0.64 where the bottom stack must have at most half the resistance of the top stack.
S1 was narrowed to 20 um and 16 um, which gives 986 Ohm and a ratio of 0.45, still well inside the 2 kOhm budget.

## Restore pair stressed at the first phase after READY

At ff, 70 C, 3.6 V (core testbench, schematic) the restore pfets of S1 saw 1.90 V between drain and gate when the first phase A pushed G1X above VIN faster than a 1 um device could clamp it.
The restore pfets were widened to 2 um, which brought the figure to 1.67 V.

## Double-tail comparator in place of a StrongARM

The first comparator was a double-tail design, because a StrongARM with minimum latch devices showed 14.6 mV of offset sigma with its inputs at the supply (comparator testbench, tt_mm, 8 seeds).
The specification names a StrongARM, so the block was redrawn as one.
With the inputs at the supply, the input pair enters triode as soon as the latch NMOS turn on, and latch mismatch reached the input with a gain of about 0.8.
Low-Vt latch NMOS (1/0.4) and a 0.42/3 tail limiter keep the pair in saturation longer. The offset is now 21.8 mV (3 sigma) at typical and 55 fJ per decision.

## Phase toggle changed twice on one low decision

In the first whole-circuit run at typical (regulation testbench, schematic) the phase toggle changed state on some LOW falling edges as well, so the ripple at 3.3 V and 5 uA was 54 mV.
The master latch sampled the slave node directly, so the loop through both transmission gates held a single inverter and raced while both gates were half on.
The master now samples a copy of the slave taken through two more gates, one with L = 0.5.

## Latches flipped inside one time step

With the default tolerances, the comparator latch and the phase toggle jumped to their other state within one accepted time step, with no input change (regulation testbench, typical and fast_hot, schematic).
Such a flip gave a low decision with VOUT up to 14 mV above VREF, and 5 of 15 decisions in a 27 us record at fast_hot were suspect.
The charge moved on these femtofarad nodes lies below the default charge tolerance of 10 fC, so the truncation-error check accepted the jump.
Every bench now runs with reltol = 1e-4 and chgtol = 1e-15, which left no suspect decision in the same record, at 1.5 times the run time.
Higher reltol was tried later to save CI time and failed (see "Latches flipped again above reltol 1e-4").

## Load step ran away in the stress testbench

In the first stress run (typical, schematic) VOUT rose to 4.7 V in one record and fell to 0 V in another, right after the last load step at 150 us.
The load is a B source whose current follows pwl(time, ...), and that function extrapolates the slope of its last segment, here 95 uA per ns.
The table now ends with a point at 1 s. Up to the step, the largest terminal voltage in that run was 1.80 V (S1 cascode, gate to source).

## Simulation time dominated by the strobes

A regulation run at typical spends about 80 % of its time points within 50 ns of the clock edges, where the strobe, the comparator decision and the strobe end fall, and each time point costs about 1.2 ms.
Half of that cost came from the res_xhigh_po instances, whose voltage-dependent body resistor ngspice evaluates as an expression.
The precharge divider is simulated as two devices instead of thirteen units, and the S1 and S3 restore resistors were removed once the g5v0d10v5 holds set the power-up state of the restore pairs.

## Quiescent record too short for a whole cycle

The first full run (quiescent testbench, typical, schematic) ended with no figure for the quiescent rows, because its 420 us record held only one B-to-A transition.
At no load one phase change follows about 120 us after the previous one, so a whole cycle lasts about 240 us, and the first phase A after READY delivered a 20 mV packet that delayed the first decision.
The quiescent testbench now starts at the end of a phase B with VOUT 2 mV above the trip point and stops one whole cycle after the first steady phase change.
Its first run (typical, schematic) ended at 239 us and gave 107.4 nA.

## Stack on-resistance reduction fell

The stack_ron testbench (typical, schematic) gave 8.7 % before the S1 restore resistors were removed and the tap capacitors were enlarged, and 1.2 % in the full run after those changes.
The testbench started from uic with RDYH tied to VIN, so the holds of the S1 restore pair never acted. Without the restore resistors G1X rose only from 0.2 V to 0.7 V in 9 us, and S1 stayed open in both stacks until about 10 us.
The first of the three averaging windows (9.05 to 9.45 us) saw 2.0 V across each stack at no current, and the testbench added the three windows before dividing, so both stacks read about 6 kOhm.
With the restore resistors and the present tap capacitors the same testbench gave 9.78 %, so the tap capacitors did not cause the fall.
The testbench now holds the restore pairs for the first microsecond, starts from an operating point, measures a real charge packet and a 20 us hold, and prints no figure when a stack carries less than 100 uA in a measurement window.

## Latches flipped again above reltol 1e-4

To shorten CI, the regulation testbench was run with reltol = 1e-3 and chgtol = 1e-15 (typical, 3.6 V, 0.5 uA, schematic).
In a 20 us record, 4 of 6 low decisions came with VOUT 13 to 130 mV above VREF, the toggle changed phase twice per decision, and in a 120 us record VOUT climbed to 1.54 V.
At reltol = 5e-4 one of three runs at the same point (plain and two mismatch samples) gave two phase changes for one decision.
reltol = 3e-4 gave one change per decision and no suspect decision in 16 runs on the schematic, at 27 % less CPU than 1e-4 on a 24 us record (typical, 3.6 V, 10 uA).
In the first whole CI run with the extracted core it failed twice, though. At slow_cold, 3.0 V, 0.5 uA, mismatch sample 4, PH rose and fell again within 8 ns with no low decision, 2.4 us into a phase A, so the record stopped on a false cycle and VIN appeared to take energy in the window. The stress run at slow_cold stopped with "timestep too small" at 112.5 us in its second record.
The same regulation point at reltol = 1e-4 (slow_cold, 3.0 V, 0.5 uA, plain and six samples, extracted core) gave one change per decision and no suspect decision in every run, so every testbench went back to reltol = 1e-4. It later moved to reltol = 2e-4 (see "CI still over 30 minutes with the drawn core").

## Regulation records of fixed length

A regulation run recorded 50 us, or 180 us below 2 uA, and measured whole cycles after 20 us, because it started from VOUT alone and needed the taps, Cfly and the gates to settle.
At about 1.6 s of CPU per CLK edge, the 36 light-load runs took 10 minutes each.
The regulation and quiescent testbenches now start at the end of a phase B (CT = VOUT, CB = 0, READY latched, the rest from the operating point), and stop one whole cycle after the first phase change whose strobe follows a high decision.
A light-load run at typical, 3.6 V, 0.5 uA now ends at 63 us (schematic).

## Extracted core slow to simulate

The first drawing of the core split each long res_xhigh_po into 24.5 um segments, 60 in all, and the extracted core then simulated about 2.6 times slower than its schematic, because every res_xhigh_po instance is slow in ngspice.
Each gate-bias and park resistor is now two straight segments (12 in all), and the first 8 us of the regulation testbench at typical take 36.9 s on the extracted core against 28.5 s on the schematic.

## CI still over 30 minutes with the drawn core

With the extracted core in every run, `.ci/run` took 42.3 minutes on 8 cores, and the stress runs (about 20 minutes each) only started after the last regulation run.
The table of simulation minutes also added each run's wall time, which counted the time that a run waited for a core.
Profiling the regulation testbench (typical, 3.6 V, 0.5 uA, mismatch sample 1, extracted core, 10 us) showed that every res_xhigh_po instance costs about 2 % of the run, because the PDK evaluates its body resistance as a voltage-dependent expression at every iteration. With a linear stand-in for that model, and no other change, the same record took 21.4 s of CPU against 42.3 s.
The following changes were made, each measured alone.

| Change | Testbench, corner, netlist | Before | After |
|---|---|---|---|
| each core resistor drawn as one straight segment (6 instances in place of 12) | regulation, typical, 3.6 V, 0.5 uA, sample 1, 10 us, extracted core | 46.5 s | 41.8 s, same time points |
| KLU in place of the default solver | the same, whole record (84.7 us) | 320 s | 299 s, vout_mean and efficiency equal to 5 digits |
| stress records of 120, 70 and 75 us in place of 3 x 150 us, with the load steps at 65 and 80 us | stress, slow_cold and fast_hot | 450 us | 265 us |
| the core's configuration on one core beside the halver runs | `.ci/run` | 16 processes at the start | 9 |
| CPU time of every transient from ngspice (`rusage time`) in the CPU table | every testbench | wall time of each run folder | CPU seconds |
| startup stops at 120 us once VOUT has stayed in its window since 70 us | startup | 130 us record | 120 us record |
| reltol 2e-4 in place of 1e-4, with KLU and the one-segment core | regulation, typical, 3.6 V, 0.5 uA, sample 1, whole record, extracted core | 200 s, 147,896 iterations | 148 s, 124,643 iterations, vout_mean 1.314233 V against 1.314238 V, efficiency 47.35 % against 47.20 %, one change per decision, no suspect decision |

reltol 2e-4 also gave one change per decision and no suspect decision in four light-load runs on the core as first drawn, among them the slow_cold, 3.0 V, 0.5 uA, sample 4 run in which reltol 3e-4 had glitched.
The regulation rows one_change_per_decision and suspect_decisions hold all 72 mismatch runs of every CI run to the same test.

The first CI run with KLU failed on two runs (typical, 3.0 V, sample 1, at 0.5 and 10 uA): at the operating point, KLU's first plain Newton step drove a res_xhigh_po of the non-overlap generator so far that its expression overflowed ("out of range for ^"), and ngspice printed an error before gmin stepping found the operating point.
`noopiter`, which starts every operating point with gmin stepping, removed the error in the same run.

Two more levers were measured and dropped.
Trapezoidal integration cut the time points by 26 % (10 us record), but the efficiency of three runs moved by 0.5 to 0.6 points, and it rang on the stiff Cfly transfer before (see the first entry).
A 200 ns maximum step in place of 50 ns saved 3 % of the time points.
In the old stress testbench the largest terminal voltage came at start-up (slow_cold, 1.825 V at 58.7 us in the full-load record) or within 25 us after a load step (fast_hot, 1.766 V), so the records now end 40 us after the last step at light load, and 10 us after the first step in the other two.

A first try stopped the startup testbench at 100 us. At slow_cold VOUT settled at 61.7 us, only 38 us before the end of that record, and the measurement refuses a settling time with less than 50 us of record after it, so the run gave no figure. The record now stops at 120 us, which leaves 50 us after any settling time that the testbench's own window (since 70 us) accepts.

## Efficiency of a broken record printed as a figure

While planted faults were tried on the S1 driver inputs (1 pF on two or more of the ON outputs), the regulation measurement printed efficiencies of about -700 % to -1000 % instead of failing, because VOUT collapsed inside the measured cycle and the energy taken from Cout outweighed the load's.
The measurement now refuses a window in which the load and Cout take no energy, or more energy than VIN gives, and two pytest cases hold it to that.

## Model faults that the model tracked

A planted circuit fault must move a figure of the model far enough that model_efficiency fails. A shorter dead time, or 1 pF on ON2, ON4B or ON1 alone, moved the model and the transistors together (0.1 to 1.7 points apart), so the row could not catch them.
The planted fault loads both S1 driver inputs (ON1 and ON1B) with 1 pF. Their slow edges make the drivers conduct from VOUT to ground, which the model's core testbench, driven by sharp phase inputs, does not see.

## No start-up at slow_cold with the held S1 cascode gate

With the held S1 cascode gate network of the stack on-resistance notes drawn into the core, the startup testbench at slow_cold (extracted core) asserted READY near 58 us with VOUT at 1.18 V, after which PH stayed high, no phase change followed and VOUT sagged to 1.04 V by 100 us. The schematic run of the same network had started in 61.0 us.
The cause is not known yet, so the network is not adopted, and the drawn core keeps the 2 MOhm resistor to B1.

## Logic co-simulation cut trtol to 1

The first regulation run with ratio_select through d_cosim (typical, 3.3 V, 5 uA, 8.2 us, schematic) took 91 s against 27 s without it.
ngspice lowers trtol from 7 to 1 for the whole circuit as soon as any XSPICE A device is present, so the truncation error control took about twice the time points.
The configurations now set the control variable `xtrtol=7`, which keeps ngspice's own trtol, and the same run took 40 s.

## Selection gates cost as much as the rest of the non-overlap block

The selection gates that let each PH level close any switch set (seven AOI gates and their inverters, 74 devices) raised the cost of the same 8.2 us regulation run from 17.8 s to 28.6 s (typical, schematic, runs side by side).
Every device is evaluated at every time step whether it switches or not.
The configurations now pass `bypass=1`, which skips devices whose terminals have not moved, and the run with the logic took 31.1 s against 38.6 s.
The rest of the added cost is listed with the CI time in the README.

## Clock gate latch unknown at the start of a co-simulation

The synthesised netlist's outputs went unknown in d_cosim, because the clock gate's latch is never transparent before the first strobe, so the gated clock is unknown when the reset ends.
The simulation wrapper now gives one strobe inside its 5 ns reset hold, as the strobes ahead of READY do in the chip.

## Idle current of the clock gate

The first clock gating, four gate cells side by side on the strobe, cost 64 fJ per ungated strobe by the Liberty tables, about 99 nA from VOUT at 2 MHz.
Cascading the gates behind one brought it to 22 fJ, about 34 nA, which is still far above the leakage that the plan allows at no load.
Reaching leakage needs a clock that runs only when there is work, such as the comparator's low pulse or the sense strobe, which is not built yet.

## Auxiliary stage, S6 AT-side gate too weak

Driven from one g5v0d10v5 follower, the AT-side gate of S6 settled 0.66 V below VIN, so Caux charged at 0.1 V/us and the junction went to -0.41 V (3:2 block testbench, typical).
The gate now follows the rail-side gate through a g5v0d10v5 pass device while S6 is closed.

## Auxiliary stage, S6 AT-side gate stressed at READY

S6's AT-side device saw 2.96 V from gate to drain when the first closing of S7 lifted the parked AT by VOUT while its gate sat at GND (2:1 block testbench, typical, 3.6 V).
The gate latch is now held set until READY, and AT is parked at 0.55 VIN through 0.5 MOhm park resistors. With 1 MOhm the ramp lag still gave 2.006 V.

## Auxiliary stage, S6 leakage at fast_hot

S6 leaked 62 nA from VIN in phase 2 at ff, 70 C (3:2 block testbench).
Lengthening the rail-side device to l = 0.25 cut it to 5.9 nA but moved 1.85 V onto that device. Lengthening the middle device as well rebalanced the stack to at most 1.80 V.

## Auxiliary stage, S5 AT-side gate near the limit

With B5 at 0.67 VIN the AT-side device of S5 reached 1.89 V from gate to source in phase 2 at 3.1 V (3:2 block testbench).
B5 is now 0.62 VIN, which gives 1.74 V there, and the same device's drain-to-source voltage in 2:1 stays at most 1.38 V.

## Stress testbench records after a reset

The stress testbench ran its three records in one ngspice run with `reset` between them. With the logic in place, the second and third records reported "This VVP simulation has already run and can not be reused", and the co-simulation saw no inputs.
Each record is now a run of its own, selected by the deck's parameters. The stress row runs the light-load start-up, and the rows stress_preset and stress_full run the other two at the same corners and limit.

## Repeated vector names in a whole-circuit raw file

`write ... all` in the ratio-change testbench wrote each port current of the logic's output bridge under one name, and the raw reader refused the file.
The reader now keeps such names and refuses only a read of one of them.

## S6 gates taken from the operating point

The first ratio-change run (typical, schematic) gave 2.49 V from drain to gate on S6's AT-side device within the first 1.5 us, because the operating point left the coupled rail-side gate of S6 far below VIN and nothing restores a closed gate.
The steady-state testbenches now start S6 as it is in a charged state, with both gates at the coupled on level and the gate latch set. After the first 1.5 us the same record stays at or below 1.72 V.

## Change to 3:2 decided below the V_dn window

In the ratio-change testbench (typical, extracted core) the sense that decided the change to 3:2 came at VIN = 2.816 V, below the 2.85 to 2.95 V window of the row ratio_change_vin_down. The sense's own threshold lies near 2.90 V.
In 2:1 the logic senses only at every 16th phase change, so that the sense costs little energy (the plan's rule of at most once every 8 CLK periods). At full load near 2.9 V a change comes at about every strobe, so 16 changes take about 8 us, in which the 14 mV/us ramp moves VIN by up to 112 mV.
A shorter count would break the plan's rule on the sense rate. The row stays in `signoff/pending` with this first attempt recorded.
The change back to 2:1 is decided at 3.048 V, inside its window, because 3:2 senses once in every cycle.

## S6 AT-side gate above AT at phase-2 entry in start-up

The stress testbench with the toggle preset to phase B (slow_cold, 3.6 V, extracted core) gave 2.16 V from gate to drain on S6's AT-side device at 40.53 us, during the VIN ramp.
Caux had entered phase 2 short of its charge (AT at 2.45 V with VIN at 2.92 V), and S8 then dropped AT to 0.77 V within about 0.5 ns, while the gate latch took about 4 ns to pull G6C down from VIN.
A g5v0d10v5 diode from G6C to AT, in a deep n-well with its p-well at AT, now holds G6C within a threshold above AT. It conducts only in such a transient.

## 3:2 at VIN 3.6 V after a stale sense

In the light-load start-up record of the stress testbench (fast_hot, 3.6 V, extracted core) READY came while VIN was below V_dn, so the converter started in 3:2. Its sense, taken at the strobe after the entry into step 1a, still found VIN below V_up, and the converter then idled in step 1a for about 25 us while the 72 mV/us ramp carried VIN to 3.6 V.
At the next low decision, the entry into step 1b connected G6C to the rail-side gate, still at VIN for the 15 ns of the delayed closing edge, while AT stood at J + VOUT = 1.57 V, so S6's AT-side device saw 2.04 V from drain to gate.
The clamp of the entry above limits that voltage. The logic still enters phase 2 on the old sense there, because the sense is taken once per 3:2 cycle and not again before the phase-2 entry itself. This is listed in `signoff/pending`.

## First sense after READY read before it had decided

The startup testbench ramped VIN to 2.8 V at 10 uA (typical, schematic core) and met its settling time, but the converter started in 2:1 and only changed to 3:2 at the next sense, 16 phase changes later.
At READY VOUT is only 1.12 V, where the strobe is 22 ns wide and the sense, strobed 12 ns late so that the regulation comparator decides first, decided 27 ns after the strobe began. The logic sampled SENSE at the end of the strobe, 5 ns before the decision.
The sense now holds each decision in a latch until its next strobe, and the logic is clocked by the sense block's delayed copy of every strobe, so it samples the decision after the sense strobe has ended. The same run then started in 3:2 and settled in 61.1 us.

## Sense comparator, unequal drain loads

With two select devices on the tap side of the input pair and none on the VREF side, every decision came out "tap below", even with 33 mV of overdrive (sense block testbench, typical).
A dummy device that is always off now loads the reference side equally.

## Sense comparator, offset from its cascodes and latch

Drain-select cascodes left the input pair in triode at the start of each decision, so the cascodes' mismatch reached the input one to one (about 15 mV sigma). The tap is now chosen by pfet passes at the gates, and larger latch devices brought the offset at the tap from 8.6 to 6.3 mV sigma (8 samples, typical).
That is still 19 mV at 3 sigma against the plan's 8.5 mV. Every sample lands V_dn and V_up inside their windows, and the miss is listed in `signoff/pending`.

## S5 AT-side gate with Caux fully discharged

With the G6C clamp in place, the stress testbench still gave 2.004 V from gate to drain on S5's AT-side device (preset start, slow_cold, 3.6 V) and 1.937 V (light-load start, fast_hot), both during the ramp near VIN = 3.1 V.
Early in start-up Caux had delivered all of its charge, so AT stood near GND (-0.06 V) while the gate sat on B5 at 0.62 VIN.
The gate now sits on B1 (0.57 VIN), and the preset start gave 1.855 V. The 2:1 open state at 3.6 V keeps the device's drain-to-source voltage near 1.55 V by the same estimate as before.

## ripple_32 at a VIN that MODE = 10 serves in 2:1

The row ripple_32 asks for 3:2 at 3.10 V, but MODE = 10 runs 3:2 only below V_up, which the sense puts at 3.04 V at typical, so the testbench found no phase 2 and the row has no figure. The row stays in `signoff/pending`.

## 3:2 efficiency fell after the sense changes

The first 3:2 run (2.9 V, 10 uA, typical, schematic core) gave 61.7 %. After the sense latch and delayed strobe, the second sense in each 3:2 cycle and the G6C clamp, the same point gave 52.1 % and efficiency_32 (2.7 V, 5 uA) 51.4 %. The cause is not found yet, and the row stays in `signoff/pending`.

## Regulation records that stopped at their first point

With the steady state moved to the end of a charged state, PH starts low, and the regulation and quiescent testbenches' first `stop when v(xdut.ph) < 0.65` held at once, so ngspice stopped at the first time point and the loop failed on a scalar time vector.
Both testbenches now wait first for PH to rise.

## Logic testbench reset and unknown checks

The RTL never reset in the logic testbench, because READY declared with an initial 0 makes no falling edge for the asynchronous reset; the testbench now drives READY from X to 0.
This Icarus evaluates `$isunknown` wrongly on a concatenation of nets, so the testbench tests outputs for X and Z with a reduction XOR.

## Sense comparator, soft cascode gate and weak tail

A cascode gate held by a logic inverter on the tap side against VOUT on the reference side gave 11 mV of systematic offset at the tap; both sides now have matched drivers.
With a 0.42/4 tail limiter SENSE settled after the strobe fell; a 1/1 limiter decides in time (sense block testbench, typical).

## Ratio-change measurement read SENSE at the regulation strobe

After the logic moved to the sense block's delayed strobe, the ratio-change measurement still read SENSE at the end of STROBE, where the latch shows the previous decision, so it would have named one sense too early. It now reads SENSE at the end of the delayed strobe, as the logic does. The ratio-change figures in the README were measured before the latch, when both edges gave the same reading.
