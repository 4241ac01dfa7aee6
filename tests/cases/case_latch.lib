library (case_latch_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0118, 0.0234");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 1.25");
    index_2 ("0.02, 0.5, 1.25");
  }
  lu_table_template (WIDTH_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.5, 1.25");
  }
  cell (case_latch) {
    area : 30.8448;
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.300, 0.301, 0.302", \
            "0.310, 0.311, 0.312", \
            "0.320, 0.321, 0.322" \
          );
        }
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.400, 0.401, 0.402", \
            "0.410, 0.411, 0.412", \
            "0.420, 0.421, 0.422" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_fall (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.600, 0.601, 0.602", \
            "0.610, 0.611, 0.612", \
            "0.620, 0.621, 0.622" \
          );
        }
        fall_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.800, 0.801, 0.802", \
            "0.810, 0.811, 0.812", \
            "0.820, 0.821, 0.822" \
          );
        }
        cell_rise (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.500, 0.501, 0.502", \
            "0.510, 0.511, 0.512", \
            "0.520, 0.521, 0.522" \
          );
        }
        rise_transition (DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0118, 0.0234");
          values ( \
            "0.700, 0.701, 0.702", \
            "0.710, 0.711, 0.712", \
            "0.720, 0.721, 0.722" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.02, 0.5, 1.25");
          index_2 ("0.02, 0.5, 1.25");
          values ( \
            "-0.041, -0.032, -0.024", \
            "-0.151, -0.142, -0.134", \
            "-0.261, -0.252, -0.244" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.02, 0.5, 1.25");
          index_2 ("0.02, 0.5, 1.25");
          values ( \
            "0.023, 0.136, 0.207", \
            "-0.087, 0.025, 0.097", \
            "-0.197, -0.085, -0.013" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.02, 0.5, 1.25");
          index_2 ("0.02, 0.5, 1.25");
          values ( \
            "0.067, 0.058, 0.049", \
            "0.177, 0.168, 0.159", \
            "0.287, 0.278, 0.269" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.02, 0.5, 1.25");
          index_2 ("0.02, 0.5, 1.25");
          values ( \
            "0.089, -0.016, -0.083", \
            "0.199, 0.094, 0.027", \
            "0.309, 0.204, 0.137" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (WIDTH_3) {
          index_1 ("0.02, 0.5, 1.25");
          values ("0.135, 0.75, 1.5");
        }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
