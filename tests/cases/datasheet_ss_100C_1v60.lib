library ("drt__ss_100C_1v60") {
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 100.0000000000;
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
        cell_leakage_power : 0.3600000000;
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
        cell_leakage_power : 2.7000000000;
        leakage_power () {
            value : 3.7800000000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2.0700000000;
            when : "A&!B";
        }
        leakage_power () {
            value : 2.2500000000;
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
            capacitance : 0.0035700000;
            rise_capacitance : 0.0037400000;
            fall_capacitance : 0.0034000000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0036040000;
            rise_capacitance : 0.0037570000;
            fall_capacitance : 0.0034510000;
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
                    values("0.0510000000, 0.1020000000, 0.2040000000", \
                        "0.0850000000, 0.1530000000, 0.2890000000", \
                        "0.1870000000, 0.2720000000, 0.4420000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0425000000, 0.1190000000, 0.2720000000", \
                        "0.0680000000, 0.1445000000, 0.3060000000", \
                        "0.1615000000, 0.2380000000, 0.4080000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0340000000, 0.0765000000, 0.1530000000", \
                        "0.0595000000, 0.1105000000, 0.1955000000", \
                        "0.1360000000, 0.1955000000, 0.3230000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0255000000, 0.0680000000, 0.1615000000", \
                        "0.0510000000, 0.0935000000, 0.1870000000", \
                        "0.1190000000, 0.1700000000, 0.2890000000");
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
                    values("0.0527000000, 0.1054000000, 0.2091000000", \
                        "0.0884000000, 0.1581000000, 0.2958000000", \
                        "0.1921000000, 0.2788000000, 0.4505000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0425000000, 0.1190000000, 0.2720000000", \
                        "0.0680000000, 0.1445000000, 0.3060000000", \
                        "0.1615000000, 0.2380000000, 0.4080000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0357000000, 0.0782000000, 0.1564000000", \
                        "0.0612000000, 0.1139000000, 0.2006000000", \
                        "0.1394000000, 0.2006000000, 0.3298000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0255000000, 0.0680000000, 0.1615000000", \
                        "0.0510000000, 0.0935000000, 0.1870000000", \
                        "0.1190000000, 0.1700000000, 0.2890000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0103700000, 0.0108800000, 0.0119000000", \
                        "0.0100300000, 0.0107100000, 0.0115600000", \
                        "0.0112200000, 0.0117300000, 0.0127500000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0035700000, 0.0028900000, 0.0015300000", \
                        "0.0039100000, 0.0030600000, 0.0017000000", \
                        "0.0052700000, 0.0044200000, 0.0027200000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0178052900, 0.0186809600, 0.0204323000", \
                        "0.0172215100, 0.0183890700, 0.0198485200", \
                        "0.0192647400, 0.0201404100, 0.0218917500");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0061903800, 0.0050112600, 0.0026530200", \
                        "0.0067799400, 0.0053060400, 0.0029478000", \
                        "0.0091381800, 0.0076642800, 0.0047164800");
                }
            }
        }
    }
    cell ("drt__c2_1") {
        area : 16.8912000000;
        cell_leakage_power : 6.3000000000;
        leakage_power () {
            value : 5.4900000000;
            when : "!A&!B&!Y";
        }
        leakage_power () {
            value : 7.4700000000;
            when : "A&!B&!Y";
        }
        leakage_power () {
            value : 7.1100000000;
            when : "!A&B&!Y";
        }
        leakage_power () {
            value : 4.6800000000;
            when : "A&B&Y";
        }
        leakage_power () {
            value : 6.6600000000;
            when : "A&!B&Y";
        }
        leakage_power () {
            value : 6.3900000000;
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
            capacitance : 0.0051000000;
            rise_capacitance : 0.0052700000;
            fall_capacitance : 0.0049300000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!B";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0068000000, 0.0071400000, 0.0079900000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0018700000, 0.0020400000, 0.0023800000");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0051170000;
            rise_capacitance : 0.0053040000;
            fall_capacitance : 0.0049470000;
            related_power_pin : "VDD";
            related_ground_pin : "VSS";
            internal_power () {
                when : "!A";
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0069700000, 0.0073100000, 0.0081600000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    values("0.0020400000, 0.0022100000, 0.0025500000");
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
                    values("0.1530000000, 0.2210000000, 0.3570000000", \
                        "0.1785000000, 0.2550000000, 0.3995000000", \
                        "0.2720000000, 0.3570000000, 0.5100000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0425000000, 0.1190000000, 0.2720000000", \
                        "0.0680000000, 0.1445000000, 0.3060000000", \
                        "0.1615000000, 0.2380000000, 0.4080000000");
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
                    values("0.1360000000, 0.1955000000, 0.3230000000", \
                        "0.1615000000, 0.2295000000, 0.3655000000", \
                        "0.2550000000, 0.3315000000, 0.4760000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0255000000, 0.0680000000, 0.1615000000", \
                        "0.0510000000, 0.0935000000, 0.1870000000", \
                        "0.1190000000, 0.1700000000, 0.2890000000");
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
                    values("0.2627010000, 0.3794570000, 0.6129690000", \
                        "0.3064845000, 0.4378350000, 0.6859415000", \
                        "0.4670240000, 0.6129690000, 0.8756700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0425000000, 0.1190000000, 0.2720000000", \
                        "0.0680000000, 0.1445000000, 0.3060000000", \
                        "0.1615000000, 0.2380000000, 0.4080000000");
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
                    values("0.2335120000, 0.3356735000, 0.5545910000", \
                        "0.2772955000, 0.3940515000, 0.6275635000", \
                        "0.4378350000, 0.5691855000, 0.8172920000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0255000000, 0.0680000000, 0.1615000000", \
                        "0.0510000000, 0.0935000000, 0.1870000000", \
                        "0.1190000000, 0.1700000000, 0.2890000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0204000000, 0.0214200000, 0.0229500000", \
                        "0.0200600000, 0.0210800000, 0.0226100000", \
                        "0.0215900000, 0.0222700000, 0.0238000000");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "!B";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0136000000, 0.0129200000, 0.0115600000", \
                        "0.0139400000, 0.0130900000, 0.0119000000", \
                        "0.0153000000, 0.0144500000, 0.0129200000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0205700000, 0.0215900000, 0.0231200000", \
                        "0.0202300000, 0.0212500000, 0.0227800000", \
                        "0.0217600000, 0.0224400000, 0.0239700000");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "!A";
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0600000000, 0.2000000000");
                    index_2("0.0005000000, 0.0040000000, 0.0100000000");
                    values("0.0137700000, 0.0130900000, 0.0117300000", \
                        "0.0141100000, 0.0132600000, 0.0120700000", \
                        "0.0154700000, 0.0146200000, 0.0130900000");
                }
            }
        }
    }
}
