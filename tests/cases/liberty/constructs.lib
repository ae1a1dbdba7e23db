/* Every construct the reader knows, in a made-up library.
   A comment over two lines. */
library (constructs) {
  delay_model : table_lookup; /* a comment after a statement */
  time_unit : "1ps";
  bare_unit : 1ps;
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  neg : -0.25;
  expo : 1.5e-3;
  expo_plus : -2E+2;
  lu_table_template (tmpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  cell (INV) {
    area : 0.05;
    long_text : "first
second";
    pin (A) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance_range (0.4, 0.5);
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise (tmpl) {
          index_1 ("5, 10");
          index_2 ("0.25, 1");
          values ( \
            "1, 2", \
            "3, 4e1" \
          );
        }
      }
    }
  }
}
