library ("drt__tt_025C_1v80") {
    /* cells of this project in the layout of the kit's Liberty, with 3 x 3 tables */
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000, "pf");
    nom_voltage : 1.8000000;
    nom_temperature : 25.0000000;
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("drt__tap_1") {
        area : 1.8768000;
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
    cell ("drt__c2_1") {
        area : 16.8912000;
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
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
        pin ("A") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            internal_node : "IQ";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.9571000, 0.9611000, 0.9651000", \
                       "0.9701000, 0.9741000, 0.9781000", \
                       "0.9831000, 0.9871000, 0.9911000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1791000, 0.1831000, 0.1871000", \
                       "0.1921000, 0.1961000, 0.2001000", \
                       "0.2051000, 0.2091000, 0.2131000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1532000, 0.1572000, 0.1612000", \
                       "0.1662000, 0.1702000, 0.1742000", \
                       "0.1792000, 0.1832000, 0.1872000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.9582000, 0.9622000, 0.9662000", \
                       "0.9712000, 0.9752000, 0.9792000", \
                       "0.9842000, 0.9882000, 0.9922000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
            }
            timing () {
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1903000, 0.1943000, 0.1983000", \
                       "0.2033000, 0.2073000, 0.2113000", \
                       "0.2163000, 0.2203000, 0.2243000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1614000, 0.1654000, 0.1694000", \
                       "0.1744000, 0.1784000, 0.1824000", \
                       "0.1874000, 0.1914000, 0.1954000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
            }
        }
    }
    cell ("drt__nor2b_1") {
        area : 5.6304000;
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
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.0396000, 0.0436000, 0.0476000", \
                       "0.0526000, 0.0566000, 0.0606000", \
                       "0.0656000, 0.0696000, 0.0736000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1075000, 0.1115000, 0.1155000", \
                       "0.1205000, 0.1245000, 0.1285000", \
                       "0.1335000, 0.1375000, 0.1415000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "!B";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.0508000, 0.0548000, 0.0588000", \
                       "0.0638000, 0.0678000, 0.0718000", \
                       "0.0768000, 0.0808000, 0.0848000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1187000, 0.1227000, 0.1267000", \
                       "0.1317000, 0.1357000, 0.1397000", \
                       "0.1447000, 0.1487000, 0.1527000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "!A";
            }
        }
    }
    cell ("drt__or3b_1") {
        area : 11.2608000;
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
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A+B+C";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1622000, 0.1662000, 0.1702000", \
                       "0.1752000, 0.1792000, 0.1832000", \
                       "0.1882000, 0.1922000, 0.1962000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1291000, 0.1331000, 0.1371000", \
                       "0.1421000, 0.1461000, 0.1501000", \
                       "0.1551000, 0.1591000, 0.1631000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1734000, 0.1774000, 0.1814000", \
                       "0.1864000, 0.1904000, 0.1944000", \
                       "0.1994000, 0.2034000, 0.2074000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1403000, 0.1443000, 0.1483000", \
                       "0.1533000, 0.1573000, 0.1613000", \
                       "0.1663000, 0.1703000, 0.1743000");
                }
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1846000, 0.1886000, 0.1926000", \
                       "0.1976000, 0.2016000, 0.2056000", \
                       "0.2106000, 0.2146000, 0.2186000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1515000, 0.1555000, 0.1595000", \
                       "0.1645000, 0.1685000, 0.1725000", \
                       "0.1775000, 0.1815000, 0.1855000");
                }
                related_pin : "C";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("drt__or3dummy_1") {
        area : 15.0144000;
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
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1558000, 0.1598000, 0.1638000", \
                       "0.1688000, 0.1728000, 0.1768000", \
                       "0.1818000, 0.1858000, 0.1898000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.1227000, 0.1267000, 0.1307000", \
                       "0.1357000, 0.1397000, 0.1437000", \
                       "0.1487000, 0.1527000, 0.1567000");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("syntax_1") {
        area : 7.5072000;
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
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("C") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A B' + C ^ D * A";
            timing () {
                cell_fall ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.0969000, 0.1009000, 0.1049000", \
                       "0.1099000, 0.1139000, 0.1179000", \
                       "0.1229000, 0.1269000, 0.1309000");
                }
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000, 0.0500000, 0.2000000");
                    index_2("0.0005000, 0.0020000, 0.0080000");
                    values("0.0938000, 0.0978000, 0.1018000", \
                       "0.1068000, 0.1108000, 0.1148000", \
                       "0.1198000, 0.1238000, 0.1278000");
                }
                related_pin : "D";
                timing_sense : "non_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("drt__tiehi_1") {
        area : 3.7536000;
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
        pin ("HI") {
            direction : "output";
            function : "1";
        }
    }
}
