/* Stand-in Liberty of INV_X1 and NAND4 at ss for the datasheet tests, with made-up figures that differ from pin to pin and from state to state. */
library (datasheet_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125.0;
  nom_voltage : 1.08;
  cell (INV_X1) {
    area : 7.2576;
    cell_leakage_power : 4.0;
    leakage_power () {
      when : "!A";
      value : 3.0;
    }
    leakage_power () {
      when : "A";
      value : 5.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NAND4) {
    area : 14.5152;
    cell_leakage_power : 5.66667;
    leakage_power () {
      when : "A&B&C&!D";
      value : 6.0;
    }
    leakage_power () {
      when : "A&B&C&D";
      value : 9.0;
    }
    leakage_power () {
      when : "!A&!B&!C&!D";
      value : 2.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
    }
  }
}
