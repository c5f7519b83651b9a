/* written by tests/cases/make_added_cells.py: characterise.py's format cut to 3 x 3 tables, with made-up figures that are planes in slew and load */
library ("drt__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map ("VDD", 1.8000000000);
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VNB", 0.0000000000);
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("drt__fill_1") {
        area : 1.8768000000;
        cell_leakage_power : 0.0000000000;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
    }
    cell ("drt__tap_1") {
        area : 1.8768000000;
        cell_leakage_power : 0.0000000000;
        dont_touch : true;
        dont_use : true;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
    }
    cell ("drt__inv_1") {
        area : 5.6304000000;
        cell_leakage_power : 0.0025000000;
        leakage_power () {
            value : 0.0020000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "A";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
            fall_capacitance : 0.0015000000;
            max_transition : 0.2000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0120000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0200000000, 0.0515000000, 0.1005000000", \
                           "0.0275000000, 0.0590000000, 0.1080000000", \
                           "0.0485000000, 0.0800000000, 0.1290000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0160000000, 0.0412000000, 0.0804000000", \
                           "0.0220000000, 0.0472000000, 0.0864000000", \
                           "0.0388000000, 0.0640000000, 0.1032000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0345000000, 0.0975000000, 0.1955000000", \
                           "0.0470000000, 0.1100000000, 0.2080000000", \
                           "0.0820000000, 0.1450000000, 0.2430000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0276000000, 0.0780000000, 0.1564000000", \
                           "0.0376000000, 0.0880000000, 0.1664000000", \
                           "0.0656000000, 0.1160000000, 0.1944000000");
                }
            }
        }
    }
    cell ("drt__inv_2") {
        area : 5.6304000000;
        cell_leakage_power : 0.0025000000;
        leakage_power () {
            value : 0.0020000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "A";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
            fall_capacitance : 0.0015000000;
            max_transition : 0.2000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0120000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0173000000, 0.0344000000, 0.0610000000", \
                           "0.0243000000, 0.0414000000, 0.0680000000", \
                           "0.0439000000, 0.0610000000, 0.0876000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0138400000, 0.0275200000, 0.0488000000", \
                           "0.0194400000, 0.0331200000, 0.0544000000", \
                           "0.0351200000, 0.0488000000, 0.0700800000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0281500000, 0.0619000000, 0.1144000000", \
                           "0.0401500000, 0.0739000000, 0.1264000000", \
                           "0.0737500000, 0.1075000000, 0.1600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0225200000, 0.0495200000, 0.0915200000", \
                           "0.0321200000, 0.0591200000, 0.1011200000", \
                           "0.0590000000, 0.0860000000, 0.1280000000");
                }
            }
        }
    }
    cell ("drt__nor3b_1") {
        area : 16.8912000000;
        cell_leakage_power : 0.0035000000;
        leakage_power () {
            value : 0.0020000000;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0030000000;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0040000000;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0050000000;
            when : "!A&!B&C";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
            fall_capacitance : 0.0015000000;
            max_transition : 0.2000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("B") {
            capacitance : 0.0016000000;
            direction : "input";
            fall_capacitance : 0.0016000000;
            max_transition : 0.2000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0016000000;
        }
        pin ("C") {
            capacitance : 0.0017000000;
            direction : "input";
            fall_capacitance : 0.0017000000;
            max_transition : 0.2000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0017000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B|C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0031250000, 0.0033500000, 0.0037000000", \
                           "0.0036250000, 0.0038500000, 0.0042000000", \
                           "0.0050250000, 0.0052500000, 0.0056000000");
                }
                related_pin : "A";
                when : "!B&!C";
                sdf_cond : "!B&!C";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0041250000, 0.0043500000, 0.0047000000", \
                           "0.0046250000, 0.0048500000, 0.0052000000", \
                           "0.0060250000, 0.0062500000, 0.0066000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0041250000, 0.0043500000, 0.0047000000", \
                           "0.0046250000, 0.0048500000, 0.0052000000", \
                           "0.0060250000, 0.0062500000, 0.0066000000");
                }
                related_pin : "B";
                when : "!A&!C";
                sdf_cond : "!A&!C";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0051250000, 0.0053500000, 0.0057000000", \
                           "0.0056250000, 0.0058500000, 0.0062000000", \
                           "0.0070250000, 0.0072500000, 0.0076000000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0051250000, 0.0053500000, 0.0057000000", \
                           "0.0056250000, 0.0058500000, 0.0062000000", \
                           "0.0070250000, 0.0072500000, 0.0076000000");
                }
                related_pin : "C";
                when : "!A&!B";
                sdf_cond : "!A&!B";
            }
            max_capacitance : 0.0120000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0260000000, 0.0620000000, 0.1180000000", \
                           "0.0360000000, 0.0720000000, 0.1280000000", \
                           "0.0640000000, 0.1000000000, 0.1560000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0208000000, 0.0496000000, 0.0944000000", \
                           "0.0288000000, 0.0576000000, 0.1024000000", \
                           "0.0512000000, 0.0800000000, 0.1248000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0530000000, 0.1430000000, 0.2830000000", \
                           "0.0680000000, 0.1580000000, 0.2980000000", \
                           "0.1100000000, 0.2000000000, 0.3400000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0424000000, 0.1144000000, 0.2264000000", \
                           "0.0544000000, 0.1264000000, 0.2384000000", \
                           "0.0880000000, 0.1600000000, 0.2720000000");
                }
                when : "!B&!C";
                sdf_cond : "!B&!C";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0270000000, 0.0630000000, 0.1190000000", \
                           "0.0370000000, 0.0730000000, 0.1290000000", \
                           "0.0650000000, 0.1010000000, 0.1570000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0216000000, 0.0504000000, 0.0952000000", \
                           "0.0296000000, 0.0584000000, 0.1032000000", \
                           "0.0520000000, 0.0808000000, 0.1256000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0540000000, 0.1440000000, 0.2840000000", \
                           "0.0690000000, 0.1590000000, 0.2990000000", \
                           "0.1110000000, 0.2010000000, 0.3410000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0432000000, 0.1152000000, 0.2272000000", \
                           "0.0552000000, 0.1272000000, 0.2392000000", \
                           "0.0888000000, 0.1608000000, 0.2728000000");
                }
                when : "!A&!C";
                sdf_cond : "!A&!C";
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0280000000, 0.0640000000, 0.1200000000", \
                           "0.0380000000, 0.0740000000, 0.1300000000", \
                           "0.0660000000, 0.1020000000, 0.1580000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0224000000, 0.0512000000, 0.0960000000", \
                           "0.0304000000, 0.0592000000, 0.1040000000", \
                           "0.0528000000, 0.0816000000, 0.1264000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0550000000, 0.1450000000, 0.2850000000", \
                           "0.0700000000, 0.1600000000, 0.3000000000", \
                           "0.1120000000, 0.2020000000, 0.3420000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0050000000, 0.0120000000");
                    values("0.0440000000, 0.1160000000, 0.2280000000", \
                           "0.0560000000, 0.1280000000, 0.2400000000", \
                           "0.0896000000, 0.1616000000, 0.2736000000");
                }
                when : "!A&!B";
                sdf_cond : "!A&!B";
            }
        }
    }
    cell ("drt__tiehi_1") {
        area : 5.6304000000;
        cell_leakage_power : 0.0012000000;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
        }
    }
    cell ("drt__tielo_1") {
        area : 5.6304000000;
        cell_leakage_power : 0.0015000000;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            physical_connection : "device_layer";
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            physical_connection : "device_layer";
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
        }
    }
}
