# Converter model

The converter model (`halver/model.py`) describes halver as a 2:1 series-parallel stage under pulse-frequency control.
Each low decision of the comparator changes the phase once, and each phase change moves one charge packet into the output.
The model finds how many phase changes a load needs, and from that the current drawn from VIN, the mean output, the ripple and the efficiency.
Every parameter comes from block testbenches that the model bench simulates at the same corner, so the model follows the circuit as it is drawn.
The model bench also simulates the whole converter at 5 uA and 3.3 V, and the model_efficiency row holds the two efficiencies within 3 points of each other.

## Equations

A phase change with VOUT at V moves the packet

    q = (VIN - 2 V) Cfly Cout / (Cfly + Cout)

into VOUT, a step of (VIN - 2 V) Cfly/(Cfly + Cout).
VIN supplies the packet of every phase A, which is half a packet for each phase change.
Each phase change also draws the energy E_change from VOUT and the charge Q_vin from VIN:

    E_change = (E_gate + E_nonoverlap + E_toggle + E_low - E_high) (V/1.30 V)^2 + alpha Cfly V^2 / 2
    Q_vin    = Q_vin,test (VIN - V)/(3.30 V - 1.30 V)

where alpha is the bottom-plate fraction. Q_vin is dominated by the top-plate parasitic, which is why it scales with the voltage that CT swings.
The strobe at every CLK edge (2 MHz) costs E_edge + E_high from VOUT whatever the comparator decides.

With the comparator trip point at

    V_trip = VREF - R_ref I_vref - V_offset

(R_ref is the 100 kOhm source of VREF, I_vref the precharge divider's load on it), the output is regulated as long as the rate of phase changes

    f_change = (I_load + I_vout) / (q - E_change/V)

stays below the strobe rate, where I_vout is the static current from VOUT (strobes, idle non-overlap logic, precharge).
VOUT crosses the trip point at a random time in a strobe interval, so it falls on average by (I_load + I_vout)(T_strobe/2 + t_decision)/Cout before the packet lands.
The mean output is that low point plus half the net step (q - E_change/V)/Cout.
The ripple is the net step plus the droop over one strobe interval, scaled by the share of strobes that decide high, because a packet can land one interval late only while such strobes fall between packets.
The current from VIN and the efficiency follow as

    I_vin = f_change (q/2 + Q_vin) + I_bias + I_leak + I_precharge
    efficiency = V_mean I_load / (VIN I_vin)

which is exactly VOUT/(VIN/2) when every loss is zero.
The efficiency is defined as the regulation testbench measures it: VOUT times the load current over the power drawn from VIN.

Past the largest regulated load, a phase change follows every strobe and VOUT where the packets land falls to

    V = VIN/2 - R_out (I_load + I_vout + f_strobe E_change/V)
    R_out = sqrt(R_SSL^2 + R_FSL^2),  R_SSL = 1/(4 C f),  R_FSL = (R_S1 + R_S2 + R_S3 + R_S4)/2

with f the rate of whole cycles (1 MHz) and C the series value of Cfly and Cout.
The mean lies half a step above V and the ripple is one step, so the curves join the regulated ones without a jump.

The output noise is the noise of the trip point: the comparator's input-referred noise and the noise of the filtered VREF, added in power.
It is an estimate from .noise, because ngspice has no periodic noise analysis.

## Parameters

The model bench (`python3 -m halver.model_bench`, bench `model` of `signoff/halver.toml`) writes its decks into its run folder.
Each deck includes the sign-off header and netlist, so the core is its extracted layout and every other block its schematic.
The block testbenches hold VOUT at 1.30 V and VIN at 3.3 V with sources.

| Parameter | Typical | Testbench | Taken as |
|---|---|---|---|
| Cfly | 20.93 pF | core_ac | current into the still plate while the other plate carries 1 MHz, every switch open |
| bottom-plate fraction alpha | 1.16 % | core_ac | capacitance of CB to every other node, less Cfly, over Cfly |
| R_S1, R_S2, R_S3, R_S4 | 613, 505, 518, 306 Ohm | core | step of CT and CB under 100 uA probe sinks, 0.4 us into a held phase |
| E_gate, gate drive per phase change | 1.114 pJ | core | charge into the VOUT source over one whole cycle, less two packets of Cfly (VIN - 2 VOUT) and the bottom plate, times VOUT |
| Q_vin,test, VIN charge per phase change | 0.086 pC | core | VIN charge over the same cycle, less one packet and the leakage |
| I_leak, VIN leakage | 1.26 nA | core | VIN current over the last 90 ns of a phase B |
| I_bias, bias taps | 30.7 nA | core | current of the bias block's own VIN source |
| E_nonoverlap, per phase change | 112 fJ | control | non-overlap supply charge with a change at every strobe, less the idle charge, each output loaded with 10 fF |
| non-overlap idle current | 0.08 nA | control | non-overlap supply current with no change |
| E_toggle, per phase change | 25.5 fJ | control | strobe and toggle supply charge with changes, less the idle charge |
| E_edge, per CLK edge | 20.0 fJ | control | strobe and toggle supply charge with no change (the strobe, its load and the clock receiver) |
| E_high, E_low, per decision | 49.7, 57.2 fJ | control | comparator supply charge per strobe with VREF 30 mV below and above VOUT |
| V_offset | +1.29 mV | control | VREF at the first low decision of a 4 mV/us ramp, less VOUT, halfway to the strobe before |
| t_decision, strobe to phase change | 5.30 ns | control | first strobe with VREF 30 mV above VOUT |
| I_precharge from VIN, into VOUT | 21.6 nA, 0.001 nA | precharge | mean currents with READY latched, 1.5 to 3 us |
| I_vref, load on VREF | 13.5 nA | precharge | mean current of the VREF source |
| comparator noise, input-referred | 1.33 mV rms | noise | estimate from .noise, integrated from 1 kHz to 1/(2 t), t the strobe-to-LOW delay (107 MHz) |
| VREF noise | 44.3 uV rms | noise | estimate from .noise at the filtered VREF, 1 Hz to 1 GHz |

Every figure comes from `signoff sim signoff/halver.toml model --corner typical`, core extracted, other blocks schematic.
The bench prints each parameter under the name in its `model_parameters.json` with a unit suffix (for example `gate_drive_pj`).

The gate drive and VIN charges are taken over one whole cycle of 2.5 us phases, which is about the phase length at 5 uA and 3.3 V.
The cascode gates relax towards their taps during a phase, so the charge of the next swing depends on the phase length, and the gate drive energy holds exactly only near 5 uA.
The core testbench drives the phases from sources with 5 ns of dead time and the bottom plate 3 ns ahead, so any cross-conduction of the stacks at a phase change is not in the model.
The comparison with the whole converter is what catches it.
The comparator offset is that of the nominal devices, so the model's regulation error leaves out mismatch, which the vout_mean row covers on the transistors.

## Noise

The trip point of the comparator carries the comparator's own noise and the noise of the filtered VREF.
The noise testbench linearises the comparator with its strobe at half the supply, where the precharge devices hold the drains of the input pair near VOUT and the pair amplifies into them, as at the start of a decision.
Its input-referred noise is integrated up to half the inverse of the strobe-to-LOW delay.
The VREF noise is taken at the comparator's VREF pin, with the 100 kOhm source, the 2 pF filter and the precharge divider on it.
Both figures are estimates from .noise, and the model adds them in power as the output noise, 1.33 mV rms at typical.
The comparator term dominates, so the output noise is about a tenth of the ripple.

The body of the kit's res_xhigh_po is a voltage-dependent resistor, which ngspice leaves silent in .noise.
At tap B1 of the bias string the kit's resistors alone give 0.3 % of the thermal noise of their Thevenin resistance (`poly_noise_kit_ratio`).
The noise testbench therefore adds the thermal noise of each poly resistor on the VREF node and in the bias string, as a plain resistor of the same DC value beside a noiseless negative one, set from the operating point.
The bench fails unless tap B1 then shows its thermal noise within 20 % (`poly_noise_added_ratio`, 1.000 at typical).

## Agreement with the transistors

In the CI run of commit 0634a8e (`.ci/run`, model bench at typical, extracted core, other blocks schematic) the model gives 69.31 % at 5 uA and 3.3 V and the transistors 69.43 %, an error of 0.13 points against the model_efficiency row's limit of 3.
The model's VOUT mean is 1.3027 V against 1.3031 V, and its ripple 15.4 mV against 14.9 mV over the transistors' one measured cycle.
The whole bench took 38 s of simulation CPU in that run.

Limits that matter when you read the model:

- The comparator noise is taken with the strobe half on, not from a real decision.
- The gate-drive energy is taken with 2.5 us phases, which is close only near 5 uA.
- The offset is the nominal one, so mismatch is not in the model.

The planted fault `tests/faults/nonoverlap_s1_drive_load.patch` enters the wire loads of ON1 and ON1B, the inputs of the two S1 drivers, as 1 pF.
Their slow edges make the S1 drivers conduct from VOUT to ground and S1 open late, which the core testbench with its sharp phase inputs does not see.
In the same CI run, the model bench on the patched copy read 8.62 points for model_efficiency, so the row failed and the fault was caught.

## Running it

| Command | Does |
|---|---|
| `signoff sim signoff/halver.toml model --corner typical -j 1 --out build/model` | runs the model bench at typical and prints its figures |
| `make model` | runs the command above, then draws `doc/model_efficiency.png` and `doc/model_vout_ripple.png` with `halver/model_plot.py` |
| `python3 -m pytest tests/test_model.py` | checks the model against known answers |

`make model` needs `build/signoff/halver/spec/values.csv` from a sign-off run, for the transistor points beside the curves, and stops if it is missing.
`VALUES=` names another file. The committed pictures took their points from the `values.csv` of the CI run of commit 0634a8e, which gives the efficiency and VOUT at 5 uA and 3.3 V and the ripple at 10 uA and 3.6 V at typical without mismatch.
The parameters of each run are written to `model_parameters.json` in its run folder, and `halver.model.load_parameters` reads them back.

![Efficiency against load](model_efficiency.png)

![VOUT and ripple against load](model_vout_ripple.png)
