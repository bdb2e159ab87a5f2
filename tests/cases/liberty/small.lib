/* Two small cells with tables of 3 x 4, quoted and unquoted names, comments and
   continued lines */
library (case_small) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.80;

    lu_table_template (delay_3x4) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.05, 0.25");
        index_2 ("0.001, 0.004, 0.016, 0.064");
    }
    power_lut_template ("power_3x4") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.05, 0.25");
        index_2 ("0.001, 0.004, 0.016, 0.064");
    }

    cell ("case_nand2") {
        leakage_power () {
            value : 0.0011;
            when : "!A&!B";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0052;
        }
        area : 4.5;
        cell_leakage_power : 0.0030;
        pin (A) {
            direction : input;
            capacitance : 0.0020;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0022;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            max_capacitance : 0.064;
            /* A: values rise with both transition and load */
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : combinational;
                cell_rise ("delay_3x4") {
                    values ("0.020, 0.030, 0.060, 0.180", \
                            "0.040, 0.052, 0.085, 0.210", \
                            "0.100, 0.115, 0.160, 0.300");
                }
                rise_transition ("delay_3x4") {
                    values ("0.010, 0.022, 0.070, 0.260", \
                            "0.018, 0.028, 0.074, 0.262", \
                            "0.060, 0.068, 0.100, 0.270");
                }
                cell_fall ("delay_3x4") {
                    index_1 ("0.02, 0.10, 0.50");
                    index_2 ("0.002, 0.008, 0.032, 0.128");
                    values ("0.015, 0.022, 0.045, 0.130", \
                            "0.030, 0.040, 0.066, 0.155", \
                            "0.070, 0.085, 0.120, 0.230");
                }
                fall_transition ("delay_3x4") {
                    values ("0.008, 0.016, 0.048, 0.180", \
                            "0.014, 0.020, 0.050, 0.181", \
                            "0.045, 0.050, 0.072, 0.190");
                }
            }
            /* B: values fall along both axes, the other order */
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x4") {
                    values ("0.300, 0.160, 0.115, 0.100", \
                            "0.210, 0.085, 0.052, 0.040", \
                            "0.180, 0.060, 0.030, 0.020");
                }
                cell_fall ("delay_3x4") {
                    values ("0.230, 0.120, 0.085, 0.070", "0.155, 0.066, 0.040, 0.030", "0.130, 0.045, 0.022, 0.015");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("power_3x4") {
                    values ("0.0040, 0.0042, 0.0047, 0.0060", \
                            "0.0041, 0.0043, 0.0048, 0.0061", \
                            "0.0049, 0.0050, 0.0054, 0.0066");
                }
                fall_power ("power_3x4") {
                    values ("-0.0010, -0.0012, -0.0020, -0.0051", \
                            "-0.0011, -0.0013, -0.0021, -0.0052", \
                            "-0.0006, -0.0009, -0.0018, -0.0050");
                }
            }
        }
    }

    cell (case_inv) {
        area : 2.25;
        cell_leakage_power : 0.0012;
        pin (A) {
            direction : input;
            capacitance : 0.0018;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : A;
                timing_sense : negative_unate;
                cell_rise (delay_3x4) {
                    values ("0.012, 0.020, 0.045, 0.140", \
                            "0.028, 0.037, 0.064, 0.165", \
                            "0.075, 0.088, 0.125, 0.240");
                }
            }
        }
    }
}
