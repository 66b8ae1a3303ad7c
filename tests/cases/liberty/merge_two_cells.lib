cell (first) {
  area : 1;
}
cell (second) {
  area : 1;
}
