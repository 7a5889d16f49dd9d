library ("nokit_tt_125C_1v80") {
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8;
    nom_temperature : 125;
    operating_conditions ("tt_125C_1v80") {
        voltage : 1.8;
        temperature : 125;
    }
    cell ("nokit_nand2") {
        leakage_power () {
            value : 0.11;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.22;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.33;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.44;
            when : "A&B";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
        }
    }
}
