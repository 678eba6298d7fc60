# Stack on-resistance

The S1 stack (VIN to CT) is a 20/0.15 rail-side pfet and a 16/0.15 cascode pfet. The rail-side gate G1 is coupled from the D1 driver and held by its restore pair, so it sits about 1.27 V below VIN for the whole of phase A. The cascode gate G1C is coupled from D1 through XCC1C and tied to the B1 tap (0.57 VIN) through XCS1C.

G1C also has a 2 MOhm res_xhigh_po (XR1C) to B1, so it returns to its tap within a few microseconds of each phase change. The S2, S3 and S4 cascode gates have the same network to their taps.

## Testbench

The stack_ron testbench builds the S1 stack twice, each with its own gate_drive and bias block. The driven stack takes G1 and G1C from its gate drive. The static stack takes G1 from its own gate drive and ties its cascode gate to B1 of a third bias block that nothing else loads, so that gate stays at the resistive tap. RDYH and NRDYH hold the restore pairs for the first microsecond, as before READY, and the run starts from an operating point.

S1 and S3 alternate in phases of 1.5 us, as at 10 uA, with 20 ns of dead time. CB steps from 0 to VOUT through 470 Ohm (the S2 stack just after it closes) 20 ns before each S1 closing, so CT starts near 2 VOUT and the 20 pF flying capacitor draws a real charge packet. A 10 kOhm resistor returns CT to VOUT in phase B and carries about 190 uA through phase A. The third phase A starts at 8.02 us and is held for 21 us.

| Figure | Meaning |
|---|---|
| ron_packet_driven_ohm, ron_packet_static_ohm | integral of the drop over integral of the current, 8.02 to 8.17 us (the packet) |
| ron_held_driven_ohm, ron_held_static_ohm | mean drop over mean current, 28.02 to 29.02 us (20 us after S1 closed) |
| reduction_packet, reduction_held | reduction of the driven stack against the static stack, in percent |
| reduction | the smaller of the two, which the stack_ron row judges |
| packet_peak_ua | peak current of the driven stack in the packet |

If either stack carries less than 100 uA in any window, the testbench prints an error and no figure, so the row fails.

## Results

The stretch row on stack on-resistance (the specification, Stretch rows) asks for at least 15 % less resistance than the static stack, at typical. All figures below come from the stack_ron testbench on the schematic netlist.

| S1 cascode gate | Corner | Packet, driven / static | Held, driven / static | reduction_packet | reduction_held | reduction |
|---|---|---|---|---|---|---|
| 2 MOhm to B1 | typical | 681 / 831 Ohm | 661 / 674 Ohm | 18.0 % | 1.9 % | 1.9 % |
| held through phase A | typical | 662 / 835 Ohm | 559 / 673 Ohm | 20.8 % | 16.9 % | 16.9 % |
| held through phase A | slow_cold | 794 / 1240 Ohm | 697 / 1007 Ohm | 35.9 % | 30.8 % | 30.8 % |
| held through phase A | fast_hot | 557 / 641 Ohm | 563 / 619 Ohm | 13.1 % | 9.2 % | 9.2 % |

The row is stated at typical alone. The peak packet current of the driven stack is 688 uA at typical.

With a resistor to B1 the held figure is small, because G1C returns to B1 within a few microseconds. The 1.9 % that remains comes from the driven stack's own tap, which sags by 20 mV when D1 falls and has not recovered 20 us later.

## Bound from the 1.98 V rule

The cascode swing can lower only the cascode's part of the stack resistance. The largest reduction that the 1.98 V rule of the specification allows is reached when the cascode gate sits at the edge of its on-state window while the rail-side gate keeps its own on level. The table gives that bound for each stack at VIN 3.3 V and VOUT 1.3 V, against a static stack whose cascode gate sits on the same tap.

The figures come from DC operating points of each stack with 0.1 V across it, at typical and 27 C (stack_dc_tb through the block configuration, `make blocks`, schematic). The rail-side on levels were read from the stack_ron testbench at typical (G1 at 2.03 V, G3 at 2.58 V). The on-state window of each cascode gate is taken as follows: S1 at least VIN - 1.98 V (1.32 V), S3 at most VOUT + 1.98 V (3.28 V), S2 and S4 within 1.98 V of CB at the 0.35 V excursion that the architecture allows (architecture, Operation), so S2 at least -0.33 V and S4 at most 1.63 V.

| Stack | Rail-side drive | Cascode gate at tap | Stack at tap | Cascode share | Gate at limit | Stack at limit | Bound at 3.3 V | Bound that also meets 3.6 V |
|---|---|---|---|---|---|---|---|---|
| S1 | 1.27 V | 1.881 V (0.57 VIN) | 655 Ohm | 51 % | 1.32 V | 525 Ohm | 19.9 % | 17.8 % |
| S2 | 1.30 V | 0.495 V (0.15 VIN) | 2880 Ohm | 95 % | -0.33 V | 254 Ohm | 91.2 % | 91.2 % |
| S3 | 1.28 V | 2.508 V (0.76 VIN) | 550 Ohm | 56 % | 3.28 V | 400 Ohm | 27.3 % | 24.6 % |
| S4 | 1.30 V | 0.825 V (0.25 VIN) | 1072 Ohm | 89 % | 1.63 V | 210 Ohm | 80.4 % | 80.4 % |

The taps are ratiometric and the swing is set by VOUT, so a gate network that meets 1.98 V at VIN 3.6 V reaches less at 3.3 V. The last column applies this to S1 (gate at least 1.449 V) and S3 (gate at most 3.052 V). For S2 and S4 the window at 3.3 V already binds.

Every bound lies above 15 %. In S1 and S3 the cascode carries about half of the stack resistance, so the bound is about 18 to 27 %. In S2 and S4 the cascode gate sits close to its threshold at the tap (0.8 V between gate and source), so the cascode carries most of the resistance and the swing does most of the work. The S2 stack measures 2.88 kOhm with its cascode gate at the tap alone, which is more than four times the S1 stack. After a long hold in phase A the S2 gate has returned to its tap, so S2 then has more resistance than S1.

## Attempt 1: S1 cascode gate held through phase A

The change is the S1 cascode gate network described above. It was made because the held figure, not the packet figure, limited the row, and a resistor-biased gate cannot hold its level through a long phase.

| Device | Before | After |
|---|---|---|
| XCC1C, D1 to G1C | cap_mim_m3_1 8.36 x 8.36 (0.14 pF) | cap_mim_m3_1 10.97 x 10.97 (0.24 pF) |
| XCS1C, G1C to B1 | 13.99 x 13.99 | unchanged |
| XR1C, G1C to B1 | res_xhigh_po 0.35 x 294 (2 MOhm) | removed |
| XCV1C, VIN to G1C | none | cap_mim_m3_1 12.04 x 12.04 (0.29 pF) |
| XN1T, G1C to B1 | none | nfet_01v8 1/0.15, gate G3, p-well at G1C in a deep n-well at VIN |
| XP1T, G1C to B1 | none | pfet_01v8 1/0.15, gate G3X, n-well at B1 |
| XPH1C, G1C to B1 | none | pfet_g5v0d10v5 0.42/0.5, gate RDYH, n-well at B1 |

No new net was added. G3X was already a node of the gate drive. Each run below is one bench at one corner on the schematic netlist, with no mismatch samples. The comparison runs without the change used the same benches and corners on the design before the change.

| Row | Bench, corner, points | With the change | Without the change |
|---|---|---|---|
| stack_ron (stretch) | stack_ron, typical | 16.9 % (packet 20.8 %, held 16.9 %) | 1.9 % (packet 18.0 %, held 1.9 %) |
| stress (row 4) | stress, fast_hot | 1.806 V (S1 cascode, drain to gate) | 1.776 V (S1 cascode, gate to source) |
| stress (row 4) | stress, slow_cold | 1.864 V (S3 cascode, gate to source) | 1.843 V (S3 cascode, gate to source) |
| startup (row 5) | startup, slow_cold | 61.0 us | 61.0 us in the last full run |
| vout_mean (row 1) | regulation, slow_cold, 3.0 and 3.6 V, 0.5 and 10 uA | 1.2992 to 1.3086 V | 1.2981 to 1.3168 V in the last full run (three corners, mismatch) |
| efficiency (row 2) | regulation, slow_cold, 3.3 V, 5 uA | 72.3 % | 69.5 % in the last full run (worst, fast_hot) |
| ripple (row 6) | regulation, slow_cold, 3.6 V, 10 uA | 24.7 mV | 24.5 mV in the last full run (worst of typical and slow_cold) |

At fast_hot the S1 cascode gate now stays at its on level for the whole of a held phase A, which costs 30 mV of margin. Both slow_cold figures come from the same moment of the full-load start-up (58.65 us, VOUT at 1.16 V). With the change, B1 sits about 40 mV and B3 about 22 mV higher after the ramp, because XCV1C couples VIN into B1 through XCS1C, and the S3 cascode gate follows B3. The row is still met, with 21 mV less margin. Resizing the bias section capacitors for the new load on B1 would remove this shift, and was not tried.

In the third record of the slow_cold stress run (full load during the ramp) the S1 cascode sees at most 1.805 V and the new transmission gate devices at most 1.54 V (XP1T, gate to drain). Every phase change in the regulation runs followed exactly one low decision.

With the change the stack_ron row is met at typical on the schematic (16.9 % against 15 %), and every binding row that was rerun is met. The vout_mean row with mismatch, the iq rows, the typical and fast_hot regulation and startup runs, and the core block testbench were not rerun with the change.

The figures above come from the schematic core and stay as the record of the attempt.

## Attempt 2: the same network in the drawn core

The network of attempt 1 was then drawn into the core, on a branch of the design. XN1T sat in a fourth deep n-well of the transistor row, with its p-well at G1C and its ring tied to VIN. XP1T and XPH1C stood beside it, XCV1C stood in the capacitor row next to XCC1C, and XR1C and its climbs were gone. The core passed DRC in the kit's KLayout deck and in Magic, netgen matched it to its schematic (53 devices, 18 ports), and its area grew from 67,343 to 69,300 um2.

Each run below is one bench at one corner, with the core extracted from the layout and the other blocks from their schematics, and no mismatch samples. The stack_ron testbench reads the gate drive schematic, as its row states. The comparison column is the CI run of the README's Results, on the core without the change.

| Row | Bench, corner, points | With the change, extracted core | CI run, without the change |
|---|---|---|---|
| stack_ron (stretch) | stack_ron, typical, schematic gate drive | 17.0 % (packet 20.9 %, held 17.0 %) | 1.9 % (packet 18.2 %, held 1.9 %) |
| function_typical | regulation, typical, 3.3 V, 5 uA | 1.3029 V | 1.3031 V |
| efficiency (row 2) | regulation, typical, 3.3 V, 5 uA | 69.0 % | 69.4 % |
| ripple (row 6) | regulation, typical, 3.6 V, 10 uA | 19.7 mV | 19.6 mV |
| stress (row 4) | stress, slow_cold | 1.844 V (S3 cascode, gate to source, full-load start-up) | 1.823 V |
| stress (row 4) | stress, fast_hot | 1.776 V (S1 cascode, gate to source) | 1.769 V |
| startup (row 5) | startup, slow_cold | no figure, VOUT 1.093 V at the end of the 120 us record (missed) | 61.7 us |

The startup row is missed at slow_cold on the extracted core. READY is asserted near 58 us with VOUT at 1.18 V, then PH stays high, no phase change follows, and VOUT sags to 1.04 V by 100 us. The schematic run with the change had started in 61.0 us. The cause was not found.
Because a binding row is missed, the change is not adopted, and the startup runs at typical and fast_hot, the vout_mean row with mismatch and the iq rows were not rerun.
The network also replaces the resistor-biased cascode gate of the architecture with a switched one, which calls for the same review as any architecture change.
The stack_ron row in CI therefore reads the design as drawn, near 2 %, and 17.0 % (with the change in the drawn core, schematic gate drive) stays the best figure of the row.

## Why the earlier figure fell from 8.7 % to 1.2 %

The earlier testbench started from uic with RDYH tied to VIN, so the holds of the S1 restore pair were never on. Both pair nodes started near 0 V, XPR1 pulled G1 to VIN, and G1X stayed low. Without the restore resistors nothing but the pair itself raised G1X, which rose from 0.2 V to 0.7 V in 9 us, so S1 stayed open until about 10 us in both stacks. The first of the three averaging windows (9.05 to 9.45 us) then saw 2.0 V across each stack and no current. The testbench added the drops and currents of the three windows before dividing, so both stacks read about 6 kOhm and the reduction 1.2 %. The enlarged tap capacitors did not cause the fall.

| Gate drive and bias (earlier testbench, typical, schematic) | reduction |
|---|---|
| restore resistors, earlier tap capacitors | 8.71 % |
| restore resistors, present tap capacitors | 9.78 % |
| no restore resistors, earlier tap capacitors | 0.97 % |
| no restore resistors, present tap capacitors | 1.23 % |

The converter itself is not affected, because the precharge holds both pair nodes at VIN until READY. The present testbench holds them for the first microsecond and refuses a figure from a stack that did not close.
