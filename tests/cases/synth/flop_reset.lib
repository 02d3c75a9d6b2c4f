/* Test data for the Yosys mapping tests. Every number below is a made-up round
   value, not a characterised or kit figure. Only the ff groups and the pin
   names matter to dfflibmap. The library has no latch cell. */
library (flop_reset_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";

    cell (sky130_fd_sc_hd__dfxbp_1) {
        area : 20.0;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
        pin (Q_N) {
            direction : output;
            function : "IQ_N";
        }
    }

    cell (sky130_fd_sc_hd__dfrtp_4) {
        area : 25.0;
        ff (IQ, IQ_N) {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
    }
}
