/* Written by `knit-corners char --corner tt:1.80V:125C --cells cells.txt --out build` on 2026-12-23; copied here by `make samples` */
library ("sky130_fd_sc_hd__tt_125C_1v80") {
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
    default_max_transition : 1.5;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_125C_1v80";
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8;
        process : 1.0000000000;
        temperature : 125;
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
        index_1("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0, 0.008333333333, 0.01666666667", \
            "0, 0.01920883333, 0.03841766667", \
            "0, 0.04427741667, 0.08855483333", \
            "0, 0.1020616667, 0.2041233333", \
            "0, 0.2352591667, 0.4705183333", \
            "0, 0.5422858333, 1.084571667", \
            "0, 1.25, 2.5");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0);
    voltage_map("KAPWR", 1.8);
    voltage_map("LOWLVPWR", 1.8);
    voltage_map("VGND", 0);
    voltage_map("VNB", 0);
    voltage_map("VPB", 1.8);
    voltage_map("VPWR", 1.8);
    voltage_map("VPWRIN", 1.8);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 125;
    nom_voltage : 1.8;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    lu_table_template ("del_1_12_17") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
    }

    cell ("sky130_fd_sc_hd__inv_8") {
        leakage_power () {
            value : 0.357122;
            when : "!A";
        }
        leakage_power () {
            value : 0.4989;
            when : "A";
        }
        area : 11.2608;
        cell_leakage_power : 0.428011;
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
            capacitance : 0.01714786111;
            direction : "input";
            fall_capacitance : 0.01714788889;
            max_transition : 1.5;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.01714783333;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 1.07942;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("del_1_12_17") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.0005, 0.00179752, 0.00412983, 0.00646214, 0.010654505, 0.01484687, 0.0232316, 0.0307674625, 0.038303325, 0.05337505, 0.0835185, 0.137701875, 0.19188525, 0.300252, 0.495044, 0.689836, 1.07942");
                    values("0.00920074, 0.00997414, 0.0113045, 0.0125875, 0.0147816, 0.0168954, 0.0209814, 0.024594, 0.0281319, 0.0351982, 0.0492297, 0.0742707, 0.0993218, 0.149319, 0.239246, 0.328588, 0.508899", \
                        "0.0117253, 0.0129483, 0.0148626, 0.0165163, 0.0190744, 0.0211945, 0.0253273, 0.0289583, 0.0325649, 0.0396732, 0.0537455, 0.0788638, 0.103786, 0.153996, 0.243518, 0.333407, 0.513462", \
                        "0.0140169, 0.0158631, 0.0187973, 0.0213331, 0.0252867, 0.0287154, 0.0345566, 0.0390307, 0.0430274, 0.0502005, 0.0642679, 0.0894663, 0.114553, 0.16456, 0.254574, 0.344497, 0.523956", \
                        "0.0149155, 0.0172644, 0.0209866, 0.0242528, 0.0293148, 0.0337531, 0.0413168, 0.0471636, 0.0524138, 0.0615581, 0.0767136, 0.101888, 0.127028, 0.177032, 0.26687, 0.356511, 0.536694", \
                        "0.0149873, 0.0177573, 0.0221208, 0.0259354, 0.0319279, 0.037157, 0.0460864, 0.0530584, 0.0592882, 0.0701639, 0.0882071, 0.114363, 0.139427, 0.189561, 0.279223, 0.369053, 0.548722", \
                        "0.0136437, 0.0172012, 0.0227882, 0.0276686, 0.0352836, 0.0419608, 0.0534086, 0.0622935, 0.0703168, 0.0844888, 0.107825, 0.141189, 0.168451, 0.218324, 0.308212, 0.398102, 0.577925", \
                        "0.0112169, 0.015412, 0.0219611, 0.0276862, 0.0366375, 0.0444159, 0.0578657, 0.0684268, 0.0777929, 0.0944171, 0.122208, 0.161875, 0.194197, 0.247453, 0.337322, 0.426985, 0.606657", \
                        "0.00379305, 0.00908258, 0.0173892, 0.0245915, 0.0359713, 0.0458828, 0.0629882, 0.0762681, 0.0883812, 0.109521, 0.145095, 0.196214, 0.238005, 0.306963, 0.404302, 0.49376, 0.673202", \
                        "-0.00493105, 0.00118344, 0.0107721, 0.0191969, 0.032436, 0.0441079, 0.0640404, 0.0796349, 0.0938447, 0.118661, 0.160409, 0.220724, 0.270271, 0.352098, 0.467059, 0.561156, 0.739942", \
                        "-0.015802, -0.00895246, 0.00192234, 0.0114774, 0.026473, 0.0396322, 0.0625498, 0.080288, 0.0963592, 0.125086, 0.172723, 0.241807, 0.299194, 0.392982, 0.526413, 0.634703, 0.817586", \
                        "-0.0272161, -0.0197687, -0.00784599, 0.00262514, 0.0191482, 0.0337051, 0.0589019, 0.0787383, 0.0965148, 0.128085, 0.181354, 0.258104, 0.321986, 0.426888, 0.575646, 0.697171, 0.895575", \
                        "-0.0509555, -0.0425577, -0.0291066, -0.0170322, 0.00199267, 0.0188606, 0.0481974, 0.0711684, 0.0918827, 0.129027, 0.191126, 0.281167, 0.356318, 0.479374, 0.656122, 0.799267, 1.03496");
                }
                cell_rise ("del_1_12_17") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.0005, 0.00179752, 0.00412983, 0.00646214, 0.010654505, 0.01484687, 0.0232316, 0.0307674625, 0.038303325, 0.05337505, 0.0835185, 0.137701875, 0.19188525, 0.300252, 0.495044, 0.689836, 1.07942");
                    values("0.0122096, 0.0135329, 0.015854, 0.0181166, 0.0220248, 0.0258586, 0.0332741, 0.0397303, 0.046122, 0.058848, 0.0839532, 0.128779, 0.173748, 0.26309, 0.423876, 0.584459, 0.904927", \
                        "0.0170221, 0.0186364, 0.0208481, 0.0229286, 0.0266931, 0.0303671, 0.0377088, 0.0442487, 0.0507008, 0.0634832, 0.0887703, 0.133744, 0.178752, 0.26832, 0.428552, 0.589742, 0.911142", \
                        "0.0230714, 0.0255149, 0.0293115, 0.0325849, 0.0376523, 0.0420381, 0.0493589, 0.0557615, 0.0621307, 0.0748424, 0.100008, 0.145174, 0.190024, 0.279731, 0.440482, 0.601909, 0.92183", \
                        "0.0279104, 0.0310164, 0.0358804, 0.0401256, 0.0466853, 0.0523394, 0.0619813, 0.0694229, 0.0759946, 0.088568, 0.113619, 0.158908, 0.203749, 0.293363, 0.454582, 0.614488, 0.93691", \
                        "0.0319467, 0.0355323, 0.0411875, 0.0461461, 0.0539102, 0.0606104, 0.0720371, 0.0808716, 0.0887389, 0.102609, 0.127635, 0.172641, 0.217547, 0.307403, 0.4683, 0.629458, 0.950073", \
                        "0.0400919, 0.0444421, 0.0514032, 0.0575148, 0.0672176, 0.0757732, 0.0904571, 0.101872, 0.112055, 0.130022, 0.159663, 0.204752, 0.249332, 0.339333, 0.499693, 0.660273, 0.983029", \
                        "0.0473447, 0.0523227, 0.0602223, 0.0672082, 0.0783399, 0.0882073, 0.105345, 0.1187, 0.130753, 0.152007, 0.187259, 0.237378, 0.282009, 0.371499, 0.532169, 0.692126, 1.01502", \
                        "0.0624518, 0.0684497, 0.0780459, 0.0865191, 0.100073, 0.112148, 0.133336, 0.150132, 0.165281, 0.192515, 0.237865, 0.302736, 0.355666, 0.44614, 0.606993, 0.767578, 1.08754", \
                        "0.0762985, 0.0831005, 0.0940306, 0.103655, 0.119077, 0.132804, 0.157035, 0.17626, 0.193835, 0.22529, 0.278706, 0.355503, 0.418309, 0.521289, 0.681954, 0.841133, 1.16313", \
                        "0.091386, 0.0989559, 0.111068, 0.121869, 0.139139, 0.154408, 0.18143, 0.203023, 0.222656, 0.258129, 0.318753, 0.406924, 0.479489, 0.598519, 0.768356, 0.928453, 1.24939", \
                        "0.105921, 0.114095, 0.127262, 0.138991, 0.157763, 0.174489, 0.203925, 0.227465, 0.248983, 0.287739, 0.354348, 0.452378, 0.533119, 0.666591, 0.854612, 1.01522, 1.33404", \
                        "0.133947, 0.143089, 0.157916, 0.171198, 0.192532, 0.211577, 0.24518, 0.271923, 0.296696, 0.340769, 0.417384, 0.530574, 0.625924, 0.783335, 1.00654, 1.18815, 1.50813");
                }
                fall_transition ("del_1_12_17") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.0005, 0.00179752, 0.00412983, 0.00646214, 0.010654505, 0.01484687, 0.0232316, 0.0307674625, 0.038303325, 0.05337505, 0.0835185, 0.137701875, 0.19188525, 0.300252, 0.495044, 0.689836, 1.07942");
                    values("0.00324081, 0.00392387, 0.00534783, 0.00678852, 0.00937932, 0.0119737, 0.0171603, 0.0218211, 0.0264798, 0.0358085, 0.0544574, 0.0879468, 0.121423, 0.188447, 0.308863, 0.429382, 0.670273", \
                        "0.00555383, 0.00640299, 0.00773451, 0.00871527, 0.0106312, 0.0127602, 0.0174168, 0.0218412, 0.026483, 0.0358116, 0.0544538, 0.0879353, 0.12146, 0.188515, 0.30894, 0.429482, 0.670083", \
                        "0.0092686, 0.010577, 0.0125713, 0.0142843, 0.0169547, 0.0192752, 0.0232656, 0.0265645, 0.0301633, 0.0379115, 0.054913, 0.0879763, 0.121495, 0.188522, 0.308901, 0.429232, 0.670559", \
                        "0.0128766, 0.0145627, 0.0171426, 0.019361, 0.0227819, 0.025702, 0.0307801, 0.03473, 0.0383506, 0.0449066, 0.0594287, 0.0892984, 0.121529, 0.18849, 0.309043, 0.429359, 0.670022", \
                        "0.0161823, 0.0181687, 0.0212064, 0.0238075, 0.0278255, 0.0312833, 0.0372261, 0.0418256, 0.0459876, 0.0534161, 0.0666679, 0.0936669, 0.123683, 0.188467, 0.308981, 0.429472, 0.670549", \
                        "0.0232613, 0.0257801, 0.0296347, 0.0329293, 0.03801, 0.0423998, 0.0499569, 0.055806, 0.0610437, 0.070374, 0.0860573, 0.110004, 0.135847, 0.193679, 0.308906, 0.42931, 0.670058", \
                        "0.0299102, 0.0328519, 0.0373624, 0.0411986, 0.0471382, 0.0522681, 0.0610615, 0.0678795, 0.0740398, 0.0848948, 0.10315, 0.129924, 0.153297, 0.205653, 0.312988, 0.42964, 0.670108", \
                        "0.0442529, 0.0479455, 0.0535853, 0.0585197, 0.0660277, 0.0724868, 0.0836334, 0.0922436, 0.0999054, 0.11368, 0.136845, 0.170364, 0.198284, 0.245941, 0.338439, 0.443041, 0.670952", \
                        "0.057798, 0.0620328, 0.0686277, 0.0743729, 0.0832033, 0.0907714, 0.103804, 0.113847, 0.122848, 0.138898, 0.165825, 0.204967, 0.237525, 0.291965, 0.377118, 0.471975, 0.683451", \
                        "0.0729363, 0.0775965, 0.0850348, 0.0915568, 0.101675, 0.110392, 0.125268, 0.136657, 0.147118, 0.165258, 0.195994, 0.24051, 0.277653, 0.339395, 0.429798, 0.515491, 0.711351", \
                        "0.087624, 0.0926885, 0.100781, 0.107877, 0.119195, 0.128905, 0.145458, 0.158206, 0.169612, 0.18999, 0.223863, 0.273263, 0.314324, 0.382864, 0.48212, 0.56625, 0.748979", \
                        "0.116565, 0.121885, 0.131109, 0.139262, 0.152249, 0.163775, 0.183093, 0.198409, 0.212004, 0.235684, 0.275339, 0.332931, 0.380527, 0.460584, 0.576209, 0.672421, 0.841393");
                }
                rise_transition ("del_1_12_17") {
                    index_1("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.86305725, 1.0753715, 1.5");
                    index_2("0.0005, 0.00179752, 0.00412983, 0.00646214, 0.010654505, 0.01484687, 0.0232316, 0.0307674625, 0.038303325, 0.05337505, 0.0835185, 0.137701875, 0.19188525, 0.300252, 0.495044, 0.689836, 1.07942");
                    values("0.00657591, 0.00812821, 0.0109235, 0.0137244, 0.018773, 0.0238075, 0.0338549, 0.0428912, 0.0519033, 0.0700066, 0.106012, 0.171083, 0.235905, 0.365488, 0.599654, 0.832673, 1.29995", \
                        "0.00907481, 0.010026, 0.0120659, 0.0143716, 0.0188204, 0.0238091, 0.0338511, 0.0428682, 0.0518749, 0.0699333, 0.106028, 0.171056, 0.235832, 0.36559, 0.599266, 0.832058, 1.29848", \
                        "0.0144893, 0.0163825, 0.0193172, 0.0218377, 0.0249054, 0.0284139, 0.036456, 0.0442785, 0.0526072, 0.0700417, 0.106065, 0.170875, 0.235766, 0.365665, 0.599072, 0.832143, 1.29863", \
                        "0.0185959, 0.0210204, 0.0247373, 0.0279521, 0.0328606, 0.0370824, 0.043828, 0.0504979, 0.0576197, 0.0729641, 0.106557, 0.170943, 0.235903, 0.365501, 0.598987, 0.831876, 1.29838", \
                        "0.022064, 0.0248858, 0.0292732, 0.0330928, 0.0389525, 0.0439079, 0.0524212, 0.0586869, 0.0649769, 0.0787681, 0.109757, 0.17111, 0.235907, 0.365604, 0.598923, 0.832877, 1.29921", \
                        "0.029101, 0.0325405, 0.0380404, 0.0428429, 0.0504131, 0.0568938, 0.0679914, 0.0763684, 0.0838788, 0.0969729, 0.123443, 0.177818, 0.237831, 0.365788, 0.59882, 0.831898, 1.29998", \
                        "0.0354936, 0.0393428, 0.0454803, 0.0511149, 0.0598973, 0.0675957, 0.0806159, 0.0906583, 0.0995352, 0.115177, 0.141523, 0.190856, 0.246416, 0.367666, 0.599012, 0.831834, 1.29992", \
                        "0.0490058, 0.0534501, 0.0609088, 0.067635, 0.0783291, 0.0878498, 0.104594, 0.117471, 0.129382, 0.149828, 0.183182, 0.231294, 0.278553, 0.386064, 0.602497, 0.832383, 1.29827", \
                        "0.0617188, 0.0666501, 0.0750384, 0.0824845, 0.0945582, 0.105373, 0.124624, 0.139813, 0.153689, 0.177988, 0.217812, 0.274164, 0.320833, 0.418462, 0.618657, 0.836275, 1.29961", \
                        "0.0758997, 0.0811507, 0.0902663, 0.098535, 0.111787, 0.123848, 0.145201, 0.162204, 0.177653, 0.20571, 0.252416, 0.317912, 0.370848, 0.463703, 0.649354, 0.854987, 1.30024", \
                        "0.0897517, 0.0954244, 0.105012, 0.113797, 0.128192, 0.141087, 0.164176, 0.182918, 0.200082, 0.230727, 0.282759, 0.356378, 0.416203, 0.514014, 0.687787, 0.880886, 1.30901", \
                        "0.117144, 0.123121, 0.133223, 0.142954, 0.158872, 0.173536, 0.199511, 0.220598, 0.239761, 0.275268, 0.336001, 0.423798, 0.495076, 0.609966, 0.779091, 0.957283, 1.35192");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
