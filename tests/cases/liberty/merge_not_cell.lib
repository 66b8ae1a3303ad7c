library (inner) {
  delay_model : table_lookup;
}
