/* Small flop library for the Liberty reader tests. The related pin's
   transition is the first index here, the reverse of the kit's order. */
library (flop_test) {
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  lu_table_template (clock_first_2x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("10, 30");
    index_2 ("10, 20, 40");
  }
  cell (TESTDFF) {
    area : 1.0
    pin (D) {
      direction : input;
      capacitance : 0.25;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (clock_first_2x3) {
          values ( \
            "1, 2, 4", \
            "11, 12, 14" \
          );
        }
        fall_constraint (clock_first_2x3) {
          index_1 ("10, 50");
          values ( \
            "-1, -2, -4", \
            "-11, -12, -14" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (clock_first_2x3) {
          values ("5, 5, 5", "7, 7, 7");
        }
        fall_constraint (clock_first_2x3) {
          values ("6, 6, 6", "8, 8, 8");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.125;
    }
  }
}
