/* Setup and hold arcs of one flop, with tables linear in both transitions */
library (setup_constraint) {
  time_unit : "1ns";
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 1;
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "-0.9, -0.9", \
            "-0.9, -0.9" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "-0.8, -0.8", \
            "-0.8, -0.8" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.10, 0.20", \
            "0.30, 0.40" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ( \
            "0.15, 0.25", \
            "0.55, 0.65" \
          );
        }
      }
    }
  }
}
