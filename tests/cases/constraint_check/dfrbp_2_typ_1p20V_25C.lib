/* sg13g2_dfrbp_2 at the smallest slews on typ_1p20V_25C, not a characterised library. Each value was bisected
   with check_tables itself on a one-table library, from -1 to 1 ns (pulses from 1.5 ps to 2 ns) to a bracket of
   0.06 ps, and the middle of that bracket is written, rounded to 0.1 ps. */
library (constraint_check_dfrbp_2) {
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186");
    index_2 ("0.0186");
  }
  lu_table_template (mpw_CONSTRAINT_1) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186");
  }
  cell (sg13g2_dfrbp_2) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.1417" );
        }
        fall_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.1503" );
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.1166" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.1173" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.0455" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.0250" );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.1259" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1029" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.1164" );
        }
      }
    }
  }
}
