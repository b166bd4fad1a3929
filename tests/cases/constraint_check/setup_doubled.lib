/* setup group of sg13g2_dlhrq_1 from build/liberty/typ_1p20V_125C, doubled */
library (constraint_check_setup_doubled) {
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (sg13g2_dlhrq_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.1978, 0.1868, 0.281, 0.4576", \
            "0.3886, 0.3426, 0.3824, 0.4756", \
            "0.5194, 0.451, 0.4628, 0.5166", \
            "0.6624, 0.5764, 0.5644, 0.5874" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "0.1156, -0.1012, -0.2296, -0.3632", \
            "0.2884, 0.065, -0.0712, -0.215", \
            "0.3904, 0.1584, 0.0152, -0.1362", \
            "0.4836, 0.243, 0.0926, -0.066" );
        }
      }
    }
  }
}
