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
