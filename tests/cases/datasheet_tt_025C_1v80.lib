library ("drt__tt_025C_1v80") {
    /* the project's Liberty format cut to 3 x 3 tables, with made-up figures */
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.0000000000;
    input_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("drt__tap_1") {
        area : 1.8768000000;
        cell_leakage_power : 0.0004000000;
        pg_pin ("VDD") {
            pg_type : "primary_power";
            voltage_name : "VDD";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
            voltage_name : "VSS";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
    }
    cell ("drt__nor2b_1") {
        area : 9.3840000000;
        cell_leakage_power : 0.0030000000;
        leakage_power () {
            value : 0.0042000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0023000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0025000000;
            when : "!A&B";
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
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021000000;
            rise_capacitance : 0.0022000000;
            fall_capacitance : 0.0020000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0021200000;
            rise_capacitance : 0.0022100000;
            fall_capacitance : 0.0020300000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            max_capacitance : 0.0100000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B";
                sdf_cond : "!B";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0300000000, 0.0600000000, 0.1200000000", \
                        "0.0500000000, 0.0900000000, 0.1700000000", \
                        "0.1100000000, 0.1600000000, 0.2600000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0250000000, 0.0700000000, 0.1600000000", \
                        "0.0400000000, 0.0850000000, 0.1800000000", \
                        "0.0950000000, 0.1400000000, 0.2400000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0200000000, 0.0450000000, 0.0900000000", \
                        "0.0350000000, 0.0650000000, 0.1150000000", \
                        "0.0800000000, 0.1150000000, 0.1900000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0150000000, 0.0400000000, 0.0950000000", \
                        "0.0300000000, 0.0550000000, 0.1100000000", \
                        "0.0700000000, 0.1000000000, 0.1700000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "!A";
                sdf_cond : "!A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0310000000, 0.0620000000, 0.1230000000", \
                        "0.0520000000, 0.0930000000, 0.1740000000", \
                        "0.1130000000, 0.1640000000, 0.2650000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0250000000, 0.0700000000, 0.1600000000", \
                        "0.0400000000, 0.0850000000, 0.1800000000", \
                        "0.0950000000, 0.1400000000, 0.2400000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0210000000, 0.0460000000, 0.0920000000", \
                        "0.0360000000, 0.0670000000, 0.1180000000", \
                        "0.0820000000, 0.1180000000, 0.1940000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0150000000, 0.0400000000, 0.0950000000", \
                        "0.0300000000, 0.0550000000, 0.1100000000", \
                        "0.0700000000, 0.1000000000, 0.1700000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0061000000, 0.0064000000, 0.0070000000", \
                        "0.0059000000, 0.0063000000, 0.0068000000", \
                        "0.0066000000, 0.0069000000, 0.0075000000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0021000000, 0.0017000000, 0.0009000000", \
                        "0.0023000000, 0.0018000000, 0.0010000000", \
                        "0.0031000000, 0.0026000000, 0.0016000000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0061610000, 0.0064640000, 0.0070700000", \
                        "0.0059590000, 0.0063630000, 0.0068680000", \
                        "0.0066660000, 0.0069690000, 0.0075750000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0021420000, 0.0017340000, 0.0009180000", \
                        "0.0023460000, 0.0018360000, 0.0010200000", \
                        "0.0031620000, 0.0026520000, 0.0016320000");
                }
            }
        }
    }
    cell ("drt__c2_1") {
        area : 16.8912000000;
        cell_leakage_power : 0.0070000000;
        leakage_power () {
            value : 0.0061000000;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 0.0083000000;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 0.0079000000;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 0.0052000000;
            when : "A&B&Y";
        }
        leakage_power () {
            value : 0.0074000000;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 0.0071000000;
            when : "!A&B&Y";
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
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     L H : - : N, \
                     H L : - : N, \
                     H H : - : H";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0030000000;
            rise_capacitance : 0.0031000000;
            fall_capacitance : 0.0029000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!B";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0040000000, 0.0042000000, 0.0047000000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0011000000, 0.0012000000, 0.0014000000");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0030100000;
            rise_capacitance : 0.0031200000;
            fall_capacitance : 0.0029100000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!A";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0041000000, 0.0043000000, 0.0048000000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0012000000, 0.0013000000, 0.0015000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            internal_node : "IQ";
            max_capacitance : 0.0100000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B";
                sdf_cond : "B";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0900000000, 0.1300000000, 0.2100000000", \
                        "0.1050000000, 0.1500000000, 0.2350000000", \
                        "0.1600000000, 0.2100000000, 0.3000000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0250000000, 0.0700000000, 0.1600000000", \
                        "0.0400000000, 0.0850000000, 0.1800000000", \
                        "0.0950000000, 0.1400000000, 0.2400000000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                sdf_cond : "!B";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0800000000, 0.1150000000, 0.1900000000", \
                        "0.0950000000, 0.1350000000, 0.2150000000", \
                        "0.1500000000, 0.1950000000, 0.2800000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0150000000, 0.0400000000, 0.0950000000", \
                        "0.0300000000, 0.0550000000, 0.1100000000", \
                        "0.0700000000, 0.1000000000, 0.1700000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
                sdf_cond : "A";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0909000000, 0.1313000000, 0.2121000000", \
                        "0.1060500000, 0.1515000000, 0.2373500000", \
                        "0.1616000000, 0.2121000000, 0.3030000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0250000000, 0.0700000000, 0.1600000000", \
                        "0.0400000000, 0.0850000000, 0.1800000000", \
                        "0.0950000000, 0.1400000000, 0.2400000000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                sdf_cond : "!A";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0808000000, 0.1161500000, 0.1919000000", \
                        "0.0959500000, 0.1363500000, 0.2171500000", \
                        "0.1515000000, 0.1969500000, 0.2828000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0150000000, 0.0400000000, 0.0950000000", \
                        "0.0300000000, 0.0550000000, 0.1100000000", \
                        "0.0700000000, 0.1000000000, 0.1700000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0120000000, 0.0126000000, 0.0135000000", \
                        "0.0118000000, 0.0124000000, 0.0133000000", \
                        "0.0127000000, 0.0131000000, 0.0140000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0080000000, 0.0076000000, 0.0068000000", \
                        "0.0082000000, 0.0077000000, 0.0070000000", \
                        "0.0090000000, 0.0085000000, 0.0076000000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0121000000, 0.0127000000, 0.0136000000", \
                        "0.0119000000, 0.0125000000, 0.0134000000", \
                        "0.0128000000, 0.0132000000, 0.0141000000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0081000000, 0.0077000000, 0.0069000000", \
                        "0.0083000000, 0.0078000000, 0.0071000000", \
                        "0.0091000000, 0.0086000000, 0.0077000000");
                }
            }
        }
    }
}
