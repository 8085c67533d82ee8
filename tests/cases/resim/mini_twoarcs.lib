library (t) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (d2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  cell (c) {
    pin (Q) {
      timing () {
        related_pin : "E";
        cell_rise (d2) { values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "E";
        cell_rise (d2) { values ("1, 2", "3, 4"); }
      }
    }
  }
}
