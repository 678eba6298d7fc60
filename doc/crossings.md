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
The stress row is simulated at slow_cold and fast_hot only. The whole-circuit stress bench was later run once at this crossing, as described in the next section.

## S1 mid node at slow_cold_high

Before READY both devices of S1 are off.
The thick-oxide holds keep G1 at VIN, and the cascode gate G1C follows B1 (0.57 VIN) through its divider capacitor.
XP1B holds the mid node M1 down to about G1C plus 0.2 V, where it starts to conduct into CT, but nothing pulls M1 up except the drain junction and overlap of XP1A, because at ss and 0 C XP1A leaks too little to move M1 within the ramp.
M1 is therefore set by capacitive division between VIN, G1C, CT and ground.
Without capacitance to ground M1 rides at G1C plus 0.19 V (2.28 V at the end of the ramp), and XP1A sees 1.32 V.
With 15 fF to ground M1 falls below G1C, XP1B turns off, and XP1A sees 1.930 V.
B1 and the CT park play no direct part, because G1C follows B1 within 14 mV and CT stays below M1, where XP1B's drain junction is reverse biased.
Leakage moves M1 by only 43 mV in the 20 us between the end of the ramp and READY.

The core testbench figure of 1.930 V came from the schematic that still carried the core's estimated wire loads, which were removed when the core was drawn.
Of these, the 15 fF from M1 to ground decides the result.
The table gives the S1 nodes in that run (core_tb, slow_cold_high, schematic with the former wire loads).

| Time (us) | VIN (V) | M1 (V) | CT (V) | G1 (V) | G1C (V) | B1 (V) | XP1A drain to source (V) |
|---|---|---|---|---|---|---|---|
| 20 | 1.440 | 0.834 | 0.502 | 1.433 | 0.852 | 0.866 | 0.606 |
| 30 | 2.160 | 1.114 | 0.780 | 2.157 | 1.263 | 1.277 | 1.046 |
| 40 | 2.880 | 1.391 | 1.080 | 2.878 | 1.674 | 1.688 | 1.489 |
| 50, end of the ramp | 3.600 | 1.670 | 1.413 | 3.598 | 2.085 | 2.098 | 1.930 |
| 59.9, before READY | 3.600 | 1.711 | 1.638 | 3.600 | 2.096 | 2.096 | 1.889 |
| 69.9, before the first phase A | 3.600 | 1.713 | 1.631 | 3.601 | 2.094 | 2.094 | 1.887 |

The first phase A at 70 us pulls M1 to VIN and ends this state.
In the drawn core M1 also couples to NRDYH (4.1 fF), so the falling edge of NRDYH at READY pulls M1 down by 0.27 V, which sets that run's largest XP1A figure just before the first phase A.

| Run at slow_cold_high | Largest terminal voltage of a 1.8 V device | Largest XP1A drain to source |
|---|---|---|
| core_tb, signed-off schematic (no core wire loads) | 1.775 V, XP1B gate to source, 70.11 us, first phase A | 1.362 V |
| core_tb, schematic with the former wire loads | 1.930 V, XP1A drain to source, 50.0 us | 1.930 V |
| core_tb, former wire loads with M1 to ground at 0 fF | 1.775 V, XP1B gate to source, first phase A | 1.349 V |
| core_tb, former wire loads with M1 to ground at 30 fF | 2.339 V, XP1A drain to source, 50.0 us | 2.339 V |
| core_tb, drawn core (extracted) | 1.780 V, S1 cascode gate to source, 70.13 us | 1.743 V, 70.01 us |
| stress, signed-off schematic | 1.837 V, XN3B gate to source, 52.64 us, full-load start-up | 1.405 V |
| stress, schematic with the former wire loads | 1.837 V, XN3B gate to source, 52.63 us, full-load start-up | 1.798 V, 50.0 us, full-load start-up |
| stress, drawn core (extracted) | 1.817 V, S3 cascode gate to source, 52.69 us, full-load start-up | 1.622 V, 52.33 us, full-load start-up |

The stress runs use `benches/stress.sp` with its three records (light load from rest, light load with the toggle preset to phase B, full load), posted by `python3 -m halver.post stress`.
The schematic runs use `reltol=1e-4 chgtol=1e-15` as in `benches/blocks/blocks.toml`, and the drawn-core runs use the sign-off options `reltol=2e-4 chgtol=1e-15 klu noopiter` on the core drawn by `layout/core.py` and extracted by `signoff extract`.
The three stress runs took 359, 369 and 339 CPU seconds.
Every run in the table used the 2:1 converter as signed off, before the 3:2 blocks were wired into the top level.
The stress entry of `benches/blocks/blocks.toml` runs whatever top level `benches/stress.sp` instantiates, so `signoff sim benches/blocks/blocks.toml stress --corner slow_cold_high -j 1` now covers the 3:2 blocks as well, which these figures do not.

The whole converter reaches the core testbench's state only in the full-load record, where READY comes at 52.3 us, after the ramp has ended.
The light-load records reach READY during the ramp (45.5 and 35.2 us), and the first phase A resets M1 to VIN.
Even in the full-load record M1 ends the ramp 130 mV higher than in the core testbench (1.798 V against 1.930 V across XP1A with the same wire loads).
Under uic the step of VOUT at t = 0 in the core testbench leaves CT at 0.44 V before the ramp, whereas in the converter CT starts at 0 V and then rises faster on its park, and M1 follows CT through XP1B's drain junction.

Every run of the whole converter stays below 1.88 V, so the margin to the 1.98 V rule is at least 100 mV and no change is made.
These runs were made on the 2:1 design before the auxiliary stage, the VIN sense and the logic were added, with the three records in one ngspice run. The stress testbench now runs each record on its own (rows stress, stress_preset and stress_full of the sign-off configuration), and its entry in `benches/blocks/blocks.toml` runs the light-load record.
The worst device there is the S3 cascode at the first phase after READY in the full-load start-up, not S1.
Note that the S1 mid node is sensitive to its capacitance to ground before READY, about 27 mV per fF above 15 fF in the core testbench.
The drawn core places 6.1 fF from M1 to ground (well included) against 13.0 fF to VIN and NRDYH, so M1 follows VIN more closely than the schematic estimate assumed.
A change to the S1 layout that adds capacitance from M1 to ground must be checked with the core testbench at this crossing.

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

