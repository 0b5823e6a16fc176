library ("probe") {
  cell ("asqual__buf_1") {
    pin ("A") {
      capacitance : 0.0016
    }
  }
}
