/* Written by tests/cases/paths/case_lib.py */
library ("case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1.0, "pf");
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    operating_conditions ("case") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    default_operating_conditions : "case";
    lu_table_template ("table_3x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("case_inv") {
        area : 1.0;
        pin ("A") {
            capacitance : 0.004;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.018070, 0.056320, 0.265520", \
"0.047320, 0.088000, 0.308000", \
"0.216520, 0.268000, 0.536000");
                }
                cell_rise ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.024777, 0.066852, 0.296972", \
"0.056952, 0.101700, 0.343700", \
"0.243072, 0.299700, 0.594500");
                }
                fall_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.012656, 0.043256, 0.210616", \
"0.036056, 0.068600, 0.244600", \
"0.171416, 0.212600, 0.427000");
                }
                rise_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.015363, 0.049788, 0.238068", \
"0.041688, 0.078300, 0.276300", \
"0.193968, 0.240300, 0.481500");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("case_nand2") {
        area : 1.0;
        pin ("A") {
            capacitance : 0.003;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0025;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                cell_fall ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.023491, 0.073216, 0.345176", \
"0.061516, 0.114400, 0.400400", \
"0.281476, 0.348400, 0.696800");
                }
                cell_rise ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.032210, 0.086908, 0.386064", \
"0.074038, 0.132210, 0.446810", \
"0.315994, 0.389610, 0.772850");
                }
                fall_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.016453, 0.056233, 0.273801", \
"0.046873, 0.089180, 0.317980", \
"0.222841, 0.276380, 0.555100");
                }
                rise_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.019972, 0.064724, 0.309488", \
"0.054194, 0.101790, 0.359190", \
"0.252158, 0.312390, 0.625950");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.027105, 0.084480, 0.398280", \
"0.070980, 0.132000, 0.462000", \
"0.324780, 0.402000, 0.804000");
                }
                cell_rise ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.037166, 0.100278, 0.445458", \
"0.085428, 0.152550, 0.515550", \
"0.364608, 0.449550, 0.891750");
                }
                fall_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.018984, 0.064884, 0.315924", \
"0.054084, 0.102900, 0.366900", \
"0.257124, 0.318900, 0.640500");
                }
                rise_transition ("table_3x3") {
                    index_1("0.01, 0.1, 0.5");
                    index_2("0.001, 0.01, 0.05");
                    values("0.023044, 0.074682, 0.357102", \
"0.062532, 0.117450, 0.414450", \
"0.290952, 0.360450, 0.722250");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
