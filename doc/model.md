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
The mean output is that low point plus half the net step, and the ripple is the net step plus the droop over one whole strobe interval.
The current from VIN and the efficiency follow as

    I_vin = f_change (q/2 + Q_vin) + I_bias + I_leak + I_precharge
    efficiency = V_mean I_load / (VIN I_vin)

which is exactly VOUT/(VIN/2) when every loss is zero.
The efficiency is defined as the regulation testbench measures it: VOUT times the load current over the power drawn from VIN.

Past the largest regulated load, a phase change follows every strobe and the output falls to

    V = VIN/2 - R_out (I_load + I_vout + f_strobe E_change/V)
    R_out = sqrt(R_SSL^2 + R_FSL^2),  R_SSL = 1/(4 C f),  R_FSL = (R_S1 + R_S2 + R_S3 + R_S4)/2

with f the rate of whole cycles (1 MHz) and C the series value of Cfly and Cout, which joins the regulated curve without a step.

The output noise is the noise of the trip point: the comparator's input-referred noise and the noise of the filtered VREF, added in power.
It is an estimate from .noise, because ngspice has no periodic noise analysis.

## Parameters

The model bench (`python3 -m halver.model_bench`, bench `model` of `signoff/halver.toml`) writes its decks into its run folder.
Each deck includes the sign-off header and netlist, so the core is its extracted layout and every other block its schematic.
The block testbenches hold VOUT at 1.30 V and VIN at 3.3 V with sources.

PARAMETER_TABLE

The gate drive and VIN charges are taken over one whole cycle of 2.5 us phases, which is about the phase length at 5 uA and 3.3 V.
The cascode gates relax towards their taps during a phase, so the charge of the next swing grows with the phase length, and the model's gate drive energy is low at light load and high at heavy load.
The core testbench drives the phases from sources with 5 ns of dead time and the bottom plate 3 ns ahead, so any cross-conduction of the stacks at a phase change is not in the model.
The comparison with the whole converter is what catches it.
The comparator offset is that of the nominal devices, so the model's regulation error leaves out mismatch, which the vout_mean row covers on the transistors.

## Noise

NOISE_TEXT

## Agreement with the transistors

RESULT_TEXT

## Running it

| Command | Does |
|---|---|
| `signoff sim signoff/halver.toml model --corner typical -j 1 --out build/model` | runs the model bench at typical and prints its figures |
| `make model` | runs the command above, then draws `doc/model_efficiency.png` and `doc/model_vout_ripple.png` with `halver/model_plot.py` |
| `python3 -m pytest tests/test_model.py` | checks the model against known answers |

`make model` needs `build/signoff/halver/spec/values.csv` from a sign-off run, for the transistor points beside the curves, and stops if it is missing.
The parameters of each run are written to `model_parameters.json` in its run folder, and `halver.model.load_parameters` reads them back.

![Efficiency against load](model_efficiency.png)

![VOUT and ripple against load](model_vout_ripple.png)
