/* Test data for the Yosys mapping tests. Every number below is a made-up round
   value, not a characterised or kit figure. The six cells of the release
   library with the ff, latch and statetable groups that it writes. The scan
   flop carries a test_cell as the kit's scan cells do, and the areas keep
   the plain flop the smallest of the three flops without a reset. */
library (six_cells_test) {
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

    cell (sky130_fd_sc_hd__dlxtp_1) {
        area : 15.0;
        latch (IQ, IQ_N) {
            data_in : "D";
            enable : "GATE";
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
    }

    cell (sky130_fd_sc_hd__dlclkp_2) {
        area : 17.0;
        clock_gating_integrated_cell : "latch_posedge";
        pin (CLK) {
            direction : input;
            clock : true;
            clock_gate_clock_pin : true;
            capacitance : 0.002;
        }
        pin (GATE) {
            direction : input;
            clock_gate_enable_pin : true;
            capacitance : 0.002;
        }
        pin (GCLK) {
            direction : output;
            clock_gate_out_pin : true;
            state_function : "(CLK&M0)";
        }
        pin (M0) {
            direction : internal;
            internal_node : "M0";
        }
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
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

    cell (sky130_fd_sc_hd__sdfxtp_1) {
        area : 26.0;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            nextstate_type : "data";
        }
        pin (SCD) {
            direction : input;
            capacitance : 0.002;
            nextstate_type : "scan_in";
        }
        pin (SCE) {
            direction : input;
            capacitance : 0.002;
            nextstate_type : "scan_enable";
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
        test_cell () {
            ff (IQ, IQ_N) {
                clocked_on : "CLK";
                next_state : "D";
            }
            pin (CLK) {
                direction : input;
            }
            pin (D) {
                direction : input;
            }
            pin (SCD) {
                direction : input;
                signal_type : "test_scan_in";
            }
            pin (SCE) {
                direction : input;
                signal_type : "test_scan_enable";
            }
            pin (Q) {
                direction : output;
                function : "IQ";
                signal_type : "test_scan_out";
            }
        }
    }

    cell (sky130_fd_sc_hd__edfxtp_1) {
        area : 30.0;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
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
        pin (DE) {
            direction : input;
            capacitance : 0.002;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
        }
    }
}
