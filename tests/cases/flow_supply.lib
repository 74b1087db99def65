library (flow_supply) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.40;
}
