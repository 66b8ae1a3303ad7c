library (string) {
  comment : "no closing quote;
  delay_model : table_lookup;
}
