/* Test input written for the mapping tests. Table values are made up. */
library ("eccap_test_nand2_dont_use") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1.0000000000, "pf");
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "tt_025C_1v80";
    lu_table_template ("delay_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.0005, 0.005, 0.05");
    }

    cell ("sky130_fd_sc_hd__clkinv_4") {
        area : 7.5;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0058;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0160, 0.0246, 0.1101", "0.0440, 0.0525, 0.1380", "0.1679, 0.1765, 0.2620");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0126, 0.0180, 0.0720", "0.0342, 0.0396, 0.0936", "0.1302, 0.1356, 0.1896");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0110, 0.0290, 0.2085", "0.0272, 0.0451, 0.2247", "0.0992, 0.1172, 0.2967");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0087, 0.0195, 0.1275", "0.0222, 0.0330, 0.1410", "0.0822, 0.0930, 0.2010");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.8;
        dont_use : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0277, 0.0596, 0.3791", "0.0556, 0.0875, 0.4070", "0.1795, 0.2115, 0.5310");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0215, 0.0422, 0.2492", "0.0431, 0.0638, 0.2708", "0.1391, 0.1598, 0.3668");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0219, 0.0890, 0.7599", "0.0381, 0.1052, 0.7761", "0.1101, 0.1772, 0.8481");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0166, 0.0580, 0.4720", "0.0301, 0.0715, 0.4855", "0.0901, 0.1315, 0.5455");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0296, 0.0641, 0.4092", "0.0575, 0.0920, 0.4371", "0.1815, 0.2160, 0.5611");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0230, 0.0454, 0.2689", "0.0446, 0.0670, 0.2905", "0.1406, 0.1630, 0.3865");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0235, 0.0959, 0.8205", "0.0397, 0.1121, 0.8367", "0.1117, 0.1841, 0.9087");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0178, 0.0625, 0.5096", "0.0313, 0.0760, 0.5231", "0.0913, 0.1360, 0.5831");
                }
            }
        }
    }

    cell ("sky130_fd_sc_hd__nand3_1") {
        area : 5.1;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0020;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0022;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B) | (!C)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0338, 0.0671, 0.4001", "0.0617, 0.0950, 0.4280", "0.1857, 0.2190, 0.5520");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0272, 0.0555, 0.3390", "0.0488, 0.0771, 0.3606", "0.1447, 0.1731, 0.4566");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0258, 0.0957, 0.7950", "0.0420, 0.1119, 0.8112", "0.1140, 0.1839, 0.8832");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0213, 0.0780, 0.6450", "0.0348, 0.0915, 0.6585", "0.0948, 0.1515, 0.7185");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0363, 0.0722, 0.4319", "0.0642, 0.1001, 0.4598", "0.1882, 0.2241, 0.5838");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0291, 0.0597, 0.3659", "0.0507, 0.0813, 0.3875", "0.1467, 0.1773, 0.4835");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0277, 0.1032, 0.8585", "0.0439, 0.1194, 0.8747", "0.1159, 0.1914, 0.9467");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0229, 0.0841, 0.6965", "0.0364, 0.0976, 0.7100", "0.0964, 0.1576, 0.7700");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_3x3") {
                    values ("0.0387, 0.0773, 0.4636", "0.0666, 0.1052, 0.4915", "0.1906, 0.2292, 0.6155");
                }
                cell_fall ("delay_3x3") {
                    values ("0.0311, 0.0640, 0.3929", "0.0527, 0.0856, 0.4145", "0.1487, 0.1816, 0.5105");
                }
                rise_transition ("delay_3x3") {
                    values ("0.0296, 0.1107, 0.9219", "0.0458, 0.1269, 0.9381", "0.1178, 0.1989, 1.0101");
                }
                fall_transition ("delay_3x3") {
                    values ("0.0245, 0.0902, 0.7480", "0.0380, 0.1037, 0.7615", "0.0980, 0.1637, 0.8215");
                }
            }
        }
    }
}
