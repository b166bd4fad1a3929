/* setup group of sg13g2_dlhrq_1 from build/liberty/typ_1p20V_125C, with its sign swapped */
library (constraint_check_setup_negated) {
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
          values ( "-0.0989, -0.0934, -0.1405, -0.2288", \
            "-0.1943, -0.1713, -0.1912, -0.2378", \
            "-0.2597, -0.2255, -0.2314, -0.2583", \
            "-0.3312, -0.2882, -0.2822, -0.2937" );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( "-0.0578, 0.0506, 0.1148, 0.1816", \
            "-0.1442, -0.0325, 0.0356, 0.1075", \
            "-0.1952, -0.0792, -0.0076, 0.0681", \
            "-0.2418, -0.1215, -0.0463, 0.033" );
        }
      }
    }
  }
}
