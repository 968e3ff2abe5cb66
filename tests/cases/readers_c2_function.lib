/* readers_c2_function: crest_c2_1 with the bare function IQ on Z and no internal pin */
library (crest_cut_c2) {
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
  cell (crest_c2_1) {
    area : 41.9328;
    cell_footprint : "c2";
    cell_leakage_power : 274.071;
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               H H : - : H, \
               L H : - : N, \
               H L : - : N";
    }
    pin (Z) {
      direction : "output";
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar)       { values ("0.3058"); }
        rise_transition (scalar) { values ("0.2905"); }
        cell_fall (scalar)       { values ("0.3364"); }
        fall_transition (scalar) { values ("0.2018"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar)       { values ("0.3049"); }
        rise_transition (scalar) { values ("0.2905"); }
        cell_fall (scalar)       { values ("0.3351"); }
        fall_transition (scalar) { values ("0.2018"); }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0062;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0062;
    }
  }
}
