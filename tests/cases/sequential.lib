library ("nokit_sequential") {
    cell ("nokit_dff_1") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("nokit_latch_table_1") {
        statetable ("D GATE", "IQ") {
            table : "H H : - : H, L H : - : L, - L : - : N";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
        }
    }
}
