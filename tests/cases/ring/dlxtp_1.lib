library ("reflop_dlxtp_1_tt_025C_1v80") {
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
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0;
        cell_leakage_power : 0.15;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.003;
        }
        pin ("GATE") {
            clock : "true";
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            capacitance : 0.0018;
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.250, 0.290", \
                           "0.270, 0.320");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.035, 0.075", \
                           "0.042, 0.085");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.200, 0.230", \
                           "0.215, 0.255");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.025, 0.055", \
                           "0.031, 0.063");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.220, 0.260", \
                           "0.240, 0.285");
                }
                rise_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.038, 0.078", \
                           "0.044, 0.088");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.190, 0.220", \
                           "0.205, 0.240");
                }
                fall_transition ("delay_2x2") {
                    index_1("0.01, 0.1");
                    index_2("0.002, 0.01");
                    values("0.027, 0.057", \
                           "0.032, 0.066");
                }
            }
        }
    }
}
