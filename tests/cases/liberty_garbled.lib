/* A library cut off inside a table template, for the Liberty tests */
library (garbled_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    index_1 ("0.0186, 0.0966,
