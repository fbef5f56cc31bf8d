/* Our four cells with made-up leakage: a cell's state k (its inputs read as a binary number in
   CDL port order) leaks base + k pW, with bases 10, 20, 30 and 40 for xor2, xnor2, eq2 and cmpgt. */
library ("sleep_case_tt") {
  leakage_power_unit : "1pW";
  nom_voltage : 1.8;
  nom_temperature : 25;
  cell ("sa_xor2_1") {
    leakage_power () {
      value : 10;
      when : "!A&!B";
    }
    leakage_power () {
      value : 11;
      when : "!A&B";
    }
    leakage_power () {
      value : 12;
      when : "A&!B";
    }
    leakage_power () {
      value : 13;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A^B";
    }
  }
  cell ("sa_xnor2_1") {
    leakage_power () {
      value : 20;
      when : "!A&!B";
    }
    leakage_power () {
      value : 21;
      when : "!A&B";
    }
    leakage_power () {
      value : 22;
      when : "A&!B";
    }
    leakage_power () {
      value : 23;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A^B)";
    }
  }
  cell ("sa_eq2_1") {
    leakage_power () {
      value : 30;
      when : "!A1&!A0&!B1&!B0";
    }
    leakage_power () {
      value : 31;
      when : "!A1&!A0&!B1&B0";
    }
    leakage_power () {
      value : 32;
      when : "!A1&!A0&B1&!B0";
    }
    leakage_power () {
      value : 33;
      when : "!A1&!A0&B1&B0";
    }
    leakage_power () {
      value : 34;
      when : "!A1&A0&!B1&!B0";
    }
    leakage_power () {
      value : 35;
      when : "!A1&A0&!B1&B0";
    }
    leakage_power () {
      value : 36;
      when : "!A1&A0&B1&!B0";
    }
    leakage_power () {
      value : 37;
      when : "!A1&A0&B1&B0";
    }
    leakage_power () {
      value : 38;
      when : "A1&!A0&!B1&!B0";
    }
    leakage_power () {
      value : 39;
      when : "A1&!A0&!B1&B0";
    }
    leakage_power () {
      value : 40;
      when : "A1&!A0&B1&!B0";
    }
    leakage_power () {
      value : 41;
      when : "A1&!A0&B1&B0";
    }
    leakage_power () {
      value : 42;
      when : "A1&A0&!B1&!B0";
    }
    leakage_power () {
      value : 43;
      when : "A1&A0&!B1&B0";
    }
    leakage_power () {
      value : 44;
      when : "A1&A0&B1&!B0";
    }
    leakage_power () {
      value : 45;
      when : "A1&A0&B1&B0";
    }
    pin ("A1") {
      direction : "input";
    }
    pin ("A0") {
      direction : "input";
    }
    pin ("B1") {
      direction : "input";
    }
    pin ("B0") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "!(A1^B1)&!(A0^B0)";
    }
  }
  cell ("sa_cmpgt_1") {
    leakage_power () {
      value : 40;
      when : "!EQ_in&!GT_in&!A&!B";
    }
    leakage_power () {
      value : 41;
      when : "!EQ_in&!GT_in&!A&B";
    }
    leakage_power () {
      value : 42;
      when : "!EQ_in&!GT_in&A&!B";
    }
    leakage_power () {
      value : 43;
      when : "!EQ_in&!GT_in&A&B";
    }
    leakage_power () {
      value : 44;
      when : "!EQ_in&GT_in&!A&!B";
    }
    leakage_power () {
      value : 45;
      when : "!EQ_in&GT_in&!A&B";
    }
    leakage_power () {
      value : 46;
      when : "!EQ_in&GT_in&A&!B";
    }
    leakage_power () {
      value : 47;
      when : "!EQ_in&GT_in&A&B";
    }
    leakage_power () {
      value : 48;
      when : "EQ_in&!GT_in&!A&!B";
    }
    leakage_power () {
      value : 49;
      when : "EQ_in&!GT_in&!A&B";
    }
    leakage_power () {
      value : 50;
      when : "EQ_in&!GT_in&A&!B";
    }
    leakage_power () {
      value : 51;
      when : "EQ_in&!GT_in&A&B";
    }
    leakage_power () {
      value : 52;
      when : "EQ_in&GT_in&!A&!B";
    }
    leakage_power () {
      value : 53;
      when : "EQ_in&GT_in&!A&B";
    }
    leakage_power () {
      value : 54;
      when : "EQ_in&GT_in&A&!B";
    }
    leakage_power () {
      value : 55;
      when : "EQ_in&GT_in&A&B";
    }
    pin ("EQ_in") {
      direction : "input";
    }
    pin ("GT_in") {
      direction : "input";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("EQ_out") {
      direction : "output";
      function : "EQ_in&!(A^B)";
    }
    pin ("GT_out") {
      direction : "output";
      function : "GT_in|(EQ_in&A&!B)";
    }
  }
}
