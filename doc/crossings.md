# Corner crossings and start-up with mismatch

The sign-off corners of halver pair slow devices with the cold end and the low supply (slow_cold), and fast devices with the hot end and the high supply (fast_hot).
A block can still fail where the ranges of the specification cross the other way, or where the resistors and capacitors move against the transistors.
The shortest testbench of each block is therefore run once at each such crossing, and start-up at 10 uA is run with mismatch at each sign-off corner.
Neither run is part of CI.

## Running the testbenches

The block testbenches in `benches/blocks/` are plain decks that `signoff sim` runs with their own configuration, `benches/blocks/blocks.toml`.
The configuration lies outside `signoff/`, so CI never runs it.
It holds the three sign-off corners exactly as the locked limits give them, the crossing corners below, the same leaf cells and simulator options as the sign-off configuration, and one row for each budget that a block must hold.
signoff supplies the models, corner, temperature, supply and cells, and the decks name no PDK path.

| Command | Runs | Output |
|---|---|---|
| `make blocks` | precharge, comparator and control testbenches at typical, the core testbench at slow_cold_typical_rc | `build/blocks/` |
| `make crossings` | precharge, comparator, control and core testbenches at the four crossings | `build/crossings/spec/table.md` |
| `make startup-mismatch` | the startup bench with six mismatch samples at typical, slow_cold and fast_hot | `build/startup-mismatch/spec/table.md` |

`JOBS` sets the number of simulations at once for the first two targets (default 2), and `STARTUP_JOBS` for the third (default 3).
Every simulation runs single-threaded with `reltol=1e-4 chgtol=1e-15` and fixed seeds, on the schematic netlists with estimated wire loads.

The comparator and control testbenches supply their blocks from a source at 1.30 V in place of VOUT, so VIN does not reach them and only process, temperature and passives change between their corners.
The comparator offset is drawn from eight fixed-seed mismatch samples at each corner.
Every other figure comes from one run with no mismatch.

## Corners

| Corner | Devices | Resistors and capacitors | VIN | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 3.3 V | 27 C |
| slow_cold | ss | high | 3.0 V | 0 C |
| fast_hot | ff | low | 3.6 V | 70 C |
| slow_cold_typical_rc | ss | typical | 3.0 V | 0 C |
| slow_cold_high | ss | typical | 3.6 V | 0 C |
| fast_hot_low | ff | typical | 3.0 V | 70 C |
| slow_rc_low | ss | low | 3.0 V | 0 C |
| fast_rc_high | ff | high | 3.6 V | 70 C |

The last four are the crossings.
In slow_rc_low the slow devices meet the least resistance and capacitance at the low supply and the cold end, where their drive is weakest, so every RC delay is shortest against slow logic.
In fast_rc_high the fast devices meet the most resistance and capacitance at the high supply and the hot end, where leakage and terminal voltages are highest and every RC delay is longest.

## Crossing results

Every figure below comes from one run of `make crossings` on the schematic netlists, with the block testbench named in each row.
Every row was met, so no block was changed, and the netlists are those of the sign-off configuration.

| Block | Figure (testbench) | Limit | slow_cold_high | fast_hot_low | slow_rc_low | fast_rc_high |
|---|---|---|---|---|---|---|
| precharge | least source current while VOUT is below 1.0 V, 10 uA load (precharge_tb) | at least 20 uA | 42.3 | 60.6 | 49.1 | 53.7 |
| precharge | source current at VOUT = 1.25 V after READY (precharge_tb) | within 5 nA | 0.001 | -0.054 | 0.0004 | -0.053 |
| precharge | source current at VOUT = 0.95 V after READY (precharge_tb) | at least 20 uA | 45.5 | 64.1 | 51.3 | 58.1 |
| precharge | RDYH or NRDYH on the wrong side of VIN/2 (precharge_tb) | none | 0 | 0 | 0 | 0 |
| precharge | VOUT when READY rises, 10 uA (precharge_tb) | about 1.1 V | 1.120 | 1.125 | 1.122 | 1.124 |
| precharge | VIN when the reset releases (precharge_tb) | | 2.53 V | 2.35 V | 2.51 V | 2.37 V |
| precharge | current from VIN with VOUT at 1.30 V (precharge_tb) | | 19.5 nA | 24.9 nA | 22.0 nA | 22.6 nA |
| bias | largest tap error against the resistive ratio during the VIN ramp, B1 B2 B3 B4 (core_tb) | at most 0.15 V | 46, 49, 27, 47 mV | 45, 49, 25, 47 mV | 46, 48, 27, 47 mV | 45, 48, 25, 47 mV |
| bias | tap step at a phase change, B1 B3 (core_tb) | at most 40 mV | 36.4, 22.2 | 36.1, 22.2 | 37.0, 22.7 | 35.9, 22.0 |
| core | S1 drive below VIN at the end of a 1 us phase A, VOUT 1.24 V (core_tb) | at least 1.0 V | 1.212 | 1.205 | 1.209 | 1.208 |
| core | largest voltage between two terminals of a 1.8 V device (core_tb) | at most 1.98 V | 1.930 (S1 rail device, drain to source, end of the VIN ramp) | 1.710 (S1 restore pfet, drain to gate, first phase A) | 1.649 (S1 rail device, drain to source, end of the VIN ramp) | 1.803 (S1 cascode, gate to source, first phase A) |
| comparator | offset, mean plus or minus three sigma of eight samples (comparator_tb) | at most 25 mV | 19.1 | 21.2 | 19.2 | 21.9 |
| comparator | offset, each sample (comparator_tb) | within 25 mV | -7.4 to 7.7 | -8.3 to 7.7 | -7.3 to 7.7 | -8.4 to 8.6 |
| comparator | energy per decision from VOUT (comparator_tb) | at most 60 fJ | 55.1 | 56.7 | 55.1 | 56.7 |
| comparator | one LOW pulse per strobe at 5 mV below, none at 5 mV above (comparator_tb) | yes | yes | yes | yes | yes |
| comparator | decision time at 5 mV overdrive, low and high (comparator_tb) | | 7.4, 4.9 ns | 4.4, 3.4 ns | 7.5, 4.9 ns | 4.3, 3.4 ns |
| comparator | kickback on the filtered VREF (comparator_tb) | | 4.0 mV | 4.5 mV | 4.6 mV | 4.0 mV |
| pfm | strobe width at a rising and a falling CLK edge (control_tb) | 20 to 50 ns | 24.3, 40.0 | 21.4, 32.6 | 21.1, 33.8 | 24.2, 37.6 |
| pfm | strobe and clock current on VOUT (control_tb) | at most 60 nA | 29.7 | 45.0 | 29.9 | 45.6 |
| pfm | PH while READY is low (control_tb) | phase A, 0 V | 2.5 mV | 3.7 mV | 2.5 mV | 3.7 mV |
| pfm | phase changes per LOW pulse (control_tb) | exactly 1 | 1 | 1 | 1 | 1 |
| nonoverlap | dead time, A to B and B to A (control_tb) | 3 to 20 ns | 9.26, 9.26 | 6.61, 6.60 | 7.17, 7.17 | 8.29, 8.29 |
| nonoverlap | bottom plate ahead of top plate, A to B, B to A, at READY (control_tb) | at least 2 ns | 6.90, 6.87, 6.89 | 4.68, 4.67, 4.69 | 5.54, 5.51, 5.53 | 5.75, 5.74, 5.78 |
| nonoverlap | ON1 to ON4 highest, ON1B to ON4B lowest, READY low (control_tb) | every switch open | 2 uV, 1.2998 V | 7 uV, 1.2996 V | 2 uV, 1.2998 V | 7 uV, 1.2996 V |

The figures without a limit are recorded for the model and for comparison; no budget of the architecture applies to them at these corners.

The strobe at a rising CLK edge is the narrowest margin of the control path, 1.1 ns above its 20 ns floor at slow_rc_low.
The comparator decides within 7.5 ns at the slow crossings, so the strobe still covers the decision.

The largest terminal voltage of the core, 1.930 V at slow_cold_high, appears on the S1 rail device at the end of the VIN ramp, before READY, while S1 is open and its mid node lags the ramp.
The core testbench at slow_cold with VIN at 3.6 V gives 1.861 V on the same device (one run on the same netlists), so the typical resistors and capacitors of the crossing add about 70 mV.
The stress row is simulated at slow_cold and fast_hot only, so the whole-circuit stress bench has not been run at this crossing.

## Start-up with mismatch

The startup bench ramps VIN from 0 to 3.6 V in 50 us with a 10 uA load and measures the time from the start of the ramp until VOUT stays within 1.24 to 1.36 V.
`make startup-mismatch` runs it with six fixed-seed mismatch samples at each sign-off corner, 18 runs in all, on the schematic netlists with `reltol=1e-4 chgtol=1e-15`, `method=gear` and a 20 ns step limit.
The row limit is 200 us at every corner and sample.

| Sample (seed) | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 | 48.05 us | 58.56 us | 46.02 us |
| 2 | 52.55 us | 68.57 us | 46.02 us |
| 3 | 49.53 us | 61.07 us | 46.03 us |
| 4 | 49.55 us | 61.55 us | 46.03 us |
| 5 | 49.04 us | 60.05 us | 46.03 us |
| 6 | 49.53 us | 59.54 us | 46.03 us |
| held 200 us | every sample | every sample | every sample |

The typical samples come from `make startup-mismatch`, which was stopped once they were done.
The slow_cold and fast_hot samples come from `signoff sim benches/blocks/blocks.toml startup --corner slow_cold,fast_hot -j 3` on the same netlists, so that three simulations could run at once.
Both invocations draw sample k with seed k, as one run of the target does.
Every sample held the limit. The latest was sample 2 at slow_cold, at 68.57 us.
The 12 runs at slow_cold and fast_hot took 12,257 CPU seconds in all, about 17 CPU minutes a run, and each run of all 18 took 16 to 20 minutes of wall time on a shared machine.

