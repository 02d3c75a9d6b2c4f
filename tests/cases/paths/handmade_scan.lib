/* Test data for the timed-path gate, with the scan and enable flops. Every table
   holds made-up round numbers, chosen only to exercise the OpenSTA side of the
   gate. They are not characterised and must not be used to time anything. */
library (handmade_paths) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    default_operating_conditions : typical;
    operating_conditions (typical) {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    lu_table_template (delay_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.01");
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.5");
        index_2 ("0.001, 0.01");
    }
    lu_table_template (constraint_2x2) {
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.5");
        index_2 ("0.01, 0.5");
    }
    cell (sky130_fd_sc_hd__dfxbp_1) {
        area : 25;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.2, 0.3", "0.2, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.05, -0.05", "-0.05, -0.05");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.1, -0.1", "-0.1, -0.1");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
        pin (Q_N) {
            direction : output;
            function : "IQ_N";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__dlxtp_1) {
        area : 15;
        latch (IQ, IQ_N) {
            enable : "GATE";
            data_in : "D";
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
            rise_capacitance : 0.0017;
            fall_capacitance : 0.0017;
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.11, 0.21", "0.11, 0.21");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.15, 0.25", "0.15, 0.25");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.04, -0.04", "-0.04, -0.04");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.08, -0.08", "-0.08, -0.08");
                }
            }
        }
        pin (GATE) {
            direction : input;
            clock : true;
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.25, 0.35", "0.35, 0.45");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.27, 0.37", "0.37, 0.47");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.2, 0.3", "0.3, 0.4");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.22, 0.32", "0.32, 0.42");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__dlclkp_2) {
        area : 18;
        clock_gating_integrated_cell : "latch_posedge";
        statetable ("CLK GATE", "M0") {
            table : "L L : - : L, L H : - : H, H - : - : N";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            clock_gate_clock_pin : true;
            capacitance : 0.004;
            rise_capacitance : 0.004;
            fall_capacitance : 0.004;
        }
        pin (GATE) {
            direction : input;
            clock_gate_enable_pin : true;
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.12, 0.22", "0.12, 0.22");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.16, 0.26", "0.16, 0.26");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.06, -0.06", "-0.06, -0.06");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.09, -0.09", "-0.09, -0.09");
                }
            }
        }
        pin (GCLK) {
            direction : output;
            clock_gate_out_pin : true;
            state_function : "(CLK&M0)";
            timing () {
                related_pin : "CLK";
                timing_type : combinational;
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.18, 0.28", "0.28, 0.38");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.2, 0.3", "0.3, 0.4");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
        pin (M0) {
            direction : internal;
            internal_node : "M0";
        }
    }
    cell (sky130_fd_sc_hd__dfrtp_4) {
        area : 25;
        ff (IQ, IQ_N) {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.004;
            rise_capacitance : 0.003;
            fall_capacitance : 0.004;
            timing () {
                related_pin : "CLK";
                timing_type : recovery_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.2, -0.1", "-0.2, -0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : removal_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.3, 0.4", "0.3, 0.4");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.35, 0.45", "0.45, 0.55");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.35, 0.45", "0.45, 0.55");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : clear;
                timing_sense : positive_unate;
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.25, 0.35", "0.35, 0.45");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__sdfxtp_1) {
        area : 30;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&!SCE) | (SCD&SCE)";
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
                signal_type : test_scan_in;
            }
            pin (SCE) {
                direction : input;
                signal_type : test_scan_enable;
            }
            pin (Q) {
                direction : output;
                function : "IQ";
                signal_type : test_scan_out;
            }
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            nextstate_type : data;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.2, 0.3", "0.2, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.05, -0.05", "-0.05, -0.05");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.1, -0.1", "-0.1, -0.1");
                }
            }
        }
        pin (SCD) {
            direction : input;
            nextstate_type : scan_in;
            capacitance : 0.002;
            rise_capacitance : 0.0019;
            fall_capacitance : 0.0021;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "SCE";
                sdf_cond : "SCE == 1'b1";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.12, 0.12", "0.22, 0.22");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.16, 0.16", "0.26, 0.26");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "SCE";
                sdf_cond : "SCE == 1'b1";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.06, -0.06", "-0.06, -0.06");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.09, -0.09", "-0.09, -0.09");
                }
            }
        }
        pin (SCE) {
            direction : input;
            nextstate_type : scan_enable;
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.15, 0.25", "0.15, 0.25");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.04, -0.04", "-0.04, -0.04");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.07, -0.07", "-0.07, -0.07");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.31, 0.41", "0.41, 0.51");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.29, 0.39", "0.39, 0.49");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
    }
    cell (sky130_fd_sc_hd__edfxtp_1) {
        area : 30;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin (D) {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                when : "DE";
                sdf_cond : "DE == 1'b1";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.1, 0.2", "0.1, 0.2");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.2, 0.3", "0.2, 0.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                when : "DE";
                sdf_cond : "DE == 1'b1";
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.05, -0.05", "-0.05, -0.05");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.1, -0.1", "-0.1, -0.1");
                }
            }
        }
        pin (DE) {
            direction : input;
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.2, 0.3", "0.2, 0.3");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("0.15, 0.25", "0.15, 0.25");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.08, -0.08", "-0.08, -0.08");
                }
                fall_constraint (constraint_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.01, 0.5");
                    values ("-0.06, -0.06", "-0.06, -0.06");
                }
            }
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : non_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.3, 0.4", "0.4, 0.5");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 0.5");
                    index_2 ("0.001, 0.01");
                    values ("0.05, 0.15", "0.05, 0.15");
                }
            }
        }
    }
}
