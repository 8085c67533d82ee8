/*
 dice_latch, slow corner: mos_ss, 1.08 V, 125 C (eslice specification,
 section 9). Written by the eslice characterizer (char/eslice_char.py,
 ngspice in batch) from build/dice_latch/ext/dice_latch.spice (Magic
 extraction with parasitic capacitance, every MOS with pre_layout=0).
 docs/characterization.md defines every entry and how it is measured.

 Thresholds as the kit's: delay at 50 % of input and output, slew
 20 %-80 %, slew_derate_from_library 1.

 Axes, subsets of the kit's own indices holding the least and the greatest
 of each: input slews 0.0186, 0.3294, 1.263, 2.5074 ns (kit
 TIMING_DELAY_7x7ds1 positions 1, 4, 6, 7 of 7); loads 0.001, 0.039, 0.108,
 0.3 pF (positions 1, 3, 5, 7 of 7); setup, hold and min_pulse_width on the
 kit's CONSTRAINT_4x4 index 0.0186, 0.51636, 1.263, 2.5074 ns (index_1 the
 D slew, index_2 the E slew); 0.001 pF on every output for these, the pin
 capacitance and the input-pin power.

 Input edges: the output edge of an inverter (0.74/1.12 um, fast input,
 50 fF load), scaled so that its 20 %-80 % time equals the index
 (char/edges.py).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 2 ns after E has fallen below 10 % and D has
 passed 90 % of its swing: every output within 10 % of a rail (else neither
 passes).  Setup: the earliest-closing E at which the cell settles in the
 new value.  Hold: the latest D edge after which the cell settles in the
 old value with Q never crossing 50 % toward the new one.  min_pulse_width
 of E high (50 % to 50 %): the narrowest pulse that reaches full swing at
 the pin and after which the cell settles in the new value, judged the same
 way, for both data values (the greater is written).

 Each is the end of a bisection bracket on its safe side: ends simulated
 first, then a fixed count of halvings until it is under 0.5 ps.  Largest
 time step: 20 ps in these searches, 20 ps in the delay and power runs (a
 tenth of the output's 20 %-80 % time near each output edge), 20 ps in the
 pin runs; the PWL vertices of each input edge are breakpoints.

 Internal power (pJ per transition): the energy the supply delivers from
 the start of the input edge until the cell has settled, less what it
 delivers into the loads (C V^2 of an output that rises) and less the
 static power over that window; split equally among the outputs that
 switch.  Input pins: the same for edges that switch no output, per state
 (when).

 Pin capacitance: the charge the pin's source delivers from the start of
 its edge to its 50 % point, over half the swing, at every input slew and
 state; rise and fall capacitance the greatest, the range least to
 greatest, capacitance the mean of rise and fall.  Leakage per state: the
 DC power delivered by every source (the supply and each input at its
 level); cell_leakage_power the mean.  Not characterized: wire loads.
*/
library (dice_latch_slow_1p08V_125C) {
  comment : "eslice dice_latch, slow corner (eslice specification, section 9)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (dice_latch_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : dice_latch_slow_1p08V_125C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_4x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  lu_table_template (TIMING_DELAY_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.039, 0.108, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_4x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.3294, 1.263, 2.5074");
  }
  cell (dice_latch) {
    area : 73.1808;
    cell_leakage_power : 2091.87;
    leakage_power () {
      value : 1686.83;
      when : "!D&!E&!Q";
    }
    leakage_power () {
      value : 2055.46;
      when : "!D&!E&Q";
    }
    leakage_power () {
      value : 2653.88;
      when : "D&!E&!Q";
    }
    leakage_power () {
      value : 1658.91;
      when : "D&!E&Q";
    }
    leakage_power () {
      value : 2262.03;
      when : "!D&E&!Q";
    }
    leakage_power () {
      value : 2234.11;
      when : "D&E&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.336171, 0.555622, 0.922649, 1.94651", \
            "0.522306, 0.741646, 1.10926, 2.13296", \
            "0.905067, 1.12495, 1.49345, 2.51787", \
            "1.27694, 1.49804, 1.86675, 2.89174" \
          );
        }
        rise_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.052971, 0.316429, 0.842751, 2.30933", \
            "0.0510517, 0.316466, 0.842785, 2.30932", \
            "0.0495438, 0.316847, 0.843146, 2.30961", \
            "0.0499841, 0.317228, 0.843312, 2.30992" \
          );
        }
        cell_fall (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.381775, 0.639022, 1.06949, 2.26069", \
            "0.547618, 0.805128, 1.23756, 2.43686", \
            "0.87763, 1.1366, 1.57049, 2.77551", \
            "1.16566, 1.42636, 1.86078, 3.06703" \
          );
        }
        fall_transition (TIMING_DELAY_4x4) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.039, 0.108, 0.3");
          values ( \
            "0.0538799, 0.353681, 0.93889, 2.57103", \
            "0.0528979, 0.353732, 0.938892, 2.57103", \
            "0.0520477, 0.354497, 0.939651, 2.57142", \
            "0.0530561, 0.355051, 0.940221, 2.57227" \
          );
        }
      }
      timing () {
        related_pin : "E";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_4x4) {
          index_1 (