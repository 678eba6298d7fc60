/* Tiny Liberty library for the estimate tests, with round numbers */
library ("tiny_tt_025C_1v00") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.0000000000;
    nom_temperature : 25.000000000;
    default_wire_load : "Tiny";
    wire_load("Tiny") {
      capacitance : 0.0001;
      slope : 10.0;
      fanout_length( 1, 5.0);
      fanout_length( 2, 10.0);
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    cell ("sky130_tiny__inv_1") {
        cell_leakage_power : 2.0000000000;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0010000000, 0.0010000000", \
                        "0.0010000000, 0.0010000000");
                }
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0010000000, 0.0020000000", \
                        "0.0030000000, 0.0040000000");
                }
            }
        }
    }
    cell ("sky130_tiny__dlclkp_1") {
        cell_leakage_power : 3.0000000000;
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") {
            capacitance : 0.0030000000;
            clock : "true";
            clock_gate_clock_pin : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0040000000, 0.0040000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0020000000, 0.0020000000");
                }
            }
        }
        pin ("GATE") {
            capacitance : 0.0010000000;
            clock_gate_enable_pin : "true";
            direction : "input";
        }
        pin ("GCLK") {
            clock_gate_out_pin : "true";
            direction : "output";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0030000000, 0.0030000000", \
                        "0.0030000000, 0.0030000000");
                }
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    index_2("0.0010000000, 0.0100000000");
                    values("0.0050000000, 0.0050000000", \
                        "0.0050000000, 0.0050000000");
                }
            }
        }
    }
    cell ("sky130_tiny__dfrtp_1") {
        cell_leakage_power : 4.0000000000;
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0040000000, 0.0080000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.1000000000, 1.0000000000");
                    values("0.0060000000, 0.0100000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
    cell ("sky130_tiny__buf_1") {
        cell_leakage_power : 1.0000000000;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
        }
    }
}
