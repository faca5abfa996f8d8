library ("cases_tt") {
    leakage_power_unit : "1nW";
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.0;
        cell_leakage_power : 0.5000000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        leakage_power () {
            value : 0.9;
            when : "CLK&D";
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_2") {
        area : 26.0;
        cell_leakage_power : 0.2500000000;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }
    cell ("sky130_fd_sc_hd__mux2_1") {
        area : 11.0;
        cell_leakage_power : 4.0000000000;
    }
}
