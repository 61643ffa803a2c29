/* Test input for lexadd-views: a one-cell library in the layout that lexadd-char writes */
library ("lexadd__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template ("lexadd_delay_5x5") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
  }
  cell ("demo_xor") {
    area : 5;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        when : "!B";
        cell_rise ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
            "0.021, 0.022, 0.023, 0.024, 0.025", \
            "0.031, 0.032, 0.033, 0.034, 0.035", \
            "0.041, 0.042, 0.043, 0.044, 0.045", \
            "0.051, 0.052, 0.053, 0.054, 0.055");
        }
        rise_transition ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1");
        }
        cell_fall ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.111, 0.112, 0.113, 0.114, 0.115", \
            "0.121, 0.122, 0.123, 0.124, 0.125", \
            "0.131, 0.132, 0.133, 0.134, 0.135", \
            "0.141, 0.142, 0.143, 0.144, 0.145", \
            "0.151, 0.152, 0.153, 0.154, 0.155");
        }
        fall_transition ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1", "0.1, 0.1, 0.1, 0.1, 0.1");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        when : "B";
        cell_rise ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.211, 0.212, 0.213, 0.214, 0.215", \
            "0.221, 0.222, 0.223, 0.224, 0.225", \
            "0.231, 0.232, 0.233, 0.234, 0.235", \
            "0.241, 0.242, 0.243, 0.244, 0.245", \
            "0.251, 0.252, 0.253, 0.254, 0.255");
        }
        cell_fall ("lexadd_delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.025, 0.07");
          values ("0.011, 0.012, 0.013, 0.014, 0.015", \
            "0.021, 0.022, 0.023, 0.024, 0.025", \
            "0.031, 0.032, 0.033, 0.034, 0.035", \
            "0.041, 0.042, 0.043, 0.044, 0.045", \
            "0.051, 0.052, 0.053, 0.054, 0.055");
        }
      }
    }
  }
}
