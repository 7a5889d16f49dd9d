library ("nokit_three_state") {
    cell ("nokit_ebufn_1") {
        pin ("Z") {
            capacitance : 0.0025;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.003, 0.1");
                    values("0.04, 0.041", "0.02, 0.021");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.003, 0.1");
                    values("0.05, 0.051", "0.15, 0.151");
                }
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("nokit_ebufn_no_rise") {
        pin ("Z") {
            capacitance : 0.0025;
            direction : "output";
            function : "(A)";
            three_state : "(TE_B)";
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.003, 0.1");
                    values("0.04, 0.041", "0.02, 0.021");
                }
                related_pin : "TE_B";
                timing_type : "three_state_disable";
            }
        }
    }
    cell ("nokit_buf_1") {
        pin ("Z") {
            direction : "output";
            function : "(A)";
        }
    }
}
