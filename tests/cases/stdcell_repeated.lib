library (sg13g2_stdcell_typ_1p20V_25C) {
  cell (sg13g2_nor2b_1) {
    area : 9.072;
  }
  cell (sg13g2_nor2b_1) {
    area : 10.0;
  }
  cell (sg13g2_or2_1) {
    area : "wide";
  }
}
