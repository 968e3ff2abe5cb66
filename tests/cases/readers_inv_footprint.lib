/* readers_inv_footprint: crest_inv_1 under the bare footprint inv, shared with the kit */
library (crest_cut_inv) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (crest_inv_1) {
    area : 12.9024;
    cell_footprint : "inv";
    cell_leakage_power : 57.9978;
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar)       { values ("0.1987"); }
        rise_transition (scalar) { values ("0.2352"); }
        cell_fall (scalar)       { values ("0.1764"); }
        fall_transition (scalar) { values ("0.1611"); }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0069;
    }
  }
}
