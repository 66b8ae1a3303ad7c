library (extra) {
  cell (c1) {
    area : 1;
  }
}
}
