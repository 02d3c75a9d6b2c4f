/* Test data for the kit comparison. Every number below is a made-up round
   value, not a characterised or kit figure. D of the scan flop has two
   setup_rising groups whose whens differ only in white space, which
   signoff writes under one arc name. */
library (when_twice_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template ("constraint_2x2") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        pin ("CLK") {
            direction : input;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.1, 0.1", "0.1, 0.1");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "! SCE";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.01, 1.5");
                    values ("0.2, 0.2", "0.2, 0.2");
                }
            }
        }
    }
}
