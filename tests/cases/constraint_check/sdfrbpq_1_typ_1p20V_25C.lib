/* sg13g2_sdfrbpq_1 at the smallest slews on typ_1p20V_25C, not a characterised library. Each value was bisected
   with the check's own trial decks (lay_out_trial, trial_deck and the pass criteria of constraint_check.h, with the
   cell's dc_iterations), every state of a check judged together, from -1 to 1 ns (pulses from 1.5 ps to 2 ns) to a
   bracket below 0.031 ps, and the middle of that bracket is written, rounded to 0.1 ps. */
library (constraint_check_sdfrbpq_1) {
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
  cell (sg13g2_sdfrbpq_1) {
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.0704" );
        }
        fall_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.1441" );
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
          values ( "0.1979" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.2179" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1326" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1322" );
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
          values ( "0.1297" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.0988" );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_1) {
          index_1 ("0.0186");
          values ( "0.1104" );
        }
      }
    }
    pin (SCD) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.1977" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.2180" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1327" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1322" );
        }
      }
    }
    pin (SCE) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.2501" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "0.2342" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1400" );
        }
        fall_constraint (CONSTRAINT_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( "-0.1424" );
        }
      }
    }
  }
}
