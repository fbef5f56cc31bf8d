/* sa_eq2_1 with a garbled cell_fall value (0.2l69) in the A1 timing groups of pin EQ */
library ("standin_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    nom_temperature : 25;
    nom_voltage : 1.8;
    cell ("sa_eq2_1") {
        pin ("EQ") {
            direction : "output";
            function : "(!A1&!B1&!A0&!B0) | (A1&B1&!A0&!B0) | (!A1&!B1&A0&B0) | (A1&B1&A0&B0)";
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.3394, 0.4017", \
                           "0.3806, 0.4429");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.2194, 0.2398", \
                           "0.2551, 0.2756");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.1130, 0.1954", \
                           "0.1130, 0.1954");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.0492, 0.0670", \
                           "0.0492, 0.0669");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.2132, 0.2572", \
                           "0.2181, 0.2757");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.1958, 0.2104", \
                           "0.1995, 0.2l69");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.1148, 0.1961", \
                           "0.1150, 0.1969");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0531329, 0.122474");
                    index_2("0.00267906, 0.00620138");
                    values("0.0505, 0.0681", \
                           "0.0509, 0.0688");
                }
            }
        }
    }
}
