# halver datasheet

halver is a switched-capacitor step-down converter in SKY130 that makes a 1.30 V always-on rail of up to 10 uA from a lithium cell. It divides by two from 3.0 to 3.6 V and changes to a 3:2 ratio below about 2.9 V, which holds the rail down to a cell of 2.6 V.
Its switches are stacks of 1.8 V devices. Each of the four switches of the 2:1 stage is a stack of two nfet_01v8 or pfet_01v8 devices, and each of their cascode gates is AC-coupled to a driver supplied from VOUT and swung about its bias point, so the blocked voltage is shared through the whole cycle.
Regulation is pulse-frequency. A StrongARM comparator is strobed at each edge of the 1 MHz clock, and each decision that finds VOUT below VREF changes the converter's phase once.
The converter idles in the last phase that it reached, so its own current falls with the load.

## Block diagram

```
 VIN ─┬──────────────┬───────────────────────────────┐
      │              │                               │
  precharge        bias                   ┌──────── core ─────────┐
  (g5v0d10v5,      (taps B1..B4,          │ power_stage           │
   VIN reset,       section MIM)          │  S1 VIN-CT  S3 CT-VOUT │
   READY latch)      │                    │  S2 CB-VOUT S4 CB-GND  │
      │ READY        └──────────────────► │  Cfly 20 pF CT-CB      │
      │ RDYH/NRDYH ─────────────────────► │ gate_drive             │
      │                                   └──────▲────────────────┘
      │                                          │ ON1..ON4
 CLK ─► pfm (edge strobe) ─► comparator ─► pfm (toggle PH) ─► nonoverlap
 VREF ─────────────────────► (VOUT vs VREF)
 VOUT ◄── every block of the low-voltage domain is supplied from VOUT
```

In phase A, S1 and S2 close and the flying capacitor charges in series with the output. In phase B, S3 and S4 close and it stands in parallel with the output.
At each phase change the bottom-plate switch closes before the top-plate switch.
The precharge block charges VOUT from VIN at power-up, asserts READY when VOUT first passes about 1.1 V, and holds every switch open and the phase toggle in phase A until then.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | from the cell; must rise from 0 V to its final value within 50 us |
| VOUT | output | 1.30 V, 0 to 10 uA | needs 1 nF to GND outside halver, and supplies halver's own low-voltage blocks |
| VREF | input | 1.30 V | from an always-on reference through 100 kOhm, filtered inside by 2 pF of MIM |
| CLK | input | 1 MHz, 0 to 1.3 V | 1 kOhm source, 5 ns edges, present from the start of the VIN ramp |
| MODE1, MODE0 | input | 0 or VOUT | ratio selection, see below; tie both to GND for automatic selection |
| GND | ground | 0 V | also the substrate tie |

| MODE1 MODE0 | Ratio |
|---|---|
| 00, 11 | automatic: 2:1 until the VIN sense finds VIN below V_dn (about 2.90 V), 3:2 until it finds VIN above V_up (about 3.05 V) |
| 01 | 2:1 only |
| 10 | 3:2 whenever VIN is below V_up, 2:1 above it |

The sense decides at the first strobe after READY, at each MODE change, once in every 3:2 cycle before its discharge step, and in 2:1 at every 16th phase change. A power-up below V_dn starts in 3:2 at the typical corner (ratio_startup_32, startup to 2.8 V, typical, extracted core). At slow_cold the first sense after READY has been seen to choose 2:1 with VIN below V_dn, in a run outside the sign-off, whose 3:2 rows run at typical only.
MODE is sampled at the end of a strobe without a synchroniser, so drive it from logic that changes it away from the CLK edges.

The CLK and VREF pins load the system's clock and reference, so part of halver's work is paid there.
The loads below come from the port-load testbench (`make ports`, `benches/blocks/ports_tb.sp`: the whole converter at VIN 3.3 V and 5 uA, every block on its schematic, three corners); `doc/ports.md` has the method.

| Port load | typical | slow_cold | fast_hot |
|---|---|---|---|
| CLK input capacitance (charge per edge over the 1.3 V swing) | 25.4 fF | 25.7 fF | 25.4 fF |
| CLK charge per edge | 33.0 fC | 33.4 fC | 33.0 fC |
| CLK energy per edge from the 1 kOhm source, both edges averaged | 16.9 fJ | 17.0 fJ | 16.9 fJ |
| VREF mean current (the precharge divider) | 13.6 nA | 11.8 nA | 15.9 nA |
| VREF kickback, largest dip after a strobe | 3.8 mV | 3.2 mV | 4.5 mV |

A CMOS clock driver cannot take back the energy that the source in the testbench recovers on the falling edge. It draws the charge per edge times 1.3 V at every rising edge, about 43 nW at 1 MHz.
The VREF current drops about 1.4 mV across the 100 kOhm source at typical, and row 1 is measured with that drop in place.

## Operating conditions

halver is specified for the conditions below, and its testbenches apply them. The figures in this datasheet were simulated at the three process corners of the last row, not at every combination of the ranges.

| Condition | Value |
|---|---|
| VIN | 3.0 to 3.6 V in 2:1; 2.6 to about 3.05 V in 3:2 (typical corner only so far) |
| Temperature | 0 to 70 C |
| Load on VOUT | 0 to 10 uA |
| Output capacitor | 1 nF |
| VIN ramp at power-up | must rise from 0 V to its final value within 50 us, with CLK running |
| Process corners | typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors high), fast_hot (ff, 3.6 V, 70 C, resistors and capacitors low) |

A slower VIN ramp can leave VOUT below its window at slow_cold, because READY then comes while VIN is too low for 2:1, and the converter cannot lift VOUT from there. This was seen in a run outside the sign-off; no testbench of halver runs a slower ramp.

## Electrical characteristics

Every figure below comes from one sign-off run, `.ci/run` in a fresh clone of commit 0634a8e, which took 24.1 minutes on 8 cores (the aboard-halver overview, section CI time).
That commit is the 2:1 design before the auxiliary stage, the VIN sense and the logic were added, and the table's quiescent current of 110.2 nA is that design's. With them the same rows move by up to a few points of efficiency (63.1 % to 68.0 %), and the quiescent testbench gives 195.0 nA at typical, a figure that leaves out the logic's own supply current, because d_cosim draws none. Both come from the whole sign-off run of the present design, `.ci/run` in a fresh clone of commit b2448b8 (extracted core), whose figures the aboard-halver overview gives under Results.
In every run the core (power stage and gate drive) was simulated from its extracted layout and every other block from its schematic with estimated wire loads. The table calls this netlist "extracted core".
The mismatch points ran six fixed-seed samples at each of the three corners. Min and max are taken over every corner and sample at the stated point. Typical is the typical corner without mismatch where that run exists, and otherwise the mean of its six samples (marked "mean").

| Parameter | Conditions | Min | Typical | Max | Limit | Testbench, netlist |
|---|---|---|---|---|---|---|
| VOUT mean | 3.3 V, 5 uA | 1.3017 V | 1.3031 V | 1.3042 V | 1.24 to 1.36 V | regulation, extracted core |
| VOUT mean | 3.0 and 3.6 V, 0.5 and 10 uA, mismatch | 1.2972 V | | 1.3168 V | 1.24 to 1.36 V | regulation, extracted core |
| VOUT mean | 3.0 V, 0.5 uA, mismatch | 1.3002 V | 1.3050 V (mean) | 1.3101 V | 1.24 to 1.36 V | regulation, extracted core |
| VOUT mean | 3.0 V, 10 uA, mismatch | 1.2972 V | 1.3019 V (mean) | 1.3060 V | 1.24 to 1.36 V | regulation, extracted core |
| VOUT mean | 3.6 V, 0.5 uA, mismatch | 1.3056 V | 1.3111 V (mean) | 1.3168 V | 1.24 to 1.36 V | regulation, extracted core |
| VOUT mean | 3.6 V, 10 uA, with and without mismatch | 1.3020 V | 1.3061 V | 1.3137 V | 1.24 to 1.36 V | regulation, extracted core |
| Ripple, peak to peak | 3.6 V, 10 uA, no mismatch | 19.2 mV | 19.6 mV | 23.9 mV | at most 40 mV | regulation, extracted core |
| Ripple, peak to peak | 3.6 V, 10 uA, with and without mismatch | 18.5 mV | 19.6 mV | 24.8 mV | | regulation, extracted core |
| Ripple, peak to peak | 3.6 V, 0.5 uA, mismatch | 18.2 mV | 20.9 mV (mean) | 23.8 mV | | regulation, extracted core |
| Ripple, peak to peak | 3.3 V, 5 uA | 12.9 mV | 14.9 mV | 15.5 mV | | regulation, extracted core |
| Ripple, peak to peak | 3.0 V, 0.5 and 10 uA, mismatch | 7.1 mV | | 10.5 mV | | regulation, extracted core |
| Efficiency | 3.3 V, 5 uA | 66.3 % (fast_hot) | 69.4 % | 69.9 % (slow_cold) | at least 55 % | regulation, extracted core |
| Efficiency | 3.0 V, 10 uA, mismatch | 70.3 % | 72.2 % (mean) | 73.7 % | | regulation, extracted core |
| Efficiency | 3.6 V, 10 uA, with and without mismatch | 65.2 % | 66.7 % | 67.7 % | | regulation, extracted core |
| Efficiency | 3.0 V, 0.5 uA, mismatch | 42.7 % | 51.0 % (mean) | 56.9 % | | regulation, extracted core |
| Efficiency | 3.6 V, 0.5 uA, mismatch | 37.6 % | 45.3 % (mean) | 50.5 % | | regulation, extracted core |
| Efficiency with the CLK energy added | 3.3 V, 5 uA | | 69.2 % | | | regulation, extracted core, with the CLK power of ports_tb at typical (schematic) |
| Quiescent current from VIN | 3.3 V, no load, typical, 27 C | | 110.2 nA | | at most 400 nA | quiescent, extracted core |
| Start-up time to the VOUT window | 50 us ramp to 3.6 V, 10 uA | 46.0 us (fast_hot) | 49.1 us | 61.7 us (slow_cold) | at most 200 us | startup, extracted core |
| Largest voltage between two terminals of a 1.8 V device | 3.6 V, start-up and 0.5 to 10 uA load step | 1.769 V (S1 cascode, gate to source, fast_hot) | | 1.823 V (S3 cascode, gate to source, slow_cold) | at most 1.98 V | stress, slow_cold and fast_hot, extracted core |
| Phase changes per low decision | 3.0 and 3.6 V, 0.5 and 10 uA, mismatch | 1 | 1 | 1 | exactly 1 | regulation, 72 runs, extracted core |
| Low decisions with VOUT more than 25 mV above VREF | the same | 0 | 0 | 0 | none | regulation, 72 runs, extracted core |

The limits are the specification's binding rows. Efficiency counts only the power drawn from VIN, as the specification's rows define it, so the energy that the CLK source delivers is left out except in the row that adds it. The efficiency rows at 0.5 uA and 10 uA and the ripple rows without a limit are not judged by the specification and are given for planning.
Note that the ripple row of the specification is judged on the three runs without mismatch. The mismatch samples at the same point reach 24.8 mV (slow_cold, sample 4).
Every regulation figure is measured over whole cycles between two phase-B-to-A transitions, and efficiency is corrected for the change of energy in the output capacitor. Each run of the sign-off measured exactly one cycle, so every figure is that of a single cycle.

The core's own configuration repeats the efficiency row on the extracted core in that run and reads the same three figures (66.3, 69.4 and 69.9 %).
The quiescent current misses the stretch row of at most 200 nA once the logic's own supply current is added.
The stretch row on stack on-resistance (at least 15 % below a statically biased stack, typical, schematic) is missed at 1.9 % in the stack_ron testbench of the same run, because each cascode gate returns to its tap within a few microseconds of a phase change.

Start-up was also run outside CI with six mismatch samples at each corner (`make startup-mismatch`, schematic netlist). The worst of those 18 runs reached the window at 68.6 us (slow_cold, sample 2).

### Model figures

The Python model (`halver/model.py`, described in `doc/model.md`) gives regulation error, ripple, efficiency and output noise over load and VIN.
Its parameters come from the block testbenches of the model bench, which the sign-off run above simulated at typical on the same netlist (extracted core, other blocks schematic), and the same bench simulated the whole converter at 5 uA and 3.3 V for the comparison.

| Figure | Conditions | Model | Transistors | Source |
|---|---|---|---|---|
| Efficiency | 3.3 V, 5 uA, typical | 69.31 % | 69.43 % | model bench, extracted core |
| Model minus transistor efficiency, magnitude | the same | 0.13 points (limit at most 3) | | model bench, extracted core |
| VOUT mean | the same | 1.3027 V | 1.3031 V | model bench, extracted core |
| Ripple, peak to peak | the same | 15.4 mV | 14.9 mV | model bench, extracted core |
| Output noise, estimate from .noise | typical | 1.33 mV rms | | model bench, .noise of the comparator and the filtered VREF |

The output noise is the noise of the comparator's trip point: the comparator's input-referred noise (1.33 mV rms up to 108 MHz, half the inverse of its decision delay) and the noise of the filtered VREF (44 uV rms), added in power.
It is an estimate from .noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient. It is about a tenth of the ripple.
The kit's res_xhigh_po makes almost no noise in .noise, so the noise testbench adds the thermal noise of each poly resistor on the VREF node and in the bias string, and checks it at tap B1 (`doc/model.md`, section Noise).

![Model efficiency against load](model_efficiency.png)

![Model VOUT and ripple against load](model_vout_ripple.png)

The curves are the model at typical for VIN 3.0, 3.3 and 3.6 V, from 0 to past the largest regulated load, with its parameters from the model bench run of `make model`. The points are the transistor runs of the sign-off run above at typical without mismatch (3.3 V and 5 uA, and the ripple row at 3.6 V and 10 uA).
The model leaves mismatch out, takes the gate-drive energy from 2.5 us phases and the comparator noise with the strobe half on (`doc/model.md`, section Agreement with the transistors).

## Plots

### VOUT and ripple against load and VIN

![VOUT mean and ripple against load and VIN](regulation.png)

This plot shows every regulation run of the sign-off run named above (78 runs, three corners, extracted core). Large markers are runs without mismatch and small markers are mismatch samples.
The dotted lines mark the VOUT window and the ripple limit, which the specification sets at 10 uA and 3.6 V.
`scripts/plots.py` drew it from `values.csv` and the post-processing log of each regulation run that the sign-off run left in `build/signoff/halver/spec/`. It first checks that every VOUT and ripple figure of `values.csv` equals the one its run printed, and it fails if the folder, the table or any run is missing.
`make plots` draws it again from whatever sign-off run that folder holds, so check the run before you commit a new plot.

### Start-up

![Start-up at typical, 3.6 V, 10 uA](startup.png)

This waveform comes from a run of its own, which `make plots` starts. It is the startup testbench at typical with VIN ramped to 3.6 V in 50 us and a 10 uA load, on the extracted core.
It was drawn by `make plots` from the same design as the sign-off run named above. In this run VOUT entered its window at 49.1 us, the same figure as in the sign-off run, and the transient took 219 CPU seconds.
READY rises when VOUT reaches about 1.1 V, and the converter then takes VOUT into its window within a few clock cycles. The lower panel shows VOUT against the window of 1.24 to 1.36 V.

## Layout

The layout covers the core (power stage and gate drive). The other blocks have no layout yet and are simulated from their schematics.
The core measures 366.9 um by 183.6 um (67,343 um2, `core.area_um2` of `signoff run signoff/core.toml` in the sign-off run named above). In that run it had no DRC error in the PDK's KLayout deck or in Magic, and netgen matched its 50 devices and 18 ports to the schematic.

![Core layout](core_layout.png)

The transistors stand in one row with three deep n-wells, and the MIM capacitors in a row above, with the 4 x 4 array of the flying capacitor at the right end and its bottom plates on CB.
One metal3 channel between the rows carries every net.

## Using halver in a design

halver is delivered as SPICE subcircuits, one for each block, and the top level `halver` in `spice/halver.spice`.

| Subcircuit | File | Ports |
|---|---|---|
| halver | `spice/halver.spice` | VIN VOUT VREF CLK GND MODE1 MODE0 |
| core | `spice/core.spice` | VIN VOUT GND CT CB ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 RDYH NRDYH |
| power_stage | `spice/power_stage.spice` | VIN VOUT GND CT CB G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH |
| gate_drive | `spice/gate_drive.spice` | ON1 ON2 ON3 ON4 ON1B ON3B ON4B B1 B2 B3 B4 VIN VOUT GND G1 G1C G2 G2C G3 G3C G4 G4C RDYH NRDYH |
| bias | `spice/bias.spice` | VIN GND B1 B2 B3 B4 B5 B6 |
| aux_stage | `spice/aux_stage.spice` | VIN VOUT GND CB AT AB G5 G5C G6 G6B G6C G7 G8 RDYH NRDYH |
| aux_drive | `spice/aux_drive.spice` | ON58 ON58B ON6 ON6B ON7 ON7B VIN VOUT GND CB G5 G6 G6C G7 G8 RDYH NRDYH |
| sense | `spice/sense.spice` | VIN VREF STROBE SREQ SUP SENSE STROBED VOUT GND |
| ratio_logic | `spice/ratio_logic.spice` | STROBE PH READY SENSE MODE1 MODE0 LT LTB LB LP LX HT HTB HB HP HX HOLD SREQ SUP VOUT GND (the synthesised ratio_select through d_cosim) |
| precharge | `spice/precharge.spice` | VIN VOUT VREF GND READY RDYH NRDYH |
| comparator | `spice/comparator.spice` | VOUT VREF STROBE LOW GND |
| pfm | `spice/pfm.spice` | CLK LOW READY STROBE PH VOUT GND |
| nonoverlap | `spice/nonoverlap.spice` | PH READY LT LTB LB LP LX HT HTB HB HP HX HOLD ON1 ON1B ON2 ON3 ON3B ON4 ON4B ON58 ON58B ON6 ON6B ON7 ON7B VOUT GND |

The block schematics carry junction areas and estimated wire loads. To simulate the drawn core in place of its schematic, run `signoff extract signoff/core.toml` and include `build/extracted/core.spice` in place of `spice/core.spice`, `spice/power_stage.spice` and `spice/gate_drive.spice`.

### With signoff

The simplest way to simulate halver is through `signoff sim`, which supplies the PDK models of the corner, the temperature, the seed, the simulator options and the cells (with the extracted core once `make layout` has drawn it):

```
make layout
signoff sim signoff/halver.toml startup --corner typical -j 1 --out build/sim/startup
```

The testbenches in `benches/` show how halver must be driven and loaded. Each feeds VREF and CLK through their source resistors, loads VOUT with 1 nF and a current sink, and ramps or holds VIN.

| Testbench | What it shows |
|---|---|
| regulation | mean VOUT, ripple, efficiency and phase changes per decision over whole cycles, started near the steady state |
| quiescent | current from VIN at no load over one whole cycle |
| startup | VIN ramp of 50 us at 10 uA and the time until VOUT stays in its window |
| stress | largest voltage between two terminals of every 1.8 V device through start-up and load steps |
| stack_ron | the S1 stack driven about its bias against the same stack at static bias |
| ratio_change | VIN from 3.3 V down to 2.6 V and back in 50 us ramps at 10 uA, with both ratio changes |

`signoff help spec` describes the options of `signoff sim`, such as `--at vdd=3.0` for another supply.

### In your own deck

To simulate halver in a plain ngspice deck, copy the kit's `<PDK_ROOT>/sky130A/libs.tech/combined/spinit` to `.spiceinit` in the folder where ngspice runs. Then include the kit's model library at the corner you need and every block file, and instantiate the top level:

```
.lib <PDK_ROOT>/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/power_stage.spice
.include spice/gate_drive.spice
.include spice/core.spice
.include spice/bias.spice
.include spice/precharge.spice
.include spice/comparator.spice
.include spice/pfm.spice
.include spice/nonoverlap.spice
.include spice/sense.spice
.include spice/aux_stage.spice
.include spice/aux_drive.spice
.include spice/halver.spice

Xconv vin vout vref clk 0 mode1 mode0 halver
```

`spice/halver.spice` includes `spice/ratio_logic.spice`, whose d_cosim model names the compiled logic as `$ROOT/build/logic/ratio_logic.vvp`. Run `make logic` first, and replace `$ROOT` with the project's folder in a deck that signoff does not run. Add `set xtrtol=7` to the control section, or ngspice lowers trtol to 1 for the whole circuit because of the logic's bridges.

Run every deck with the simulator options that `signoff/halver.toml` sets under `[spice]`, with `method=gear` and a maximum time step of 50 ns. At the default tolerances the latches of the comparator and the phase toggle can jump to the other state within one time step, which gives false decisions.
Run ngspice single-threaded (`set num_threads=1`) to keep runs repeatable, and take idle current from a transient, because a failed operating point falls back to a transient one and can leave the latches metastable.
The kit's res_xhigh_po model is slow in ngspice, and a regulation record costs about 1.7 s of CPU per CLK edge (typical, schematic).
A deck of this form was run for 3 us at tt on the schematics to check that it loads and simulates. No figure in this datasheet comes from it.

## Regenerating the plots

| Command | Does |
|---|---|
| `make signoff` | the whole sign-off, which leaves `build/signoff/halver/spec/` for the regulation plot |
| `make model` | runs the model bench at typical and draws `doc/model_efficiency.png` and `doc/model_vout_ripple.png` with the transistor points of that folder |
| `make plots` | `make model`, then draws `doc/regulation.png` from that folder, runs the startup testbench at typical and draws `doc/startup.png` |
| `make plots PLOT_SPEC=FOLDER VALUES=FOLDER/values.csv VALUES_SOURCE="..."` | reads the runs from another sign-off folder, and names that run in the model plots |
| `make layout-png` | draws `doc/core_layout.png` from `build/gds/core.gds` |

`make plots` fails if the sign-off folder, its `values.csv` or any regulation run is missing, and if the startup run fails. No waveform is committed.

## Not yet covered

- Only the 2:1 core is drawn. Every other block, the auxiliary stage among them, is simulated from its schematic with estimated wire loads, and its area is not in the core's figure.
- The 3:2 ratio is simulated at the typical corner only, without mismatch.
- The logic's supply current is an estimate from the Liberty tables (about 34 nA from VOUT at no load), because d_cosim draws none. Its OpenROAD flow and timing are not run yet.
- The model leaves mismatch out, and its noise figure is an estimate from .noise.
- The port loads come from the schematic netlist at VIN 3.3 V.
- The stack on-resistance stretch row reads 1.9 % on the drawn design (`doc/stack_ron.md` records the gate network that met it on the schematic).
