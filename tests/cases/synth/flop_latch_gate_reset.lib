/* Test data for the Yosys mapping tests. Every number below is a made-up round
   value, not a characterised or kit figure. Only the ff and latch groups and
   the pin names matter to dfflibmap, and the clock gate's statetable must
   not be taken for a register. The reset flop's ff group clears on a low
   RESET_B, as the release library writes it. */
library (flop_latch_gate_reset_test) {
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
}
