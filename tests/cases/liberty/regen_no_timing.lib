library (dice_latch_typ_1p20V_25C) {
  cell (dice_latch) {
    area : 7.5;
    pin (D) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
