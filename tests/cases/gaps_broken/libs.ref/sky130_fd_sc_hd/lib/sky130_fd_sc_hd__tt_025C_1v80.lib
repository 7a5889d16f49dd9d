/* a header written for tests/test_gaps.py: its operating_conditions group is never closed */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        process : 1.0;
        temperature : 25.0;
    cell ("sky130_fd_sc_hd__inv_1") {
