/* Test data for the kit comparison and the unseen points. Every number below is
   a made-up round value, not a characterised or kit figure. The constraint
   tables of the scan and enable flops, with the when of each arc as the
   release library writes it, and grids of three and four points. */
library (scan_enable_test) {
    delay_model : table_lookup;
    time_unit : "1ns";
    lu_table_template ("constraint_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_4x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3, 4");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("constraint_3x4") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3, 4");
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
                sdf_cond : "SCE == 1'b0";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.12, 0.14, 0.16", "0.13, 0.15, 0.17", "0.14, 0.16, 0.18");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.125, 0.145, 0.165", "0.135, 0.155, 0.175", "0.145, 0.165, 0.185");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                sdf_cond : "SCE == 1'b0";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.05, -0.03, -0.01", "-0.04, -0.02, 0", "-0.03, -0.01, 0.01");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.045, -0.025, -0.005", "-0.035, -0.015, 0.005", "-0.025, -0.005, 0.015");
                }
            }
        }
        pin ("SCD") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                sdf_cond : "SCE == 1'b1";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.14, 0.16, 0.18", "0.15, 0.17, 0.19", "0.16, 0.18, 0.2");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.145, 0.165, 0.185", "0.155, 0.175, 0.195", "0.165, 0.185, 0.205");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                sdf_cond : "SCE == 1'b1";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.06, -0.04, -0.02", "-0.05, -0.03, -0.01", "-0.04, -0.02, 0");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.055, -0.035, -0.015", "-0.045, -0.025, -0.005", "-0.035, -0.015, 0.005");
                }
            }
        }
        pin ("SCE") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.2, 0.22, 0.24", "0.21, 0.23, 0.25", "0.22, 0.24, 0.26", "0.23, 0.25, 0.27");
                }
                fall_constraint ("constraint_4x3") {
                    index_1 ("0.01, 0.2, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.205, 0.225, 0.245", "0.215, 0.235, 0.255", "0.225, 0.245, 0.265", "0.235, 0.255, 0.275");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.08, -0.06, -0.04", "-0.07, -0.05, -0.03", "-0.06, -0.04, -0.02");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.075, -0.055, -0.035", "-0.065, -0.045, -0.025", "-0.055, -0.035, -0.015");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        pin ("CLK") {
            direction : input;
        }
        pin ("D") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                sdf_cond : "DE == 1'b1";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.13, 0.15, 0.17", "0.14, 0.16, 0.18", "0.15, 0.17, 0.19");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.135, 0.155, 0.175", "0.145, 0.165, 0.185", "0.155, 0.175, 0.195");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "DE";
                sdf_cond : "DE == 1'b1";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.04, -0.02, 0", "-0.03, -0.01, 0.01", "-0.02, 0, 0.02");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.035, -0.015, 0.005", "-0.025, -0.005, 0.015", "-0.015, 0.005, 0.025");
                }
            }
        }
        pin ("DE") {
            direction : input;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.18, 0.2, 0.22", "0.19, 0.21, 0.23", "0.2, 0.22, 0.24");
                }
                fall_constraint ("constraint_3x3") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.185, 0.205, 0.225", "0.195, 0.215, 0.235", "0.205, 0.225, 0.245");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_3x4") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.1, 0.5, 1.5");
                    values ("-0.07, -0.05, -0.03, -0.01", "-0.06, -0.04, -0.02, -0", "-0.05, -0.03, -0.01, 0.01");
                }
                fall_constraint ("constraint_3x4") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.1, 0.5, 1.5");
                    values ("-0.065, -0.045, -0.025, -0.005", "-0.055, -0.035, -0.015, 0.005", "-0.045, -0.025, -0.005, 0.015");
                }
            }
        }
    }
}
