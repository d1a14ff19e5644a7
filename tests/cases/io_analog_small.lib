/* a cut-down sg13g2_io library: braces inside a comment { and a string must not end a group */
library (io_analog_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (sg13g2_IOPadVdd) {
    area : 14400;
    pad_cell : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
  }
  cell (sg13g2_IOPadAnalog) {
    area : 14400;
    /* the kit's abstract arc } */
    pin (pad) {
      direction : inout;
      function : "(pad)";
    }
    pin (padres) {
      direction : inout;
      capacitance : 15.0;
    }
  }
  cell (sg13g2_IOPadIn) {
    area : 14400;
    pin (pad) {
      direction : input;
      capacitance : 0.22;
    }
    pin (p2c) {
      direction : output;
      function : "pad";
    }
  }
}
