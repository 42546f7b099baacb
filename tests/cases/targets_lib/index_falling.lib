/* rise_power whose index_1 falls (its first slew is not the fastest)
 * synthetic Liberty of the slew_energy_ratio cases (tests/cases/targets_cases.tsv, signoff/targets.tcl cases):
 * energies per edge at 3 slews (index_1) x 3 loads (index_2); the ratio is the last row over the first */
library (targets_case) {
    power_lut_template (p3x3) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 10, 100");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("c_1") {
        pin (A) {
            direction : input;
        }
        pin (X) {
            direction : output;
            internal_power () {
                related_pin : "A";
                rise_power (p3x3) {
                    index_1 ("100, 10, 1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 4", \
                            "9, 18, 36", \
                            "2.5, 5, 10");
                }
                fall_power (p3x3) {
                    index_1 ("1, 10, 100");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 4", \
                            "9, 18, 36", \
                            "2.5, 5, 10");
                }
            }
        }
    }
}
