/* Short Liberty file for the synthesis bench's test: two flops, a latch, a clock gate and two gates */
library (synth_cells) {
  time_unit : "1ns";
  cell (sg13g2_dfrbpq_1) {
    area : 48.9888;
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_sdfbbp_1) {
    area : 74.3904;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "(SCE * SCD) + (!SCE * D)";
      preset : "SET_B";
    }
    test_cell () {
      ff (IQ,IQN) {
        clocked_on : "CLK";
        next_state : "D";
      }
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_lgcp_1) {
    area : 32.6592;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L, L H : - : H, H - : - : N";
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
