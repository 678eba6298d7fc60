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

RESULTS_TABLE

## Running it

You need the sign-off command `signoff` on the PATH, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands set up and run everything on a fresh machine:

```
make signoff     # install the Python packages, then run signoff on every configuration in signoff/
make check       # the tests: pytest on the measurement code, then the same sign-off run
```

`bash .ci/run` runs `make check`. A whole run takes about 45 minutes on 8 cores.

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
