library (garbled) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  this line has no colon or parenthesis
  cell (x) {
  }
}
