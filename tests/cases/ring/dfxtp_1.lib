library ("reflop_dfxtp_1_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        cell_leakage_power : 0.2;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            clock : "true";
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.002;
            internal_power () {
                rise_power (scalar) {
                    values("0.0030");
                }
                fall_power (scalar) {
                    values("0.0020");
                }
            }
        }
        pin ("D") {
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0015;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.300, 0.340", \
                           "0.320, 0.370");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.040, 0.080", \
                           "0.045, 0.090");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.280, 0.310", \
                           "0.300, 0.340");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.030, 0.060", \
                           "0.034, 0.066");
                }
            }
        }
    }
}
