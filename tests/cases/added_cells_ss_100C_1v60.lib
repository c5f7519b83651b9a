/* written by tests/cases/make_added_cells.py: characterise.py's format cut to 3 x 3 tables, with made-up figures that are planes in slew and load */
library ("drt__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map ("VDD", 1.6000000000);
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VNB", 0.0000000000);
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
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
        cell_leakage_power : 0.0042500000;
        leakage_power () {
            value : 0.0034000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0051000000;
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
            max_transition : 0.3000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0150000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0305000000, 0.0690000000, 0.1320000000", \
                           "0.0440000000, 0.0825000000, 0.1455000000", \
                           "0.0740000000, 0.1125000000, 0.1755000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0244000000, 0.0552000000, 0.1056000000", \
                           "0.0352000000, 0.0660000000, 0.1164000000", \
                           "0.0592000000, 0.0900000000, 0.1404000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0520000000, 0.1290000000, 0.2550000000", \
                           "0.0745000000, 0.1515000000, 0.2775000000", \
                           "0.1245000000, 0.2015000000, 0.3275000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0416000000, 0.1032000000, 0.2040000000", \
                           "0.0596000000, 0.1212000000, 0.2220000000", \
                           "0.0996000000, 0.1612000000, 0.2620000000");
                }
            }
        }
    }
    cell ("drt__inv_2") {
        area : 5.6304000000;
        cell_leakage_power : 0.0042500000;
        leakage_power () {
            value : 0.0034000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0051000000;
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
            max_transition : 0.3000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                related_pin : "A";
            }
            max_capacitance : 0.0150000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0271000000, 0.0480000000, 0.0822000000", \
                           "0.0397000000, 0.0606000000, 0.0948000000", \
                           "0.0677000000, 0.0886000000, 0.1228000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0216800000, 0.0384000000, 0.0657600000", \
                           "0.0317600000, 0.0484800000, 0.0758400000", \
                           "0.0541600000, 0.0708800000, 0.0982400000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0435500000, 0.0848000000, 0.1523000000", \
                           "0.0651500000, 0.1064000000, 0.1739000000", \
                           "0.1131500000, 0.1544000000, 0.2219000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0348400000, 0.0678400000, 0.1218400000", \
                           "0.0521200000, 0.0851200000, 0.1391200000", \
                           "0.0905200000, 0.1235200000, 0.1775200000");
                }
            }
        }
    }
    cell ("drt__nor3b_1") {
        area : 16.8912000000;
        cell_leakage_power : 0.0059500000;
        leakage_power () {
            value : 0.0034000000;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 0.0051000000;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 0.0068000000;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 0.0085000000;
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
            max_transition : 0.3000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0015000000;
        }
        pin ("B") {
            capacitance : 0.0016000000;
            direction : "input";
            fall_capacitance : 0.0016000000;
            max_transition : 0.3000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0016000000;
        }
        pin ("C") {
            capacitance : 0.0017000000;
            direction : "input";
            fall_capacitance : 0.0017000000;
            max_transition : 0.3000000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            rise_capacitance : 0.0017000000;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B|C)";
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0038250000, 0.0041000000, 0.0045500000", \
                           "0.0047250000, 0.0050000000, 0.0054500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000");
                }
                related_pin : "A";
                when : "!B&!C";
                sdf_cond : "!B&!C";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0048250000, 0.0051000000, 0.0055500000", \
                           "0.0057250000, 0.0060000000, 0.0064500000", \
                           "0.0077250000, 0.0080000000, 0.0084500000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0048250000, 0.0051000000, 0.0055500000", \
                           "0.0057250000, 0.0060000000, 0.0064500000", \
                           "0.0077250000, 0.0080000000, 0.0084500000");
                }
                related_pin : "B";
                when : "!A&!C";
                sdf_cond : "!A&!C";
            }
            internal_power () {
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0058250000, 0.0061000000, 0.0065500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000", \
                           "0.0087250000, 0.0090000000, 0.0094500000");
                }
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0058250000, 0.0061000000, 0.0065500000", \
                           "0.0067250000, 0.0070000000, 0.0074500000", \
                           "0.0087250000, 0.0090000000, 0.0094500000");
                }
                related_pin : "C";
                when : "!A&!B";
                sdf_cond : "!A&!B";
            }
            max_capacitance : 0.0150000000;
            related_ground_pin : "VSS";
            related_power_pin : "VDD";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0400000000, 0.0840000000, 0.1560000000", \
                           "0.0580000000, 0.1020000000, 0.1740000000", \
                           "0.0980000000, 0.1420000000, 0.2140000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0320000000, 0.0672000000, 0.1248000000", \
                           "0.0464000000, 0.0816000000, 0.1392000000", \
                           "0.0784000000, 0.1136000000, 0.1712000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0810000000, 0.1910000000, 0.3710000000", \
                           "0.1080000000, 0.2180000000, 0.3980000000", \
                           "0.1680000000, 0.2780000000, 0.4580000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0648000000, 0.1528000000, 0.2968000000", \
                           "0.0864000000, 0.1744000000, 0.3184000000", \
                           "0.1344000000, 0.2224000000, 0.3664000000");
                }
                when : "!B&!C";
                sdf_cond : "!B&!C";
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0410000000, 0.0850000000, 0.1570000000", \
                           "0.0590000000, 0.1030000000, 0.1750000000", \
                           "0.0990000000, 0.1430000000, 0.2150000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0328000000, 0.0680000000, 0.1256000000", \
                           "0.0472000000, 0.0824000000, 0.1400000000", \
                           "0.0792000000, 0.1144000000, 0.1720000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0820000000, 0.1920000000, 0.3720000000", \
                           "0.1090000000, 0.2190000000, 0.3990000000", \
                           "0.1690000000, 0.2790000000, 0.4590000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0656000000, 0.1536000000, 0.2976000000", \
                           "0.0872000000, 0.1752000000, 0.3192000000", \
                           "0.1352000000, 0.2232000000, 0.3672000000");
                }
                when : "!A&!C";
                sdf_cond : "!A&!C";
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0420000000, 0.0860000000, 0.1580000000", \
                           "0.0600000000, 0.1040000000, 0.1760000000", \
                           "0.1000000000, 0.1440000000, 0.2160000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0336000000, 0.0688000000, 0.1264000000", \
                           "0.0480000000, 0.0832000000, 0.1408000000", \
                           "0.0800000000, 0.1152000000, 0.1728000000");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0830000000, 0.1930000000, 0.3730000000", \
                           "0.1100000000, 0.2200000000, 0.4000000000", \
                           "0.1700000000, 0.2800000000, 0.4600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.1000000000, 0.3000000000");
                    index_2("0.0005000000, 0.0060000000, 0.0150000000");
                    values("0.0664000000, 0.1544000000, 0.2984000000", \
                           "0.0880000000, 0.1760000000, 0.3200000000", \
                           "0.1360000000, 0.2240000000, 0.3680000000");
                }
                when : "!A&!B";
                sdf_cond : "!A&!B";
            }
        }
    }
    cell ("drt__tiehi_1") {
        area : 5.6304000000;
        cell_leakage_power : 0.0020400000;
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
        cell_leakage_power : 0.0025500000;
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
