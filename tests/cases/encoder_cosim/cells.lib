library ("test_cells") {
    capacitive_load_unit(1.0000000000, "pf");
    cell ("test__inv_1") {
        pin ("A") {
            capacitance : 0.0015000000;
            direction : "input";
            internal_power () {
                rise_capacitance : 0.0099;
            }
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.2;
        }
    }
    cell ("test__dfrtp_1") {
        pin ("CLK") {
            capacitance : 0.0018000000;
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("RESET_B") {
            capacitance : 0.0035000000;
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
