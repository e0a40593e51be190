library (closekit) {
    cell ("sky130_fd_sc_hd__einvn_1") {
        pin ("Z") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0300000000, 0.0900000000, 0.1300000000", \
                        "0.0500000000, 0.1100000000, 0.1600000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0200000000, 0.0600000000, 0.0900000000", \
                        "0.0400000000, 0.0800000000, 0.1200000000");
                }
                rise_transition ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0250000000, 0.1500000000, 0.2400000000", \
                        "0.0400000000, 0.1600000000, 0.2500000000");
                }
                fall_transition ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0150000000, 0.0800000000, 0.1300000000", \
                        "0.0350000000, 0.0900000000, 0.1400000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_enable";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0600000000, 0.1200000000, 0.1700000000", \
                        "0.0800000000, 0.1500000000, 0.2000000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0400000000, 0.0800000000, 0.1100000000", \
                        "0.0700000000, 0.1100000000, 0.1400000000");
                }
                rise_transition ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0300000000, 0.1600000000, 0.2500000000", \
                        "0.0450000000, 0.1700000000, 0.2600000000");
                }
                fall_transition ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0200000000, 0.0850000000, 0.1350000000", \
                        "0.0380000000, 0.0950000000, 0.1450000000");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_type : "three_state_disable";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0300000000, 0.0310000000, 0.0320000000", \
                        "-0.0080000000, 0.0000000000, -0.0120000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1 ("0.0100000000, 0.3000000000");
                    index_2 ("0.0020000000, 0.0300000000, 0.0500000000");
                    values ("0.0150000000, 0.0160000000, 0.0170000000", \
                        "-0.0500000000, -0.0520000000, -0.0540000000");
                }
            }
        }
    }
}
