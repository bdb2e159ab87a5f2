/* Delay tables for the efslice cells that the Verilog tests build. Rise and fall differ, and so
   do neighbouring load columns, by more than a picosecond at 0.05 ns input transition. */
library (case_efslice_tt) {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;

    lu_table_template (delay_3x7) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.02, 0.04, 0.08");
        index_2 ("0.0005, 0.0016, 0.0052, 0.0168, 0.0541, 0.1746, 0.5631");
    }

    cell ("efslice__inv_4") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            capacitance : 0.0090;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0121, 0.0146, 0.0222, 0.0447, 0.1133, 0.3320, 1.0433", \
                            "0.0176, 0.0199, 0.0271, 0.0497, 0.1185, 0.3407, 1.0425", \
                            "0.0294, 0.0326, 0.0406, 0.0620, 0.1312, 0.3514, 1.0564");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0088, 0.0100, 0.0135, 0.0238, 0.0557, 0.1598, 0.4878", \
                            "0.0125, 0.0140, 0.0179, 0.0284, 0.0603, 0.1632, 0.4923", \
                            "0.0167, 0.0191, 0.0253, 0.0392, 0.0715, 0.1739, 0.5057");
                }
            }
        }
    }

    cell ("efslice__nand3_2") {
        area : 7.5072;
        pin ("A") {
            direction : "input";
            capacitance : 0.0044;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0046;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0047;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B&C))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0162, 0.0214, 0.0371, 0.0842, 0.2261, 0.6843, 2.1571", \
                            "0.0221, 0.0271, 0.0425, 0.0897, 0.2318, 0.6905, 2.1632", \
                            "0.0349, 0.0405, 0.0558, 0.1027, 0.2449, 0.7031, 2.1760");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0231, 0.0265, 0.0347, 0.0571, 0.1228, 0.3330, 1.0093", \
                            "0.0285, 0.0321, 0.0406, 0.0632, 0.1291, 0.3392, 1.0158", \
                            "0.0386, 0.0433, 0.0532, 0.0768, 0.1430, 0.3531, 1.0296");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0175, 0.0227, 0.0384, 0.0856, 0.2274, 0.6857, 2.1586", \
                            "0.0238, 0.0289, 0.0442, 0.0915, 0.2336, 0.6921, 2.1650", \
                            "0.0371, 0.0426, 0.0580, 0.1049, 0.2472, 0.7055, 2.1783");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0262, 0.0296, 0.0379, 0.0604, 0.1261, 0.3362, 1.0127", \
                            "0.0319, 0.0354, 0.0440, 0.0667, 0.1325, 0.3427, 1.0193", \
                            "0.0425, 0.0471, 0.0570, 0.0806, 0.1469, 0.3570, 1.0334");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0184, 0.0236, 0.0394, 0.0866, 0.2283, 0.6868, 2.1594", \
                            "0.0250, 0.0301, 0.0455, 0.0928, 0.2348, 0.6932, 2.1661", \
                            "0.0389, 0.0444, 0.0598, 0.1067, 0.2490, 0.7072, 2.1800");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0289, 0.0323, 0.0407, 0.0632, 0.1288, 0.3390, 1.0154", \
                            "0.0348, 0.0384, 0.0470, 0.0697, 0.1355, 0.3457, 1.0222", \
                            "0.0459, 0.0504, 0.0603, 0.0840, 0.1502, 0.3603, 1.0366");
                }
            }
        }
    }

    cell ("efslice__nor2_2") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0044;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A|B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0301, 0.0392, 0.0669, 0.1512, 0.4083, 1.2378, 3.9055", \
                            "0.0363, 0.0453, 0.0731, 0.1575, 0.4144, 1.2440, 3.9117", \
                            "0.0498, 0.0588, 0.0863, 0.1705, 0.4276, 1.2571, 3.9249");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0104, 0.0121, 0.0163, 0.0282, 0.0630, 0.1742, 0.5326", \
                            "0.0144, 0.0163, 0.0210, 0.0330, 0.0679, 0.1791, 0.5374", \
                            "0.0199, 0.0225, 0.0288, 0.0429, 0.0781, 0.1893, 0.5475");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0262, 0.0352, 0.0628, 0.1470, 0.4041, 1.2336, 3.9011", \
                            "0.0331, 0.0420, 0.0697, 0.1540, 0.4109, 1.2405, 3.9081", \
                            "0.0475, 0.0566, 0.0840, 0.1681, 0.4252, 1.2547, 3.9224");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0097, 0.0114, 0.0156, 0.0275, 0.0623, 0.1735, 0.5319", \
                            "0.0135, 0.0154, 0.0201, 0.0321, 0.0670, 0.1782, 0.5365", \
                            "0.0188, 0.0214, 0.0277, 0.0418, 0.0770, 0.1882, 0.5464");
                }
            }
        }
    }

    cell ("efslice__a21oai_2") {
        area : 10.0096;
        pin ("A1") {
            direction : "input";
            capacitance : 0.0046;
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0043;
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0044;
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0048;
        }
        pin ("Y") {
            direction : "output";
            function : "(!((A1|(B1&B2))&C1))";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0278, 0.0365, 0.0631, 0.1441, 0.3914, 1.1889, 3.7537", \
                            "0.0340, 0.0426, 0.0693, 0.1503, 0.3975, 1.1951, 3.7598", \
                            "0.0471, 0.0559, 0.0824, 0.1633, 0.4105, 1.2080, 3.7727");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0196, 0.0224, 0.0296, 0.0493, 0.1076, 0.2941, 0.8952", \
                            "0.0248, 0.0278, 0.0352, 0.0551, 0.1135, 0.3000, 0.9011", \
                            "0.0336, 0.0372, 0.0457, 0.0665, 0.1250, 0.3115, 0.9126");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0357, 0.0445, 0.0711, 0.1521, 0.3994, 1.1969, 3.7617", \
                            "0.0429, 0.0516, 0.0782, 0.1592, 0.4064, 1.2040, 3.7687", \
                            "0.0576, 0.0665, 0.0930, 0.1739, 0.4211, 1.2187, 3.7834");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0243, 0.0272, 0.0346, 0.0545, 0.1130, 0.2996, 0.9007", \
                            "0.0300, 0.0330, 0.0405, 0.0605, 0.1191, 0.3057, 0.9068", \
                            "0.0398, 0.0434, 0.0520, 0.0730, 0.1316, 0.3182, 0.9193");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0383, 0.0471, 0.0737, 0.1547, 0.4020, 1.1995, 3.7643", \
                            "0.0458, 0.0545, 0.0811, 0.1621, 0.4093, 1.2069, 3.7716", \
                            "0.0610, 0.0698, 0.0963, 0.1772, 0.4244, 1.2220, 3.7867");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0268, 0.0297, 0.0371, 0.0571, 0.1156, 0.3022, 0.9033", \
                            "0.0327, 0.0357, 0.0433, 0.0633, 0.1219, 0.3085, 0.9096", \
                            "0.0429, 0.0465, 0.0551, 0.0761, 0.1347, 0.3213, 0.9224");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                cell_rise ("delay_3x7") {
                    values ("0.0214, 0.0301, 0.0567, 0.1377, 0.3850, 1.1825, 3.7473", \
                            "0.0271, 0.0357, 0.0624, 0.1434, 0.3906, 1.1882, 3.7529", \
                            "0.0392, 0.0480, 0.0745, 0.1554, 0.4026, 1.2001, 3.7648");
                }
                cell_fall ("delay_3x7") {
                    values ("0.0221, 0.0250, 0.0323, 0.0521, 0.1105, 0.2970, 0.8981", \
                            "0.0279, 0.0309, 0.0384, 0.0583, 0.1168, 0.3033, 0.9044", \
                            "0.0377, 0.0413, 0.0499, 0.0708, 0.1293, 0.3158, 0.9169");
                }
            }
        }
    }
}
