/* Made-up library for tests/test_adders_sta.py, written for that test and no figure of a real
   cell: an inverter whose delay is 0.010 ns plus 0.1 of its input slew past 0.02 ns and whose
   slew is 0.040 ns everywhere, and an a21oi whose three B1 states have unequal tables (A1&!A2 the
   slowest, !A1&A2 the fastest), so that a swapped state or edge shows. A1 and A2 are fast
   unconditional arcs. No sdf_cond is given. */
library (adders_sta) {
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
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.02");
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
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.018, 0.018");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.018, 0.018");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.040, 0.040", "0.040, 0.040");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.040, 0.040", "0.040, 0.040");
        }
      }
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 1;
    pin (A1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.010, 0.010");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.010, 0.010");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.020", "0.020, 0.020");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        cell_rise (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.010, 0.010");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.010, 0.010", "0.010, 0.010");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.020", "0.020, 0.020");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.020", "0.020, 0.020");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&!A2";
        cell_rise (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.040, 0.100", "0.050, 0.120");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.025, 0.070", "0.030, 0.085");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.050, 0.150", "0.060, 0.170");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.030, 0.100", "0.040, 0.115");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "!A1&A2";
        cell_rise (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.030, 0.080", "0.045, 0.095");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.060", "0.028, 0.072");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.030, 0.110", "0.035, 0.125");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.020, 0.080", "0.026, 0.092");
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        when : "A1&!A2";
        cell_rise (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.060, 0.140", "0.070, 0.160");
        }
        cell_fall (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.035, 0.090", "0.045, 0.105");
        }
        rise_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.080, 0.200", "0.090, 0.230");
        }
        fall_transition (t) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.045, 0.130", "0.055, 0.150");
        }
      }
    }
  }
}
