# aboard-halver

aboard-halver is a 2:1 switched-capacitor step-down converter on SKY130, designed at transistor level.
It makes a 1.30 V always-on rail of up to 10 uA for a wearable biosignal chip from a 3.0 to 3.6 V cell.
Every switch is a stack of two 1.8 V devices (nfet_01v8 or pfet_01v8), and every cascode gate is AC-coupled to a driver supplied from the output and swung about its bias point, as in the driven-cascode Class-D stage (J. Fritzin, C. Svensson, A. Alvandpour, "Analysis of a 5.5 V Class-D Stage Used in +30 dBm Outphasing RF PAs in 130nm and 65nm CMOS", sections II and III).
Regulation is pulse-frequency: a StrongARM comparator is strobed at each edge of the 1 MHz clock, and each decision that finds VOUT below VREF changes the converter's phase exactly once.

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

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | cell; may ramp from 0 in 50 us |
| VOUT | output | 1.30 V, 0 to 10 uA | 1 nF external capacitor; supplies the low-voltage domain |
| VREF | input | 1.30 V | from an always-on reference through 100 kOhm; 2 pF MIM filter inside |
| CLK | input | 1 MHz, 0 to 1.3 V | 1 kOhm source, 5 ns edges, present from the start of the VIN ramp |
| GND | ground | 0 V | substrate |

## Results

Every figure below comes from one run of `.ci/run` in a fresh clone (`signoff run signoff/halver.toml`, 73.7 minutes on 8 cores).
All of them are simulated on the schematic netlist with estimated wire loads, because the core is not drawn yet.
Mismatch rows use six fixed-seed samples at each corner.

| Row | Limit | Figure | Bench, corner, netlist | Status |
|---|---|---|---|---|
| function_typical, VOUT mean at 3.3 V, 5 uA | 1.24 to 1.36 V | 1.3030 V | regulation, typical, schematic | met |
| function, VOUT mean at 3.3 V, 5 uA | 1.24 to 1.36 V | 1.3020 to 1.3039 V | regulation, three corners, schematic | met |
| vout_mean (row 1), 0.5 and 10 uA, 3.0 and 3.6 V, mismatch | 1.24 to 1.36 V | 1.2981 to 1.3168 V | regulation, three corners, 72 runs, schematic | met |
| efficiency (row 2), 5 uA, 3.3 V | at least 55 % | 69.5 % (worst, fast_hot) | regulation, three corners, schematic | met on the schematic; the extracted core is open |
| iq (row 3), no load, 3.3 V | at most 400 nA | not measured | quiescent, typical, schematic | open: the record held one B-to-A transition only |
| stress (row 4), 3.6 V, start-up and load step | at most 1.98 V | 1.843 V (S3 cascode, gate to source) | stress, slow_cold and fast_hot, schematic | met |
| startup (row 5), 50 us ramp to 3.6 V, 10 uA | at most 200 us | 61.0 us (worst, slow_cold) | startup, three corners, schematic | met |
| ripple (row 6), 10 uA, 3.6 V | at most 40 mV | 24.5 mV (worst of typical and slow_cold) | regulation, three corners, schematic | met |
| stack_ron (stretch) | at least 15 % | 1.2 % | stack_ron, typical, schematic | missed (stretch) |
| iq_stretch (stretch) | at most 200 nA | not measured | quiescent, typical, schematic | open (stretch) |
| model_efficiency | at most 3 points | no model yet | none | open |

Over the one whole no-load cycle that the quiescent record does hold (between its two A-to-B transitions), the VIN current averages 112 nA.
That figure was read from the same run's record by hand and is not a sign-off figure.
Every regulation run gave exactly one phase change per low decision.
The open items, with their reasons, are listed in `signoff/pending`.

## Design notes

The four switches and their drives are as follows.

| Switch | Devices (rail side, cap side) | Rail-side gate | Cascode gate |
|---|---|---|---|
| S1 VIN-CT | pfet 20/0.15, pfet 16/0.15 | coupled through 1.5 pF, restore pair to VIN | tap B1 (0.57 VIN), about 0.33 V of swing |
| S2 CB-VOUT | pfet 40/0.15, pfet 40/0.15 | driven directly from VOUT | tap B2 (0.15 VIN), about 0.45 V of swing |
| S3 CT-VOUT | nfet 5/0.15, nfet 5/0.15, deep n-well | coupled through 0.5 pF, restore pair to VOUT | tap B3 (0.76 VIN), about 0.33 V of swing |
| S4 CB-GND | nfet 10/0.15, nfet 10/0.15 | driven directly from VOUT | tap B4 (0.25 VIN), about 0.45 V of swing |

Each cascode gate has a coupling capacitor from its driver, a capacitor of at least ten times its gate capacitance to its tap, and a 2 MOhm res_xhigh_po to the tap.
The bias taps come from one 100 MOhm res_xhigh_po string with a MIM capacitor across each section, sized so that the capacitive division, with the gate networks that load each tap, equals the resistive one.
The bottom stacks have less than half the on-resistance of the top stacks (S1 986 Ohm, S2 441 Ohm, S3 598 Ohm, S4 275 Ohm at slow_cold, from a DC run of each stack at its on levels, schematic).

Before READY, g5v0d10v5 devices hold both nodes of each restore pair at their off level, park CT at VIN/2 through a 2 x 1 MOhm divider and hold CB at GND.
These holds replace the restore resistors of the plan, because they also set the power-up state and cannot let the pair latch S1 on during the VIN ramp.
The precharge compares VOUT with an 11/13 tap of VREF. The same decision sets READY and ends its 40 to 70 uA source, so the source keeps its full current until READY is asserted.

NMOS devices whose source sits on VOUT or on a stack mid node (S3, the S4 cascode, the S3 restore pair) are drawn with their own p-well in a deep n-well.
Series NMOS inside the logic gates and the comparator keep their body at GND.

Every testbench runs with reltol = 1e-4 and chgtol = 1e-15. At the defaults the comparator latch and the phase toggle jumped to their other state within one accepted time step (see the design failures).

## Running it

You need the sign-off command `signoff` on the PATH, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make signoff     # install the Python packages, then run signoff on every configuration in signoff/
make check       # the tests: pytest on the measurement code, then the same sign-off run
```

`bash .ci/run` runs `make check`. A whole run takes about 75 minutes on 8 cores, most of it in the 72 mismatch runs of the regulation testbench.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block: power_stage, gate_drive, bias, precharge, comparator, pfm, nonoverlap, and the levels core and halver |
| `benches/` | the ngspice testbenches that signoff runs (regulation, quiescent, startup, stress, stack_ron) |
| `benches/blocks/` | block testbenches run by `make blocks`, outside CI |
| `halver/` | measurement code called after each testbench (efficiency, ripple, settling, terminal stress) |
| `tests/` | pytest cases for the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review, design failures |
