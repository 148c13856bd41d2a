/* Made up for tests/test_adders_wires.py: two cells with round pin capacitances and scalar delays.
   No figure here comes from a simulation or from the kit. */
library (made_up) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  cell (sg13g2_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.02"); }
        cell_fall (scalar) { values ("0.01"); }
        rise_transition (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }

  cell (sg13g2_nand2_2) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.02"); }
        rise_transition (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.03"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.035"); }
        cell_fall (scalar) { values ("0.025"); }
        rise_transition (scalar) { values ("0.045"); }
        fall_transition (scalar) { values ("0.035"); }
      }
    }
  }
}
