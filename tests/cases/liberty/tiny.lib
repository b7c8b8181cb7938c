/* written for tests/test_compare.py: one inverter with 2x2 tables and one input energy table */
library ("tiny") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template ("input_2") {
    variable_1 : input_transition_time;
    index_1 ("1, 2");
  }
  cell ("tiny__inv_1") {
    area : 2.5;
    cell_leakage_power : 0.5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power ("input_2") {
          index_1 ("0.1, 0.3");
          values ("0.004, 0.008");
        }
        fall_power ("input_2") {
          index_1 ("0.1, 0.3");
          values ("-0.004, -0.006");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.10, 0.20", \
                  "0.14, 0.26");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.05, 0.09", \
                  "0.07, 0.13");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.06, 0.12", "0.08, 0.14");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.04, 0.08", "0.06, 0.10");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.010, 0.030", "0.012, 0.032");
        }
        fall_power ("delay_2x2") {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("-0.004, -0.020", "-0.002, -0.018");
        }
      }
    }
  }
}
