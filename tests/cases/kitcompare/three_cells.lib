/* Test data for the kit comparison. Every number below is a made-up round
   value, not a characterised or kit figure. Only the constraint tables of
   each cell matter here. */
library (three_cells_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template ("constraint_2x2") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("0.01, 1.5");
        index_2 ("0.01, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfxbp_1") {
        pin ("CLK") {
            direction : input;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        pin ("GATE") {
            direction : input;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dlclkp_2") {
        pin ("CLK") {
            direction : input;
        }
        pin ("GATE") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
        }
    }
}
