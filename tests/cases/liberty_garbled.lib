library (garbled) {
  time_unit : "1ps";
  input_threshold_pct_rise : 50;
  cell (X) {
    area : 1.0
    pin (A) {
