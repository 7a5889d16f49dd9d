/* a header written for tests/test_gaps.py */
library ("sky130_fd_sc_hd__ss_n40C_1v40") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    voltage_map("VPWR", 1.4000000000);
    voltage_map("VGND", 0.0000000000);
    default_operating_conditions : "ss_n40C_1v40";
    nom_process : 1.0000000000;
    nom_temperature : -40.00000000;
    nom_voltage : 1.4000000000;
    operating_conditions ("ss_n40C_1v40") {
        voltage : 1.4000000000;
        process : 1.0000000000;
        temperature : -40.00000000;
        tree_type : "balanced_tree";
    }
    lu_table_template ("del_1_7_7") {
        index_1("1000.0000000000, 1001.0000000000, 1002.0000000000");
        variable_1 : "input_net_transition";
    }
    cell ("sky130_fd_sc_hd__inv_1") {
