/* Made-up power groups in the layout of fugue::write_liberty, for power_check.test.
   The cell is a toggle flop (QN inverts on each rising CLK); every number is
   chosen for hand checks and comes from no simulation. */
library (power_groups) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  power_lut_template (fugue_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template (fugue_passive) {
    variable_1 : input_transition_time;
  }
  cell (TOGGLE) {
    cell_leakage_power : 250;
    leakage_power () {
      when : "!CLK * !QN";
      value : 100;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK * QN";
      value : 200;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK * !QN";
      value : 300;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK * QN";
      value : 400;
      related_pg_pin : VDD;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.25;
      internal_power () {
        when : "!QN";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (fugue_passive) {
          index_1 ("10, 30");
          values ("1, 3");
        }
      }
      internal_power () {
        when : "QN";
        related_pg_pin : VDD;
        rise_power (scalar) {
          values ("0");
        }
        fall_power (fugue_passive) {
          index_1 ("10, 30");
          values ("2, 4");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (fugue_power) {
          index_1 ("10, 30");
          index_2 ("1, 3");
          values ( \
            "10, 20", \
            "30, 40" \
          );
        }
        fall_power (fugue_power) {
          index_1 ("10, 30");
          index_2 ("1, 3");
          values ( \
            "5, 7", \
            "9, 11" \
          );
        }
      }
    }
  }
}
