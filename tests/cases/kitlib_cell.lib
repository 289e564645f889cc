library ("kitlib_cell") {
    define(def_sim_opt,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ps";
    voltage_unit : "1V";
    capacitive_load_unit(1, "ff");
    default_max_transition : 1500.0;
    default_wire_load_mode : top;
    operating_conditions ("ss_n40C_1v62") {
        voltage : 1.62;
        temperature : -40.0;
    }
    wire_load("Small") {
        capacitance : 0.0142;
        resistance : 0.0745;
        fanout_length( 1, 23.2746);
        fanout_length( 2, 32.1136);
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    voltage_map("VPWR", 1.62);
    voltage_map("VGND", 0.0);
    input_threshold_pct_fall : 55.0;
    input_threshold_pct_rise : 45.0;
    nom_temperature : -40.0;
    nom_voltage : 1.62;
    output_threshold_pct_fall : 52.0;
    output_threshold_pct_rise : 48.0;
    slew_derate_from_library : 0.6;
    slew_lower_threshold_pct_fall : 25.0;
    slew_lower_threshold_pct_rise : 30.0;
    slew_upper_threshold_pct_fall : 75.0;
    slew_upper_threshold_pct_rise : 70.0;


    /* time in ps, loads in fF, so the reader's units show in every value */
    cell ("nokit_cell") {
        area : 3.75;
        pin ("A") {
            direction : "input";
            capacitance : 2.0;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_2_2") {
                    index_1("10.0, 100.0, 1500.0");
                    index_2("0.5, 5.0");
                    values("11.0, 21.0", \
                           "12.0, 22.0", \
                           "13.0, 23.0");
                }
                cell_rise ("del_1_2_2") {
                    index_1("10.0, 100.0, 1500.0");
                    index_2("0.5, 6.0");
                    values("31.0, 41.0", \
                           "32.0, 42.0", \
                           "33.0, 43.0");
                }
                fall_transition ("del_1_2_2") {
                    index_1("10.0, 100.0, 1500.0");
                    index_2("0.5, 5.0");
                    values("5.0, 9.0", \
                           "6.0, 10.0", \
                           "7.0, 11.0");
                }
            }
        }
    }
}
