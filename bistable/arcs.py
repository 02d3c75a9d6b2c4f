"""Cell kinds and their arcs"""

CELL_KINDS = {
    "sky130_fd_sc_hd__dfxbp_1": "flop_both_outputs",
}
