/* Made-up library for tests/test_paths.py: an inverter whose delay grows by 0.1 ns a ns of input
   slew, and an xor2 whose A arc when B makes a 0.05 ns slew and every other arc 0.5 ns. */
library (tied_xor) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (t) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.01");
    index_2 ("0.001, 0.1");
  }
  cell (sg13g2_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.010, 0.010", "0.110, 0.110");
        }
        cell_fall (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.010, 0.010", "0.110, 0.110");
        }
        rise_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        fall_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
      }
    }
  }
  cell (sg13g2_xor2_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        cell_fall (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        rise_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.050, 0.050", "0.050, 0.050");
        }
        fall_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.050, 0.050", "0.050, 0.050");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        cell_fall (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        rise_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
        fall_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        when : "A";
        cell_rise (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        cell_fall (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        rise_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
        fall_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        cell_fall (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        rise_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
        fall_transition (t) {
          index_1 ("0.01, 1.01");
          index_2 ("0.001, 0.1");
          values ("0.500, 0.500", "0.500, 0.500");
        }
      }
    }
  }
}
