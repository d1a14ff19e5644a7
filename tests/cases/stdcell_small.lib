library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_nor2b_1) {
    area : 9.072;
  }
  cell (sg13g2_or2_1) {
    area : 9.5;
  }
  cell (sg13g2_or2_2) {
  }
}
