/* a library cut off inside a values table, with one brace too few */
library (sprig_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sp_xnx2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "B";
        when : "!A";
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.059414, 0.340881", \
            "0.059438, 
