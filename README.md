# aboard-halver

aboard-halver is a switched-capacitor step-down converter on SKY130, designed at transistor level.
It makes a 1.30 V always-on rail of up to 10 uA for a wearable biosignal chip from a lithium cell.
From 3.0 to 3.6 V it divides by two (2:1). Below about 2.9 V, where 2:1 can no longer hold the rail at full load, it switches to a 3:2 ratio with an auxiliary capacitor and keeps the rail down to a cell of about 2.6 V. Synthesised logic chooses the ratio from a VIN sense, with hysteresis, and the MODE1 and MODE0 inputs can force it.
Every switch is a stack of 1.8 V devices (nfet_01v8 or pfet_01v8), and every cascode gate of the 2:1 stage is AC-coupled to a driver supplied from the output and swung about its bias point, as in the driven-cascode Class-D stage (J. Fritzin, C. Svensson, A. Alvandpour, "Analysis of a 5.5 V Class-D Stage Used in +30 dBm Outphasing RF PAs in 130nm and 65nm CMOS", sections II and III).
Regulation is pulse-frequency: a StrongARM comparator is strobed at each edge of the 1 MHz clock, and each decision that finds VOUT below VREF changes the converter's phase exactly once.

```
 VIN ─┬─────────────┬──────────────┬───────────────────────────────────┐
      │             │              │                                   │
  precharge       bias          sense (VIN taps          ┌──────── core ─────────┐
  (g5v0d10v5,     (taps B1..B6,  at V_dn and V_up,      │ power_stage S1..S4     │
   VIN reset,      section MIM)   StrongARM)            │ Cfly 20 pF CT-CB       │
   READY latch)     │              │ SENSE              │ gate_drive             │
      │ READY       ├──────────────┼──────────────────► └──────▲────────────────┘
      │             │              ▼                           │ ON1..ON4
      │             │        ratio_select (RTL,         ┌──────┴────────────────┐
      │             │        sky130_fd_sc_hd, d_cosim)  │ aux_stage S5..S8       │
      │             │        selections, HOLD, SREQ ──► │ Caux 10 pF AT-AB       │
      │             └─────────────────────────────────► │ aux_drive              │
      │                            │                    └──────▲────────────────┘
      │                            ▼                           │ ON58, ON6, ON7
 CLK ─► pfm (edge strobe) ─► comparator ─► pfm (toggle PH) ─► nonoverlap
 VREF ─────────────────────► (VOUT vs VREF)
 MODE1, MODE0 ─► ratio_select
 VOUT ◄── every block of the low-voltage domain is supplied from VOUT
```

The datasheet (`doc/datasheet.md`) is the guide for a designer who integrates halver: ports and their loads, operating conditions, results over corners and mismatch, the model's curves and noise estimate, and how to simulate halver in a design.
The Python model and its parameters are described in `doc/model.md`.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 2.6 to 3.6 V | cell; must rise from 0 V to its final value within 50 us; 2:1 from 3.0 V up, 3:2 below V_dn |
| VOUT | output | 1.30 V, 0 to 10 uA | 1 nF external capacitor; supplies the low-voltage domain |
| VREF | input | 1.30 V | from an always-on reference through 100 kOhm; 2 pF MIM filter inside |
| CLK | input | 1 MHz, 0 to 1.3 V | 1 kOhm source, 5 ns edges, present from the start of the VIN ramp |
| MODE1, MODE0 | input | 0 or VOUT | 00 and 11 automatic, 01 2:1 only, 10 3:2 whenever VIN is below V_up |
| GND | ground | 0 V | substrate |

## Results

Every figure in the table below comes from one run of `.ci/run` in a fresh clone of commit b2448b8, which ended with SIGNOFF PASS for the core configuration and SIGNOFF OPEN for the halver configuration (every item that failed is in `signoff/pending`), in 2586 s on 8 cores.
In every halver run the core (power stage and gate drive) is simulated from its extracted layout and the other blocks from their schematics, with their estimated wire loads, unless the row says otherwise. signoff labels such a mixed netlist "schematic".
The logic runs through d_cosim, which draws no supply current, so no figure below holds the logic's own current.

| Row | Limit | Figure | Bench, corner (netlist: extracted core unless named) | Status |
|---|---|---|---|---|
| efficiency (row 2), core configuration | at least 55 % | 63.1 % (fast_hot), 66.5 % (typical), 68.0 % (slow_cold) | regulation in `signoff/core.toml`, three corners | met, SIGNOFF PASS with DRC and LVS |
| function_typical, function (row 1 at 3.3 V, 5 uA) | 1.24 to 1.36 V | 1.3027 V (typical); 1.3023 to 1.3030 V over the three corners | regulation | met |
| vout_mean (row 1), 72 runs with mismatch | 1.24 to 1.36 V | 1.2895 V (fast_hot, 3.0 V, 10 uA, sample 3) to 1.3142 V (slow_cold, 3.6 V, 0.5 uA, sample 4) | regulation, three corners, 3.0 and 3.6 V, 0.5 and 10 uA, six samples | met |
| one_change_per_decision, suspect_decisions, ratio_hold | 1; none; none | 1, 0 and 0 in every regulation run | regulation, three corners | met |
| ripple (row 6), 10 uA, 3.6 V | at most 40 mV | 19.6 mV (typical), 19.8 mV (fast_hot), 23.0 mV (slow_cold) | regulation | met |
| efficiency (row 2), halver configuration | at least 55 % | 63.1 % (fast_hot), 66.5 % (typical), 68.0 % (slow_cold) | regulation | met |
| iq (row 3) | at most 400 nA | 195.0 nA | quiescent, typical | met |
| iq_stretch | at most 200 nA (stretch) | 195.0 nA in the run; the logic's idle strobes add about 34 nA from VOUT by the Liberty estimate below | quiescent, typical | met by the run, missed once the logic's own current is added (stretch) |
| stress (row 4), light-load start-up | at most 1.98 V | 1.814 V (slow_cold), 1.790 V (fast_hot) | stress | met |
| stress_preset | at most 1.98 V | 1.855 V (slow_cold), 1.756 V (fast_hot) | stress | met |
| stress_full | at most 1.98 V | 1.872 V (slow_cold), 1.879 V (fast_hot) | stress | met |
| startup (row 5), 50 us ramp to 3.6 V, 10 uA | at most 200 us | 46.0 us (fast_hot), 49.6 us (typical), 62.6 us (slow_cold) | startup | met |
| model_efficiency | at most 3 points | 2.66 points (model 69.19 %, transistors 66.53 %) | model bench, typical | met |
| stack_ron (stretch) | at least 15 % | 1.99 % | stack_ron, typical, schematic of the stacks | missed (stretch), in `signoff/pending` |
| function_32 | 1.24 to 1.36 V | 1.2956 V (2.6 V, 10 uA) to 1.3022 V (2.9 V, 0.5 uA) | regulation with MODE = 10, typical | met |
| one_change_per_decision_32 | 1 | 1 in all four runs | the same runs | met |
| efficiency_32, 2.7 V, 5 uA | at least 55 % | 51.4 % | regulation with MODE = 10, typical | missed, in `signoff/pending` |
| ripple_32, 3.10 V, 10 uA | at most 40 mV | no figure: MODE = 10 keeps 2:1 above V_up, so the testbench finds no 3:2 cycle | regulation with MODE = 10, typical | open, in `signoff/pending` |
| ratio_change_vout_min, _max | 1.24 to 1.36 V | 1.286 to 1.309 V | ratio_change, typical | met |
| ratio_change_down, _up | exactly 1 each | 1 and 1 | the same run | met |
| ratio_change_vin_down | 2.85 to 2.95 V | 2.816 V | the same run | missed, in `signoff/pending` |
| ratio_change_vin_up | 3.00 to 3.10 V | 3.063 V | the same run | met |
| ratio_change_stress | at most 1.98 V | 1.952 V | the same run | met |
| ratio_startup, ratio_startup_32 | at most 200 us; first discharge a phase 2 | 65.7 us; phase 2 | startup, ramp to 2.8 V, typical | met |
| logic | no failure | 0 (RTL and netlist, reset test included) | logic bench, no corner, RTL and synthesised netlist | met |
| logic_cells (stretch) | at most 40 | 61 | logic bench | missed (stretch), in `signoff/pending` |
| flow_violations, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | none; at least 0 ns | not measured: the OpenROAD flow of ratio_select is not built | none | open, in `signoff/pending` |

Of the planted faults in the same run, the comparator's reference input device with its body on its tail node moves VOUT to 1.428 V and fails function_typical (regulation, typical), 1 pF in place of 1 fF on the S1 driver inputs fails model_efficiency at 17.9 points (model bench, typical), and RATIO decoded from phase 2 alone gives 68,244 failures in the logic bench. The layout fault is caught by LVS in the core configuration.
The open items, with their reasons, are listed in `signoff/pending`.

The block testbenches of the auxiliary stage (`benches/blocks/aux_tb.sp` and `aux_32_tb.sp`, through `benches/blocks/blocks.toml`) met their rows at typical, slow_cold and fast_hot on the schematic, with at most 1.80 V on any device of the stage in 2:1 at 3.6 V and in 3:2 at 3.1 and 2.6 V, before the clamp of G6C and the move of S5's gate to B1. They were not run again on the present design.
The sense block testbench gives V_dn 2.892 V and V_up 3.040 V at typical (0.31 pJ per decision), with every one of eight mismatch samples inside its window, on the sense before its decision latch and delayed strobe. It was not run again on the present design.

## CI time

The 3:2 ratio puts CI over its aim of 30 minutes on 8 cores and 200 CPU-minutes of simulation, and this is listed in `signoff/pending`.
The run of commit b2448b8 under Results took 43.1 minutes (2586 s) on 8 cores and 253.9 CPU minutes of simulation; the last finished run before the 3:2 ratio, of commit 0634a8e, took 24.1 minutes and 149.4 CPU minutes.
The table gives the run of commit b2448b8. It adds up the CPU time that ngspice reports for each transient (`rusage time`, read by `scripts/sim_minutes.py`), and the logic bench reports its Icarus runs in the same way.

| Configuration and bench | Runs | Simulation CPU minutes |
|---|---|---|
| core/regulation | 3 | 2.3 |
| halver/regulation | 84 | 157.7 |
| halver/startup | 4 | 33.4 |
| halver/stress | 6 | 29.9 |
| halver/ratio_change | 1 | 14.4 |
| halver/quiescent | 1 | 11.9 |
| halver/model | 1 | 0.9 |
| halver/stack_ron | 1 | 0.2 |
| halver/logic | 1 | 0.0 |
| halver faults (regulation, model, logic) | 3 | 2.9 |
| all | 105 | 253.9 |

In that run a regulation run at 3.3 V and 5 uA took 47 to 57 CPU seconds, the light-load regulation runs at 3.6 V up to 360 s, and the longest single runs were ratio_change (866 s), the quiescent run (716 s for a 175 us record, 4.1 s per simulated microsecond) and the startup run to 2.8 V (688 s).
Every locked run now carries the auxiliary stage, the VIN sense, the selection gates of the non-overlap block and the logic with its bridges, and each of these is evaluated at every time step. One 8.2 us regulation record (typical, 3.3 V, 5 uA, schematic core, four runs side by side) took:

| Netlist | CPU seconds | with `bypass=1` |
|---|---|---|
| 2:1 design of commit 0634a8e | 17.8 | 16.6 |
| with the selection gates of the non-overlap block (74 devices) | 28.6 | 22.9 |
| and the logic through d_cosim, with `xtrtol=7` | 40.2 | 31.1 |

`bypass=1` skips the devices whose terminals have not moved, which the selection gates and the logic's inverters do most of the time. Without `xtrtol=7` the same run with the logic took 86 to 91 s.

signoff starts the runs in the order of the locked rows, so the quiescent, stress, startup and 3:2 runs begin after the regulation runs of rows 1 and 2.
The levers that cut CI time before the 3:2 ratio are listed below. Each was measured alone on one testbench at one corner, the first group on the schematic core and the second on the extracted core.

| Lever | Testbench, corner, netlist | Before | After |
|---|---|---|---|
| start at the steady state of the operating point, stop one whole cycle after the first steady phase change | regulation, typical, 3.6 V, 0.5 uA, schematic | 180 us record | 63 us record |
| the same | regulation, 10 uA, the CI run, extracted core | 50 us record | 5 to 10 us record |
| the same | quiescent, typical, schematic | 420 us record, no figure | 239 us record, 107.4 nA |
| save only the vectors that the measurement reads | regulation, typical, 3.6 V, 10 uA, 12 us, schematic | 61.6 s | 56.9 s |
| maximum step 50 ns in place of 20 ns | the same | 56.9 s | 52.2 s |
| reltol 3e-4 in place of 1e-4 | regulation, typical, 3.6 V, 10 uA, 24 us, schematic | 97 s, 16,052 time points | 71 s, 11,016 time points, dropped because the toggle glitched on the extracted core |
| reltol 1e-3 | regulation, typical, 3.6 V, 0.5 uA, 20 us, schematic | 49 s | 31 s, dropped because the latches flipped |
| each core resistor one straight segment (6 res_xhigh_po instances in place of 12) | regulation, typical, 3.6 V, 0.5 uA, sample 1, 10 us, extracted core | 46.5 s | 41.8 s |
| KLU in place of the default solver | the same, whole record (84.7 us) | 320 s | 299 s, same figures to 5 digits |
| reltol 2e-4 in place of 1e-4, with KLU | the same | 200 s | 148 s, same VOUT to 5 digits, efficiency 0.15 points apart |
| stress records of 120, 70 and 75 us, load steps at 65 and 80 us | stress, slow_cold and fast_hot | 3 x 150 us | 265 us |
| startup stops at 120 us once VOUT has stayed in its window since 70 us | startup | 250 us record | 120 us record |
| the core's configuration on one core beside the halver runs | `.ci/run` | 16 simulations at the start | 9 |

Trapezoidal integration was also tried and dropped (26 % fewer time points, but efficiency moved by 0.5 points and the rule rang on the Cfly transfer before). `doc/failures.md` has the details, among them why every resistor instance costs about 2 % of a run and why KLU needs `noopiter`.

## Core layout

The core (power stage and gate drive) is drawn by `layout/core.py`, one klayout.db script that places and wires the PDK's own device cells, which `layout/cells.tcl` has Magic's SKY130 device generators write to `build/cells/`.
The core measures 366.9 um by 183.6 um (67,343 um2, `core.area_um2` of `signoff run signoff/core.toml`).

![Core layout](doc/core_layout.png)

The transistors stand in one row, with the S3 stack, its restore pair and the S4 cascode in three deep n-wells whose rings are tied to VIN. Only GND taps the substrate.
The MIM capacitors stand in a row above, with the 4 x 4 array of the flying capacitor at its right end, bottom plates on CB.
Between the two rows runs a channel with one metal3 track for each net. Transistors reach their tracks on metal2 and capacitors on metal4, so two nets never cross on one layer.
Each gate-bias and park res_xhigh_po is one straight segment below the transistors, with its ends taken up on metal4 at both sides. A single segment halves the res_xhigh_po instances of the extracted core, each of which costs about 2 % of a simulation.
The coupling capacitors of each restore pair (XCC1 with XCC1X, XCC3 with XCC3X) stand side by side with the same orientation, as do the restore-pair transistors.

| Command | Does |
|---|---|
| `make layout` | writes the device cells and `build/gds/core.gds` |
| `make layout-png` | draws `doc/core_layout.png` from the GDS with `klayout -zz -r layout/png.py` |
| `signoff extract signoff/core.toml` | matches the layout against the schematic and writes `build/extracted/core.spice` |
| `signoff run signoff/core.toml` | DRC (KLayout deck and Magic), LVS (netgen) and row 2 on the extracted core |

The layout fault in `signoff/core.toml` leaves the deep n-well out under the S4 cascode, and LVS must catch it.

## Design notes

The four switches of the 2:1 stage and their drives are as follows.

| Switch | Devices (rail side, cap side) | Rail-side gate | Cascode gate |
|---|---|---|---|
| S1 VIN-CT | pfet 20/0.15, pfet 16/0.15 | coupled through 1.5 pF, restore pair to VIN | tap B1 (0.57 VIN), about 0.33 V of swing |
| S2 CB-VOUT | pfet 40/0.15, pfet 40/0.15 | driven directly from VOUT | tap B2 (0.15 VIN), about 0.45 V of swing |
| S3 CT-VOUT | nfet 5/0.15, nfet 5/0.15, deep n-well | coupled through 0.5 pF, restore pair to VOUT | tap B3 (0.76 VIN), about 0.33 V of swing |
| S4 CB-GND | nfet 10/0.15, nfet 10/0.15 | driven directly from VOUT | tap B4 (0.25 VIN), about 0.45 V of swing |

Each cascode gate has a coupling capacitor from its driver, a capacitor of at least ten times its gate capacitance to its tap, and a 2 MOhm res_xhigh_po to the tap.
The gate therefore returns to its tap within a few microseconds of a phase change, so the stack_ron stretch row reads about 2 % after a 20 us hold. A gate network that holds the S1 cascode level through a long phase met that row on the schematic (16.9 %) but is not in the drawn core yet (see the stack on-resistance notes in `doc/stack_ron.md`).
The bias taps come from one 100 MOhm res_xhigh_po string with a MIM capacitor across each section, sized so that the capacitive division, with the gate networks that load each tap, equals the resistive one.
The bottom stacks have less than half the on-resistance of the top stacks (S1 986 Ohm, S2 441 Ohm, S3 598 Ohm, S4 275 Ohm at slow_cold, from a DC run of each stack at its on levels, schematic).

Before READY, g5v0d10v5 devices hold both nodes of each restore pair at their off level, park CT at VIN/2 through a 2 x 1 MOhm divider and hold CB at GND.
These holds replace the restore resistors of the plan, because they also set the power-up state and cannot let the pair latch S1 on during the VIN ramp.
The precharge compares VOUT with an 11/13 tap of VREF. The same decision sets READY and ends its 40 to 70 uA source, so the source keeps its full current until READY is asserted.

NMOS devices whose source sits on VOUT or on a stack mid node (S3, the S4 cascode, the S3 restore pair) are drawn with their own p-well in a deep n-well.
Series NMOS inside the logic gates and the comparator keep their body at GND.

Every sign-off testbench runs with reltol = 2e-4, chgtol = 1e-15 and the KLU solver; the block testbenches outside CI keep reltol = 1e-4. At the defaults, and at reltol = 3e-4 or above, the comparator latch and the phase toggle jumped to their other state within one accepted time step (see the design failures), and the rows one_change_per_decision and suspect_decisions hold every regulation run to honest latches.
The regulation rows therefore also hold every run to one phase change per low decision and to no low decision taken with VOUT more than 25 mV (the comparator's 3-sigma offset budget) above VREF.

### 3:2 ratio

The 2:1 stage is unchanged. An auxiliary capacitor Caux of 10 pF (top plate AT, bottom plate AB) and four more switches stand beside it.
In 3:2 each low decision takes one step, so a cycle is three phase changes:

| Step | Closed | Result |
|---|---|---|
| 1a | S1 S2 | Cfly charges from VIN into VOUT |
| 1b | S1 S2 S6 S7 | Caux charges the same way, Cfly holds |
| 2 | S3 S5 S8 | Cfly and Caux in series from VOUT to GND, CB = AT at the junction VOUT - VIN/3 |

In 2:1, S6 and S7 stay closed (HOLD), so Caux is parked at VIN and VOUT and switches no charge.
The state after step 1b is the state of 2:1 phase A, so the ratio changes only there and a change moves no switch.

| Switch | Devices | Gates |
|---|---|---|
| S5 CB-AT | three nfet 10, 10 and 5/0.15 in deep n-wells | CB side driven 0 or VOUT, middle at VOUT, AT side at B1 (0.57 VIN) |
| S6 VIN-AT | three pfet 8/0.25, 8/0.25, 8/0.15 | VIN side coupled with a restore pair to VIN and a static hold of its on level, middle at B6 (0.50 VIN), AT side from a g5v0d10v5 latch (the VIN-side gate's level while closed, GND while open) |
| S7 AB-VOUT | two pfet 20/0.15 | VOUT side driven directly, cascode at GND |
| S8 AB-GND | two nfet 10/0.15 | GND side driven directly, cascode at VOUT |

S5's CB-side gate is driven from VOUT rather than referenced to CB, because S5 stays open while CB is still at VOUT at the start of phase 2 and conducts only as S3 pulls CB down. Its gate-source voltage therefore stays below VOUT plus the CB excursion.

The non-overlap block turns PH into two windows, one for each PH level, each with an early edge for the bottom-plate switches and a late edge for the top-plate ones. ratio_select keeps a selection for each PH level (CHARGED, CHARGE1, DISCHARGE21 or DISCHARGE32) and changes only the selection of the level that is not active, so the logic works one decision ahead and the phase toggle still sets the time of every change.
The logic is clocked at the end of each strobe through a latch-based clock gate. It senses VIN at the first strobe after READY, at each MODE change, once in every 3:2 cycle before phase 2, and in 2:1 at every 16th phase change.
The sense compares a tap of its own divider with VREF, at 1.30/2.90 of VIN while 2:1 is wanted and 1.30/3.05 while 3:2 is wanted, so the ratio has 150 mV of hysteresis.

ratio_select synthesises to 61 cells of sky130_fd_sc_hd (stretch budget 40; logic_cells in the run under Results). In the converter's testbenches its netlist runs through d_cosim in Icarus, and each output reaches the analog blocks through one inverter supplied from VOUT.
The logic draws no current in the simulation, so its supply current is an estimate from the Liberty tables (`python3 -m halver.liberty_estimate`):

| Estimate from Liberty | Figure | Liberty corner |
|---|---|---|
| leakage | 0.17 nA | tt_025C_1v80, not scaled to 1.30 V |
| energy of an ungated strobe (clock gate and strobe inverter) | 21.9 fJ, so 34 nA from VOUT at 2 MHz | ss_n40C_1v28, scaled by (1.30/1.28)^2 |
| energy of a clocked strobe | 205 fJ | ss_n40C_1v28, scaled as above |

The ungated strobes keep about 34 nA on VOUT at no load, where the plan allows leakage only. It is listed in `signoff/pending`.

## Running it

You need the sign-off command `signoff` on the PATH, ngspice 45, yosys with read_slang, Icarus Verilog, Magic, netgen, KLayout with its Python module under `$PYTHON_EXE`, and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make signoff     # install the Python packages, draw the core, then run signoff on every configuration in signoff/
make check       # the tests: pytest on the measurement code, then the same sign-off run
```

`bash .ci/run` runs `make check` and prints its time.
The two configurations run side by side, and each line of their output starts with the configuration's name.

These targets run outside CI:

| Command | Does |
|---|---|
| `make logic` | synthesises ratio_select and compiles its netlist for d_cosim under `build/logic/` (also part of `make signoff`) |
| `make logic-test` | the logic's testbench on the RTL and on the netlist, as the logic bench runs it |
| `make blocks` | each block testbench at its usual corner, through `benches/blocks/blocks.toml` |
| `make crossings` | the shortest testbench of each block at the four crossings of the ranges |
| `make startup-mismatch` | the startup testbench at 10 uA with six mismatch samples at each corner (about 5 CPU hours) |
| `make layout-png` | the layout picture in `doc/` |
| `make model` | the model bench at typical and the model curves in `doc/`, with the transistor points of the last `make signoff` |
| `make plots` | the datasheet plots: the model curves, VOUT and ripple from the last `make signoff`, and a start-up waveform from a run of its own |
| `make ports` | the CLK and VREF port loads at the three corners (`benches/blocks/ports_tb.sp`), recorded in `doc/ports.md` |

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: power_stage, gate_drive, aux_stage, aux_drive, bias, precharge, comparator, sense, pfm, nonoverlap, the d_cosim wrapper ratio_logic, and the levels core and halver |
| `rtl/` | ratio_select in SystemVerilog, its testbench, the synthesis script and the make rules of the logic |
| `layout/` | the klayout.db script of the core, the Magic script that writes the PDK's device cells, the picture script |
| `benches/` | the ngspice testbenches that signoff runs (regulation, quiescent, startup, stress, stack_ron, ratio_change) |
| `benches/model/` | the block decks of the model bench |
| `benches/blocks/` | block testbenches and their configuration, outside CI |
| `halver/` | measurement code called after each testbench (efficiency, ripple, settling, terminal stress, decision counts), the Python model, its bench and its plots |
| `scripts/` | setup, the table of simulation CPU minutes and the datasheet plots |
| `tests/` | pytest cases for the measurement code and the model; `tests/cases/` holds their inputs, `tests/faults/` the planted layout and circuit faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet, model, port loads, design review, design failures, crossings, stack on-resistance notes, plots and layout picture |
