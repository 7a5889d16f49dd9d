/* Written by `knit-corners char --corner tt:1.20V:-40C --cells cells.txt --out build` on 2026-12-23; copied here by `make samples` */
library ("sky130_fd_sc_hd__tt_n40C_1v20") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 5;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_n40C_1v20";
    operating_conditions ("tt_n40C_1v20") {
        voltage : 1.2;
        process : 1.0000000000;
        temperature : -40;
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
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0, 0.008333333333, 0.01666666667", \
            "0, 0.02347725, 0.0469545", \
            "0, 0.06614175, 0.1322835", \
            "0, 0.1863391667, 0.3726783333", \
            "0, 0.5249675, 1.049935", \
            "0, 1.478975, 2.95795", \
            "0, 4.166666667, 8.333333333");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.2);
    voltage_map("LOWLVPWR", 1.2);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.2);
    voltage_map("VPWR", 1.2);
    voltage_map("VPWRIN", 1.2);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : -40;
    nom_voltage : 1.2;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    lu_table_template ("del_1_15_14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        leakage_power () {
            value : 9.73034e-05;
            when : "!A";
        }
        leakage_power () {
            value : 0.000143656;
            when : "A";
        }
        area : 11.2608;
        cell_leakage_power : 0.0001204797;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.01382466667;
            direction : "input";
            fall_capacitance : 0.0138245;
            max_transition : 5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01382483333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.500498;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_15_14") {
                    index_1("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2("0.0005, 0.0015814, 0.00500166, 0.01041048, 0.0158193, 0.024372775, 0.03292625, 0.0500332, 0.07708615, 0.1041391, 0.158245, 0.24380825, 0.3293715, 0.500498");
                    values("0.0139166, 0.0152635, 0.0183919, 0.022881, 0.0272688, 0.0341463, 0.040991, 0.0546131, 0.0760678, 0.097696, 0.140699, 0.208978, 0.276861, 0.413293", \
                        "0.0244873, 0.0255924, 0.0286985, 0.0332581, 0.0376678, 0.044562, 0.0514378, 0.0650634, 0.0866025, 0.108207, 0.151107, 0.219102, 0.287565, 0.423026", \
                        "0.0377882, 0.0393643, 0.0432853, 0.0479829, 0.0523875, 0.0593289, 0.0661943, 0.0797954, 0.101306, 0.122993, 0.165909, 0.234065, 0.302291, 0.43859", \
                        "0.0494788, 0.0514736, 0.0564943, 0.0624601, 0.0672297, 0.0741208, 0.08102, 0.094632, 0.116186, 0.137783, 0.180863, 0.248599, 0.317062, 0.452525", \
                        "0.0783599, 0.0814565, 0.0892054, 0.0982037, 0.105384, 0.114737, 0.122587, 0.136442, 0.158035, 0.179576, 0.22231, 0.290693, 0.358536, 0.494504", \
                        "0.104009, 0.108111, 0.11819, 0.129959, 0.139206, 0.151166, 0.161169, 0.177796, 0.199819, 0.221345, 0.264368, 0.332289, 0.400105, 0.536374", \
                        "0.136911, 0.142276, 0.155566, 0.170895, 0.182806, 0.198157, 0.21077, 0.231886, 0.258075, 0.280381, 0.323128, 0.39105, 0.459314, 0.595453", \
                        "0.167267, 0.173909, 0.190182, 0.208901, 0.223444, 0.241737, 0.257046, 0.281821, 0.312824, 0.338469, 0.382257, 0.450327, 0.518315, 0.654187", \
                        "0.222804, 0.231834, 0.253864, 0.278912, 0.29812, 0.322187, 0.342328, 0.374158, 0.414144, 0.446569, 0.498869, 0.568151, 0.635847, 0.771639", \
                        "0.293254, 0.305481, 0.335315, 0.368746, 0.394218, 0.426484, 0.452228, 0.493431, 0.544483, 0.585259, 0.651796, 0.733655, 0.802401, 0.937859", \
                        "0.357408, 0.372797, 0.410223, 0.451748, 0.483311, 0.522684, 0.55436, 0.604321, 0.665438, 0.714701, 0.793068, 0.889254, 0.968156, 1.10421", \
                        "0.472772, 0.494462, 0.546449, 0.603982, 0.647014, 0.69999, 0.742282, 0.809738, 0.890356, 0.954052, 1.05426, 1.17685, 1.27596, 1.43565", \
                        "0.615861, 0.645839, 0.717925, 0.796751, 0.856341, 0.928049, 0.984259, 1.07428, 1.17955, 1.26208, 1.39242, 1.55026, 1.67465, 1.87438", \
                        "0.743322, 0.78145, 0.873292, 0.972862, 1.04736, 1.1362, 1.20723, 1.31871, 1.44801, 1.54983, 1.70701, 1.89421, 2.04453, 2.27928", \
                        "0.966449, 1.02039, 1.14971, 1.28992, 1.39431, 1.51783, 1.61522, 1.76763, 1.94361, 2.08076, 2.2903, 2.53491, 2.72715, 3.03312");
                }
                cell_rise ("del_1_15_14") {
                    index_1("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2("0.0005, 0.0015814, 0.00500166, 0.01041048, 0.0158193, 0.024372775, 0.03292625, 0.0500332, 0.07708615, 0.1041391, 0.158245, 0.24380825, 0.3293715, 0.500498");
                    values("0.057066, 0.0662702, 0.0896384, 0.123322, 0.155687, 0.20602, 0.255857, 0.354841, 0.510632, 0.666284, 0.976008, 1.46849, 1.96013, 2.94042", \
                        "0.0689961, 0.0766405, 0.0990211, 0.132656, 0.165157, 0.216095, 0.266363, 0.365864, 0.521847, 0.677888, 0.989311, 1.47939, 1.97156, 2.95223", \
                        "0.0857942, 0.0931623, 0.115048, 0.148107, 0.180719, 0.231701, 0.282001, 0.381431, 0.538245, 0.694341, 1.00655, 1.4986, 1.98824, 2.97342", \
                        "0.103032, 0.110269, 0.131883, 0.164811, 0.197321, 0.248053, 0.298394, 0.398317, 0.555421, 0.711812, 1.0237, 1.51593, 2.00716, 2.99008", \
                        "0.152352, 0.159442, 0.180813, 0.213472, 0.245641, 0.295993, 0.346179, 0.445453, 0.602715, 0.759542, 1.07217, 1.5651, 2.05707, 3.04071", \
                        "0.202279, 0.209191, 0.230365, 0.262843, 0.294847, 0.345146, 0.395062, 0.4948, 0.651121, 0.807728, 1.12093, 1.61173, 2.10606, 3.08978", \
                        "0.272946, 0.279742, 0.300613, 0.332834, 0.364632, 0.414838, 0.464706, 0.564266, 0.720253, 0.876811, 1.18984, 1.68083, 2.17408, 3.16021", \
                        "0.341634, 0.349942, 0.371186, 0.403236, 0.43498, 0.484973, 0.534734, 0.633987, 0.790787, 0.945987, 1.2582, 1.75163, 2.24235, 3.22646", \
                        "0.472505, 0.483666, 0.511233, 0.544412, 0.576001, 0.625456, 0.675289, 0.773967, 0.930556, 1.08638, 1.3994, 1.8904, 2.38519, 3.37032", \
                        "0.647766, 0.662635, 0.699261, 0.741672, 0.775168, 0.824466, 0.874022, 0.972261, 1.12894, 1.28399, 1.59586, 2.0887, 2.58227, 3.56475", \
                        "0.815639, 0.834126, 0.87937, 0.931604, 0.971859, 1.02386, 1.07316, 1.17147, 1.32758, 1.48302, 1.79506, 2.28761, 2.78028, 3.76534", \
                        "1.13642, 1.16182, 1.22456, 1.2947, 1.34856, 1.41627, 1.47205, 1.56981, 1.72452, 1.88097, 2.19066, 2.68344, 3.17636, 4.16182", \
                        "1.56501, 1.60063, 1.68612, 1.78121, 1.85343, 1.94304, 2.01534, 2.13197, 2.28677, 2.44211, 2.75222, 3.24317, 3.73505, 4.71475", \
                        "1.97473, 2.01964, 2.12801, 2.24826, 2.33878, 2.44873, 2.53823, 2.67847, 2.84928, 3.0038, 3.31202, 3.80484, 4.29625, 5.27647", \
                        "2.75391, 2.81834, 2.97286, 3.14089, 3.26678, 3.41619, 3.5361, 3.72565, 3.95091, 4.12783, 4.43588, 4.92576, 5.41676, 6.40036");
                }
                fall_transition ("del_1_15_14") {
                    index_1("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2("0.0005, 0.0015814, 0.00500166, 0.01041048, 0.0158193, 0.024372775, 0.03292625, 0.0500332, 0.07708615, 0.1041391, 0.158245, 0.24380825, 0.3293715, 0.500498");
                    values("0.00521706, 0.00635931, 0.0099758, 0.0157045, 0.0214295, 0.0304914, 0.0395592, 0.0576402, 0.0863002, 0.11493, 0.172188, 0.262993, 0.353373, 0.534903", \
                        "0.0055331, 0.00651914, 0.0099828, 0.0157034, 0.0214336, 0.0304823, 0.0395544, 0.0576577, 0.0863131, 0.114982, 0.172258, 0.26281, 0.353633, 0.534664", \
                        "0.00829419, 0.00919261, 0.0117762, 0.0165477, 0.0218007, 0.0304949, 0.0395596, 0.0576809, 0.0863321, 0.114968, 0.172253, 0.262797, 0.353596, 0.534837", \
                        "0.0109221, 0.0120232, 0.0151288, 0.0192412, 0.0237416, 0.0315694, 0.0399946, 0.0576686, 0.0863571, 0.114997, 0.172305, 0.262863, 0.353523, 0.534675", \
                        "0.0178297, 0.0194399, 0.0238282, 0.0292406, 0.0337977, 0.0399386, 0.0463938, 0.0612589, 0.0875248, 0.115048, 0.17236, 0.263016, 0.353541, 0.534722", \
                        "0.0244465, 0.0265476, 0.0318958, 0.0385671, 0.044014, 0.051124, 0.0572479, 0.0696015, 0.0926038, 0.117724, 0.172443, 0.263026, 0.353579, 0.534813", \
                        "0.0336189, 0.0361764, 0.0429147, 0.0511053, 0.0576452, 0.0662398, 0.0732371, 0.0858692, 0.104567, 0.126761, 0.176552, 0.263169, 0.35367, 0.534802", \
                        "0.0426571, 0.0457541, 0.0536568, 0.0632345, 0.070723, 0.0805483, 0.0888064, 0.102592, 0.120195, 0.139217, 0.184757, 0.26664, 0.353745, 0.53499", \
                        "0.0604358, 0.0644196, 0.0744608, 0.0864044, 0.0955194, 0.106952, 0.117198, 0.133293, 0.155019, 0.173126, 0.209675, 0.281442, 0.361557, 0.535099", \
                        "0.0853513, 0.090311, 0.103623, 0.118112, 0.128976, 0.143449, 0.155442, 0.175236, 0.199486, 0.220628, 0.256098, 0.314704, 0.385938, 0.544786", \
                        "0.109845, 0.116087, 0.131467, 0.149013, 0.161862, 0.178505, 0.191914, 0.214031, 0.242951, 0.265707, 0.30589, 0.360814, 0.421347, 0.565414", \
                        "0.157991, 0.166499, 0.187326, 0.209011, 0.225551, 0.245908, 0.262433, 0.289406, 0.322195, 0.350744, 0.400271, 0.462391, 0.514675, 0.632186", \
                        "0.224749, 0.235646, 0.262703, 0.29185, 0.313339, 0.337844, 0.357048, 0.389615, 0.431123, 0.465408, 0.521009, 0.593013, 0.656388, 0.763245", \
                        "0.290099, 0.304633, 0.33696, 0.37312, 0.398452, 0.426678, 0.450233, 0.487947, 0.535235, 0.571131, 0.635119, 0.720605, 0.786819, 0.908838", \
                        "0.419868, 0.439282, 0.484407, 0.530313, 0.56489, 0.601239, 0.63177, 0.678962, 0.735338, 0.778482, 0.856742, 0.954339, 1.03476, 1.17524");
                }
                rise_transition ("del_1_15_14") {
                    index_1("0.01, 0.0281727, 0.0537714, 0.0793701, 0.15148855, 0.223607, 0.3251955, 0.426784, 0.629961, 0.91616325, 1.2023655, 1.77477, 2.5810775, 3.387385, 5");
                    index_2("0.0005, 0.0015814, 0.00500166, 0.01041048, 0.0158193, 0.024372775, 0.03292625, 0.0500332, 0.07708615, 0.1041391, 0.158245, 0.24380825, 0.3293715, 0.500498");
                    values("0.0394266, 0.048278, 0.0760924, 0.120344, 0.164231, 0.234151, 0.303947, 0.443457, 0.663848, 0.88484, 1.3259, 2.02423, 2.72103, 4.11691", \
                        "0.0394158, 0.04824, 0.0761668, 0.120413, 0.164456, 0.234221, 0.304057, 0.443495, 0.664407, 0.884506, 1.32626, 2.02413, 2.7218, 4.11736", \
                        "0.0394144, 0.0482585, 0.0761837, 0.120213, 0.164327, 0.234224, 0.304048, 0.443478, 0.663952, 0.884661, 1.32579, 2.02378, 2.72254, 4.11804", \
                        "0.0394004, 0.0482346, 0.0761686, 0.120191, 0.164413, 0.234245, 0.30407, 0.443628, 0.6642, 0.884806, 1.32569, 2.02289, 2.72207, 4.11788", \
                        "0.039405, 0.0482704, 0.0761745, 0.120338, 0.164472, 0.2342, 0.303978, 0.44324, 0.663587, 0.884732, 1.32598, 2.0232, 2.72094, 4.11557", \
                        "0.0397642, 0.048272, 0.0761742, 0.120319, 0.164421, 0.234263, 0.303967, 0.443613, 0.66393, 0.884559, 1.32658, 2.0224, 2.72196, 4.11583", \
                        "0.0447605, 0.051816, 0.0767648, 0.120306, 0.164274, 0.234255, 0.303831, 0.443632, 0.663823, 0.884516, 1.32594, 2.02269, 2.71987, 4.11419", \
                        "0.0531595, 0.0589419, 0.0810914, 0.121383, 0.164496, 0.234244, 0.303987, 0.443248, 0.66427, 0.884419, 1.32529, 2.02219, 2.72024, 4.11711", \
                        "0.0736038, 0.0793859, 0.0963622, 0.12994, 0.168862, 0.234482, 0.304022, 0.44346, 0.663317, 0.884424, 1.32623, 2.02285, 2.72201, 4.11877", \
                        "0.101374, 0.108654, 0.127316, 0.153281, 0.185389, 0.24327, 0.307982, 0.443507, 0.664246, 0.884397, 1.32554, 2.02341, 2.7213, 4.11399", \
                        "0.12911, 0.137782, 0.159133, 0.184418, 0.210818, 0.261335, 0.319864, 0.447383, 0.664249, 0.884183, 1.32633, 2.02331, 2.72162, 4.11807", \
                        "0.185271, 0.195695, 0.222479, 0.252666, 0.277621, 0.31395, 0.361089, 0.471868, 0.671531, 0.885037, 1.32595, 2.02373, 2.72149, 4.11847", \
                        "0.264672, 0.277956, 0.310454, 0.346746, 0.376894, 0.413691, 0.447274, 0.532289, 0.706686, 0.902554, 1.32617, 2.02392, 2.72186, 4.11531", \
                        "0.346233, 0.360444, 0.397159, 0.441261, 0.472444, 0.514982, 0.549655, 0.617841, 0.764432, 0.941398, 1.3403, 2.02479, 2.72153, 4.11489", \
                        "0.513119, 0.531593, 0.575436, 0.627454, 0.664273, 0.715739, 0.75745, 0.823794, 0.925974, 1.06497, 1.41216, 2.04086, 2.72133, 4.11774");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
