library ("nokit_three_state_edges") {
    cell ("nokit_ebufn_edges") {
        pin ("Z") {
            capacitance : 0.0059515;
            rise_capacitance : 0.0044993;
            fall_capacitance : 0.0074036;
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0186, 2.5074");
                    index_2("0.0084036, 0.0542036, 0.3074036");
                    values("0.04, 0.041, 0.042", "0.02, 0.021, 0.022");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0186, 2.5074");
                    index_2("0.0054993, 0.0512993, 0.3044993");
                    values("0.05, 0.051, 0.052", "0.15, 0.151, 0.152");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
    }
    cell ("nokit_ebufn_apart") {
        pin ("Z") {
            rise_capacitance : 0.0044993;
            fall_capacitance : 0.0074036;
            capacitance : 0.0059515;
            direction : "output";
            function : "A";
            three_state : "TE_B";
            timing () {
                cell_fall ("del_1_2_3") {
                    index_1("0.0186, 2.5074");
                    index_2("0.0054993, 0.0512993, 0.3044993");
                    values("0.04, 0.041, 0.042", "0.02, 0.021, 0.022");
                }
                cell_rise ("del_1_2_3") {
                    index_1("0.0186, 2.5074");
                    index_2("0.0054993, 0.0512993, 0.3044993");
                    values("0.05, 0.051, 0.052", "0.15, 0.151, 0.152");
                }
                related_pin : "A";
                timing_sense : "positive_unate";
            }
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
    }
}
