# CLK and VREF port loads

The CLK pin drives the edge strobe of the pfm block. It sees the gates of the clock inverter and of the exclusive-OR, and through the 1.1 MOhm res_xhigh_po delay it charges the long-channel receiver that sets the strobe width.
The VREF pin drives the comparator's reference input device and its 2 pF MIM filter, and in the precharge block the 11/13 tap divider (about 88 MOhm to GND) and the gates of the bias, source and reset devices.
Both pins take no DC current other than the divider's, so the figures that matter for the source that drives them are the charge per CLK edge and the kickback into VREF at each strobe.

## Testbench

`benches/blocks/ports_tb.sp` runs the whole converter at VIN = 3.3 V with a 5 uA load and 1 nF on VOUT.
CLK comes from a 0 to 1.3 V, 1 MHz source with 5 ns edges through 1 kOhm, and VREF from 1.30 V through 100 kOhm, as the halver architecture gives them (section Ports).
The record starts at the end of a phase B, as the regulation testbench does, runs 16 us, and the figures are taken over the 13 clock periods from 3 us on.
The same record also goes through the regulation measurement, which gives the mean VOUT and the efficiency over whole converter cycles.

| Figure | Unit | Definition |
|---|---|---|
| `clk_charge_per_edge_fc` | fC | charge from the CLK source in the half period after each edge, rising and falling edges averaged |
| `clk_energy_per_edge_fj` | fJ | energy drawn from the CLK source (source voltage times its current) over the 13 periods, divided by the 26 edges |
| `clk_capacitance_ff` | fF | charge per edge over the 1.3 V swing |
| `vref_current_na` | nA | mean current out of the VREF source |
| `vref_kickback_mv` | mV | largest excursion of the VREF pin from its level at a clock edge, within 250 ns of that edge, over all 26 edges |

The testbench also prints the charge and energy of the rising and falling edges apart (`clk_charge_rise_fc`, `clk_charge_fall_fc`, `clk_energy_rise_fj`, `clk_energy_fall_fj`).
If any measurement fails, no port figure is printed and the rows fail.

## Results

Each figure below comes from one run of `make ports` (testbench `ports_tb`, corners typical, slow_cold and fast_hot with VIN held at 3.3 V, 5 uA).
Every block, the core included, is simulated from its schematic with its estimated wire loads, because `benches/blocks/blocks.toml` has no layout.

| Figure | typical | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| CLK charge per edge | 32.99 | 33.35 | 33.02 | fC |
| CLK input capacitance | 25.38 | 25.65 | 25.40 | fF |
| CLK energy per edge, both edges averaged | 16.87 | 16.95 | 16.88 | fJ |
| CLK energy, rising edge | 38.27 | 38.55 | 38.38 | fJ |
| CLK energy, falling edge | -4.54 | -4.65 | -4.61 | fJ |
| VREF mean current | 13.55 | 11.78 | 15.94 | nA |
| VREF kickback, largest excursion | 3.77 | 3.21 | 4.50 | mV |
| VOUT mean | 1.3033 | 1.3039 | 1.3021 | V |
| Efficiency, CLK energy not included | 72.71 | 73.22 | 70.27 | % |

The CLK load hardly moves with the corner (25.4 to 25.7 fF).
The testbench's source is an ideal ramp behind 1 kOhm. The fast part of the load follows the ramp, so the source takes part of its energy back on the falling edge and the averaged energy per edge is below half of the charge times 1.3 V.
A CMOS clock driver cannot recover that energy. It draws the charge per edge times 1.3 V from its own supply at every rising edge, which is 42.9 nW at 1 MHz at typical.

The VREF current is the precharge divider's, and it drops 1.2 to 1.6 mV across the 100 kOhm source.
The kickback is a dip of VREF that follows each strobe.
Its largest excursion is above the 3 mV that the output error budget allows for kickback (halver architecture, section Budgets). That budget counts the error of VREF at the decision, which this testbench does not separate from the rest of the dip.
Row 1 of the specification is measured on the whole converter, so the kickback is already part of its figures.

## Efficiency with the CLK energy

The CLK power is P_CLK = 2 f_CLK E_edge, with E_edge the energy per edge above and f_CLK = 1 MHz.
The converter's input power in the same run is P_IN = P_OUT / efficiency, with P_OUT the mean VOUT times 5 uA, which leaves out the small change of energy in Cout over the measured cycles.
The efficiency with the CLK energy added to the input power is then P_OUT / (P_IN + P_CLK).

| Corner | Efficiency | VOUT mean | P_OUT | P_IN | P_CLK | Efficiency with CLK |
|---|---|---|---|---|---|---|
| typical | 72.71 % | 1.3033 V | 6.517 uW | 8.962 uW | 33.7 nW | 72.44 % |
| slow_cold | 73.22 % | 1.3039 V | 6.520 uW | 8.904 uW | 33.9 nW | 72.94 % |
| fast_hot | 70.27 % | 1.3021 V | 6.511 uW | 9.265 uW | 33.8 nW | 70.01 % |

These efficiencies come from the schematic core. Row 2 of the specification is judged on the extracted core, which the regulation testbench at typical, 3.3 V and 5 uA gave as 69.11 % with VOUT at 1.3031 V. With the typical CLK power above, the same formula gives 68.86 % for it.
The CLK energy costs about 0.3 points at every corner.

## Running it

```
make ports
```

This runs `ports_tb` at typical, slow_cold and fast_hot through `benches/blocks/blocks.toml`, one simulation at a time, and prints `build/ports/spec/table.md`.
Each run takes about 60 to 67 s of ngspice analysis time. The testbench is not part of CI.
The VOUT mean is held to 1.24 to 1.36 V, so that the port figures are known to come from a regulating converter. The port figures and the efficiency are stretch rows with no limit, so they are printed and gate nothing.
