/* xor2_tt.lib with the when strings of A&B and of its least state (A&!B) exchanged */
library ("leakage_case_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    lu_table_template ("del_1_2_2") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0005000000, 0.0769142700");
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    cell ("sa_xor2_1") {
        leakage_power () {
            value : 0.0033900000;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0095263000;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0025720000;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0016228000;
            when : "A&B";
        }
        area : 8.7584000000;
        cell_leakage_power : 0.0042777740;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0043770000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0043390000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&!B) | (!A&B)";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.0769142700");
                    values("0.0900000000, 0.3500000000", \
                        "0.2100000000, 0.5200000000");
                }
            }
        }
    }
}
