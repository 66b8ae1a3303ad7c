library (comment) {
  delay_model : table_lookup;
  /* no closing mark
}
