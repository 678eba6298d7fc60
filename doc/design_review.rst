Design review
=============

The plan was read by reviewers who had no part in it, with only the specification and the plan in hand.
Each finding below is a case that fails in the plan as first written, worked by hand; none was simulated at the time.
The plan was fixed for every finding, and no limit of the specification was eased.
The last column names the bench or run that shows the fix in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A PFM latch with D = CLK and enable = request toggles twice per low decision (once at the decision, once stale at the next edge), so the ripple at 3.6 V, 10 uA, slow_cold reaches 40 to 42 mV.
     - blocking
     - PH is a toggle flip-flop clocked by the comparator's low pulse, so exactly one phase change follows each low decision, at most one per CLK edge.
     - ripple row at every corner; the regulation bench prints ``changes_per_decision``, which must be 1
   * - 2
     - A cascode gate coupled through Cc = 10 Cg alone swings 1.18 V instead of 0.3 V and puts 2.8 V across the S1 cascode. A small Cc alone leaves the gate soft, so the mid node bootstraps it through Cgs.
     - blocking
     - Each cascode gate has Cc from its driver and Cs of at least 10 Cg to its bias tap. Rail-side and cascode gates have separate coupling ratios.
     - stress row at slow_cold and fast_hot; stack_ron bench with CT and the mid node switching
   * - 3
     - The low-line budget left out the converter's own load at full rate, so VOUT at 3.0 V, 10 uA, fast_hot came out at 1.21 to 1.26 V.
     - serious
     - Cfly is 20 pF, the gate drive is budgeted per phase change, and the low-line budget counts the full-rate internal load.
     - vout_mean row at 3.0 V and 10 uA at every corner
   * - 4
     - S1's rail-side gate gets only the coupled swing (about 1.0 V) against a pfet_01v8 threshold of about 0.84 V at ss and 0 C, and a 2 us restore resistor lets the on level decay within the phase.
     - serious
     - S1 is sized for 1.0 V of drive at slow_cold. The restore pair holds both levels. The power-up state is set by g5v0d10v5 holds (case 12) in place of the 20 us restore resistor, so nothing pulls the on level back during a phase.
     - vout_mean at slow_cold, 3.0 V, 10 uA; core block testbench (``make blocks``), which gives 1.21 V of S1 drive at both ends of a 1 us phase at ss, 0 C, 3.0 V
   * - 5
     - When a top-plate switch closes, the packet current through the bottom stack moves CB about 0.5 V outside 0 to VOUT. With a bottom stack 1.75 times the top's resistance the S2 cascode sees 1.98 V.
     - serious
     - The bottom stacks have at most half the on-resistance of the top stacks (S1 986 Ohm, S2 441 Ohm, S3 598 Ohm, S4 275 Ohm at slow_cold, from a DC run of each stack at its on levels).
     - stress row, which includes the first packet after a long hold and the load step
   * - 6
     - With PH undefined at start-up, a first phase B after READY pulls CT to 0 V with Cfly uncharged. A READY that clears below 1.1 V stops and restarts the converter up to VIN = 2.6 V.
     - serious
     - PH is held in phase A while READY is low. READY latches and clears only on the VIN power-on reset. The precharge keeps sourcing while VOUT is below its threshold, so it overlaps the converter until VIN passes about 2.6 V.
     - startup row at every corner; stress row, whose bench starts from both initial states of the toggle
   * - 7
     - The bias taps lag the 72 mV/us ramp by 0.23 to 0.43 V at slow_cold because of the divider's Thevenin resistance and the resistor's own capacitance, and the S3 cascode then holds 2.07 V.
     - serious
     - The taps have MIM capacitors across every section, sized so that the capacitive division, with the gate networks that load each tap, equals the resistive one. The taps then follow the ramp without the resistive time constant.
     - stress row at slow_cold; core block testbench, where the taps stay within 49 mV of their ratio during the ramp and step by at most 37 mV per phase change at ss, 0 C, 3.0 V and at the four crossings (``doc/crossings.md``)
   * - 8
     - The model left out gate-drive energy, bias current and strobe and clock energy, about 1.3 uW together, so its efficiency was 7.9 points above the transistors'.
     - serious
     - The model takes energy per phase change, bias current and energy per strobe and clock edge from block benches at the same corner.
     - model_efficiency row (the model is not built yet and is listed as pending)
   * - 9
     - Efficiency and quiescent current measured over whole numbers of phase changes depend on where the window starts, because VIN delivers charge only in phase A (71 % or 89 %, 100 or 150 nA, for one circuit).
     - serious
     - Both are measured between two B-to-A transitions over whole cycles, and the efficiency is corrected for the change of energy in Cout. The quiescent record holds one whole no-load cycle (about 230 us) rather than two, to keep the run within CI time.
     - pytest cases of the measurement code whose records start in either phase; efficiency and iq rows
   * - 10
     - A StrongARM sized for 25 mV of 3-sigma offset switches about 34 fF (57 fJ per decision). At 2 MHz that alone puts the quiescent current near the 200 nA stretch.
     - serious
     - The comparator is budgeted at 60 fJ per decision, and the strobe and clock at 60 nA on VOUT with a long-channel delay element.
     - iq and iq_stretch rows

A second reading of the plan, again by hand, gave four more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The precharge need only source 20 uA below 1.0 V, but READY needs VOUT above 1.1 V. A source that falls through 10 uA at 1.05 V leaves VOUT there under a 10 uA load, READY never rises and the converter never starts. Offset can swap the two thresholds in a part that passes nominally.
     - serious
     - One comparison (VOUT against an 11/13 tap of VREF) both sets READY and ends the source, so the source keeps its full current until READY is asserted. After READY the source returns whenever VOUT falls below the same tap.
     - startup row at every corner; precharge block testbench (``make blocks``), which was also run with three fixed-seed mismatch samples at 10 uA outside CI
   * - 12
     - During the VIN ramp the drivers are unpowered, and the S1 rail-side gates lag VIN through their 20 us restore resistors by up to 1.3 V. The restore pair then latches in a state that no driver chose, and S1 can close with VOUT near 0.
     - serious
     - A g5v0d10v5 pfet holds each node of the S1 restore pair at VIN while READY is low (RDYH from the precharge block), and a g5v0d10v5 nfet holds each node of the S3 pair at VOUT.
     - stress row at slow_cold and fast_hot, whose records start from a VIN ramp
   * - 13
     - Before READY all four stacks are open and only leakage sets CT. With CT near 0 the S3 cascode sees its full bias across gate and drain, and with CT near VIN the S3 rail-side device sees 2.15 V.
     - serious
     - A res_xhigh_po divider, switched by g5v0d10v5 devices, parks CT at VIN/2 and a g5v0d10v5 nfet holds CB at GND while READY is low. Both are part of the power stage, so the core carries their load.
     - stress row at slow_cold and fast_hot
   * - 14
     - The stress bench ramped VIN only at 0.5 uA. At 10 uA VOUT stays low for longer, so the worst start-up stress was never simulated.
     - serious
     - The stress bench runs three records: the ramp at 0.5 uA from rest, the ramp at 0.5 uA with the toggle preset to phase B, and the ramp at 10 uA, each followed by a load step. It reports the largest voltage over all three.
     - stress row at slow_cold and fast_hot

A review of the first whole circuit, by simulation and by reading the landed design, gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - CI took 73 minutes on 8 cores and about 530 minutes of simulation, most of it in 36 light-load regulation runs of 180 us each. On a 2-core machine it would not end within CI's limit.
     - serious
     - The regulation and quiescent testbenches start at the steady state of their own operating point and stop one whole cycle after the first steady phase change. All testbenches run with a 50 ns maximum step, save only what they measure and use KLU at reltol 2e-4 (3e-4 and above flipped the latches). The stress and startup records are shorter, each core resistor is one segment, and the core's configuration runs on one core beside the halver runs. The run of commit 0634a8e, with the model bench and the planted faults, took 24.1 minutes on 8 cores and 149.4 CPU minutes of simulation.
     - ``.ci/run``, which prints its time and the simulation CPU minutes of every testbench; the regulation rows hold every run to one phase change per low decision and no suspect decision
   * - 16
     - Row 3 had no figure, because the 420 us no-load record held a single B-to-A transition.
     - serious
     - The quiescent testbench starts at the end of a phase B just above the trip point and stops one whole cycle after the first steady phase change, between two like transitions.
     - iq and iq_stretch rows
   * - 17
     - The driven cascode is static for most of every phase. G1C returns to its tap with a time constant of about 1 us while a phase lasts 1.5 us to 120 us, and the S1 rail-side device carries most of the stack's resistance, so stack_ron read 1.2 %.
     - serious (stretch)
     - The stack_ron testbench reports the reduction during a charge packet and after a 20 us hold, and takes the smaller. The bound that the 1.98 V rule allows for each stack, and the attempt to reach it, are in the stack on-resistance notes.
     - stack_ron row (stretch)
   * - 18
     - The block testbenches named the kit by an absolute path and ran at one fixed corner each, so they failed where the kit lies elsewhere and could not serve the crossings.
     - minor
     - They run through ``signoff sim`` with a configuration of their own, outside CI's loop over the sign-off configurations.
     - ``make blocks`` and ``make crossings``
   * - 19
     - Device comments in the netlists used three markers.
     - minor
     - Every device's reason stands beside it after ``$``, and a ``*`` line above a group is a label.
     - the netlists under ``spice/``

The plan for the 3:2 ratio and its selection was read the same way, by hand, and gave five cases (20 to 24).
A review of the landed 2:1 design gave two more (25 and 26).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - A count of eight low decisions in a row as the trigger for 3:2 fires in ordinary 2:1 regulation near 3.0 V at full load, where runs of about 14 low decisions occur, so the locked rows would run in 3:2. At a power-up to 2.6 to 2.9 V, 2:1 never reaches regulation and the count never arms.
     - blocking
     - The ratio follows a VIN sense with hysteresis (V_dn 2.90 V, V_up 3.05 V). It decides at READY, at each MODE change, once in every 3:2 cycle before phase 2, and in 2:1 at every 16th phase change. The count is gone.
     - ratio_hold rows on every locked regulation run; ratio_startup and ratio_startup_32; logic row
   * - 21
     - S5 and S6 with all their gates on ratiometric taps and a small coupled swing cannot serve both ratios, and R7 = R6/2 lifts AB to 1.81 V when Caux recharges from J.
     - blocking
     - S5's CB-side gate swings 0 to VOUT, its middle gate sits at VOUT and its AT-side gate at B1 (0.57 VIN), which works because phase 2 never runs above about 3.15 V. S6's AT-side gate has a level for each state from a g5v0d10v5 latch (the rail-side gate while closed, GND while open), its middle gate sits at B6 (0.50 VIN), and its rail-side on level has a static hold for the long 2:1 hold. R7 is about 0.03 of R6 + R7.
     - stress row at slow_cold and fast_hot, whose start-up records now pass through 3:2; ratio_change_stress at typical; auxiliary block testbenches (``benches/blocks/aux_tb.sp`` and ``aux_32_tb.sp``) at the three corners
   * - 22
     - S5's rail-side gate, coupled from a driver referenced to GND, keeps its level while its source CB falls by about 1.1 V in the phase-2 packet, so its gate-source voltage reaches 2.05 to 2.15 V.
     - blocking
     - The CB-side gate of S5 is driven directly between 0 and VOUT. S5 stays open while CB sits at VOUT at the start of phase 2 and conducts only as S3 pulls CB down, so its gate-source voltage stays below VOUT plus the CB excursion without a clamp or bootstrap.
     - stress in ratio_change at typical; 3:2 block testbench, where CB stays above 0.107 V in phase 2
   * - 23
     - The VIN sense was too slow, too coarse and blind: two decisions eight periods apart leave 3:2 up to 19 us after VIN passes V_up, a 25 mV comparator at the tap spreads V_up by 59 mV, the tap shares the gate networks' kicks, MODE = 10 entered 3:2 at 3.6 V without a sense, and one-step charging of both capacitors gives 39 mV of ripple at 3.10 V.
     - serious
     - The logic senses before every entry into phase 2 and never enters it after a sense that found VIN above V_up. The sense has a divider of its own and a comparator sized for offset, and MODE = 10 senses against V_up from the first strobe after READY. 3:2 charges Cfly and Caux at separate decisions, so every packet is one q.
     - ratio_change_vin_down and ratio_change_vin_up; ripple_32 at 3.10 V; sense block testbench (``benches/blocks/sense_tb.sp``)
   * - 24
     - The 3:2 rows add about 60 CPU minutes at the cost per CLK edge of the 2:1 runs, so CI would pass 30 minutes.
     - serious
     - Each 3:2 run starts at the steady state of its own operating point (the end of a charged state, worked out in the deck) and stops one whole 3:2 cycle after the first steady phase change. The measured cost of the new blocks in every run is in the CI time section of the README.
     - ``.ci/run``, which prints the simulation CPU minutes of every testbench
   * - 25
     - A working note with instructions for running the fault checks, naming a path of one machine, stood at the root of the repository.
     - minor
     - The note is removed, and such notes are kept out of the tree.
     - the repository's tree
   * - 26
     - The core testbench at the crossing of slow devices, 0 C, 3.6 V and typical passives gave 1.930 V on the S1 rail-side device at the end of the VIN ramp, 50 mV under the 1.98 V rule.
     - serious
     - The figure came from the core schematic that still carried an estimated 15 fF from the S1 mid node to ground, which holds that node down while the drain junction of the open rail-side device cannot lift it within the ramp. The stress testbench at that crossing, run once outside CI, stays at or below 1.837 V on the schematic and 1.817 V on the extracted core, so the margin is at least 100 mV and no change was made.
     - stress testbench at slow_cold_high, schematic and extracted core (``doc/crossings.md``)
   * - 27
     - The datasheet gave an old quiescent current, a 3:2 power-up below V_dn at every corner, and allowed slower VIN ramps.
     - serious
     - The datasheet states each as run; the ramp becomes a requirement.
     - quiescent and ratio_startup rows; slower ramps not run
