/*
 reg1x2, slow corner: mos_ss, 1.08 V, 125 C (eslice specification, section
 9). Written by the eslice characterizer (char/eslice_char.py, ngspice in
 batch) from build/reg1x2/ext/reg1x2.spice (Magic extraction with parasitic
 capacitance, every MOS with pre_layout=0).  docs/characterization.md
 defines every entry and how it is measured.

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
library (reg1x2_slow_1p08V_125C) {
  comment : "eslice reg1x2, slow corner (eslice specification, section 9)";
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
  operating_conditions (reg1x2_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : reg1x2_slow_1p08V_125C;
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
  type (bus_D_1_0) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  type (bus_Q_1_0) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (reg1x2) {
    area : 172.973;
    cell_leakage_power : 4122.4;
    leakage_power () {
      value : 3375.33;
      when : "!D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3743.95;
      when : "!D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3742.9;
      when : "!D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4111.53;
      when : "!D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4342.37;
      when : "D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3347.41;
      when : "D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4709.95;
      when : "D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3714.98;
      when : "D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4342.37;
      when : "!D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4711;
      when : "!D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 3346.36;
      when : "!D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3714.98;
      when : "!D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 5309.42;
      when : "D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4314.45;
      when : "D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4313.4;
      when : "D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 3318.44;
      when : "D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4525.72;
      when : "!D[0]&!D[1]&E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4497.8;
      when : "D[0]&!D[1]&E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 4496.75;
      when : "!D[0]&D[1]&E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 4468.83;
      when : "D[0]&D[1]&E&Q[0]&Q[1]";
    }
    bus (Q) {
      bus_type : bus_Q_1_0;
      direction : "output";
      function : "IQ";
      pin (Q[0]) {
        direction : "output";
        min_capacitance : 0.001;
        max_capacitance : 0.3;
        timing () {
          related_pin : "D[0]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.342693, 0.560664, 0.927173, 1.95071", \
              "0.529039, 0.747147, 1.1144, 2.13769", \
              "0.913782, 1.13254, 1.50083, 2.52489", \
              "1.28801, 1.50804, 1.87661, 2.90129" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0540185, 0.318457, 0.844571, 2.31117", \
              "0.0523058, 0.31848, 0.844596, 2.31117", \
              "0.0509687, 0.318725, 0.844783, 2.31132", \
              "0.0515098, 0.319026, 0.844901, 2.31152" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.390312, 0.646593, 1.07647, 2.26715", \
              "0.556949, 0.813653, 1.24561, 2.44437", \
              "0.890585, 1.14856, 1.58219, 2.78678", \
              "1.18237, 1.442, 1.87617, 3.08203" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0568941, 0.355817, 0.940885, 2.57302", \
              "0.0558867, 0.355766, 0.940909, 2.57304", \
              "0.0546328, 0.35645, 0.941458, 2.57337", \
              "0.0553854, 0.356881, 0.941994, 2.57405" \
            );
          }
        }
        timing () {
          related_pin : "E";
          sdf_edges : start_edge;
          timing_sense : non_unate;
          timing_type : rising_edge;
          cell_rise (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.295791, 0.514232, 0.881418, 1.89902", \
              "0.479971, 0.698751, 1.13664, 2.08838", \
              "0.778213, 0.998144, 1.36736, 2.39231", \
              "1.00179, 1.22376, 1.59295, 2.619" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0518414, 0.31815, 0.844569, 2.3111", \
              "0.0518706, 0.318508, 0.844619, 2.31116", \
              "0.0535158, 0.319385, 0.845321, 2.31186", \
              "0.0560106, 0.31962, 0.845659, 2.31268" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.314379, 0.571833, 1.00399, 2.20006", \
              "0.500523, 0.758356, 1.19171, 2.39276", \
              "0.798918, 1.06057, 1.49335, 2.69747", \
              "1.02236, 1.289, 1.72169, 2.92572" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.055184, 0.355712, 0.940878, 2.57301", \
              "0.0574798, 0.355402, 0.94083, 2.57306", \
              "0.0672693, 0.35496, 0.939339, 2.57218", \
              "0.074649, 0.355663, 0.938905, 2.57078" \
            );
          }
        }
        internal_power () {
          related_pin : "D[0]";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0326466, 0.0321554, 0.0320391, 0.0320405", \
              "0.0368462, 0.0367088, 0.0365885, 0.0364731", \
              "0.0521592, 0.0521112, 0.0520578, 0.0519442", \
              "0.070448, 0.070412, 0.0703828, 0.070315" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.048205, 0.0476861, 0.0476288, 0.0476488", \
              "0.0512215, 0.0510669, 0.050972, 0.0511378", \
              "0.062399, 0.0623434, 0.0622749, 0.0622533", \
              "0.0752624, 0.0752206, 0.0751864, 0.0751228" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0288126, 0.0287266, 0.028747, 0.028783", \
              "0.0347022, 0.0346857, 0.0346898, 0.0346892", \
              "0.0469707, 0.0469408, 0.0469429, 0.0469638", \
              "0.0577292, 0.057692, 0.0576951, 0.0577085" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0278777, 0.027864, 0.0278764, 0.0278876", \
              "0.0347105, 0.0346863, 0.0346895, 0.0347034", \
              "0.0474051, 0.0473606, 0.0473624, 0.047372", \
              "0.0584966, 0.058438, 0.0584372, 0.0584524" \
            );
          }
        }
      }
      pin (Q[1]) {
        direction : "output";
        min_capacitance : 0.001;
        max_capacitance : 0.3;
        timing () {
          related_pin : "D[1]";
          timing_sense : positive_unate;
          timing_type : combinational;
          cell_rise (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.357013, 0.576857, 0.943384, 1.96688", \
              "0.545335, 0.765182, 1.13245, 2.15572", \
              "0.939686, 1.16001, 1.52828, 2.55231", \
              "1.32498, 1.54663, 1.91515, 2.93983" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0564364, 0.318667, 0.844655, 2.31123", \
              "0.0547532, 0.318726, 0.84468, 2.31124", \
              "0.053335, 0.319021, 0.84487, 2.31141", \
              "0.053858, 0.319313, 0.844933, 2.31159" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.405483, 0.663374, 1.0932, 2.28376", \
              "0.573394, 0.831489, 1.26346, 2.46215", \
              "0.913331, 1.17265, 1.60625, 2.81082", \
              "1.21229, 1.47338, 1.90755, 3.11339" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0585269, 0.356187, 0.940978, 2.57311", \
              "0.0574744, 0.35603, 0.94101, 2.57312", \
              "0.0561406, 0.356814, 0.941562, 2.57345", \
              "0.0568522, 0.357389, 0.942098, 2.57411" \
            );
          }
        }
        timing () {
          related_pin : "E";
          sdf_edges : start_edge;
          timing_sense : non_unate;
          timing_type : rising_edge;
          cell_rise (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.305626, 0.525955, 0.893057, 1.91058", \
              "0.489975, 0.710454, 1.07869, 2.10001", \
              "0.79407, 1.01552, 1.38468, 2.40962", \
              "1.02121, 1.24459, 1.61376, 2.63979" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.054404, 0.318665, 0.844603, 2.31117", \
              "0.054397, 0.318949, 0.844676, 2.31125", \
              "0.0560208, 0.31961, 0.845326, 2.3119", \
              "0.0585749, 0.319935, 0.8457, 2.31272" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.325057, 0.584094, 1.01623, 2.21225", \
              "0.510903, 0.770446, 1.20381, 2.40485", \
              "0.811617, 1.07577, 1.50857, 2.71271", \
              "1.03713, 1.30675, 1.73943, 2.94348" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0571103, 0.355994, 0.940985, 2.57307", \
              "0.0595179, 0.355723, 0.940929, 2.57314", \
              "0.0698778, 0.355339, 0.939443, 2.57228", \
              "0.0773435, 0.356148, 0.939048, 2.57092" \
            );
          }
        }
        internal_power () {
          related_pin : "D[1]";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0326466, 0.0321554, 0.0320391, 0.0320405", \
              "0.0368462, 0.0367088, 0.0365885, 0.0364731", \
              "0.0521592, 0.0521112, 0.0520578, 0.0519442", \
              "0.070448, 0.070412, 0.0703828, 0.070315" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.048205, 0.0476861, 0.0476288, 0.0476488", \
              "0.0512215, 0.0510669, 0.050972, 0.0511378", \
              "0.062399, 0.0623434, 0.0622749, 0.0622533", \
              "0.0752624, 0.0752206, 0.0751864, 0.0751228" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0288126, 0.0287266, 0.028747, 0.028783", \
              "0.0347022, 0.0346857, 0.0346898, 0.0346892", \
              "0.0469707, 0.0469408, 0.0469429, 0.0469638", \
              "0.0577292, 0.057692, 0.0576951, 0.0577085" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0278777, 0.027864, 0.0278764, 0.0278876", \
              "0.0347105, 0.0346863, 0.0346895, 0.0347034", \
              "0.0474051, 0.0473606, 0.0473624, 0.047372", \
              "0.0584966, 0.058438, 0.0584372, 0.0584524" \
            );
          }
        }
      }
    }
    bus (D) {
      bus_type : bus_D_1_0;
      direction : "input";
      pin (D[0]) {
        direction : "input";
        max_transition : 2.5074;
        capacitance : 0.0102622;
        rise_capacitance : 0.0101903;
        rise_capacitance_range (0.00834691, 0.0101903);
        fall_capacitance : 0.0103341;
        fall_capacitance_range (0.00833859, 0.0103341);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.228609, -0.353949, -0.442942, -0.548343", \
              "-0.496026, -0.590644, -0.655287, -0.74539", \
              "-0.773591, -0.836206, -0.90801, -0.992708", \
              "-1.13105, -1.17239, -1.30402, -1.41011" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.268395, -0.386157, -0.453855, -0.54349", \
              "-0.51106, -0.654567, -0.744832, -0.835425", \
              "-0.756249, -0.929238, -1.12133, -1.26267", \
              "-1.04025, -1.23314, -1.56158, -1.87747" \
            );
          }
        }
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : setup_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.228978, 0.354306, 0.44325, 0.548605", \
              "0.496388, 0.590912, 0.655684, 0.745697", \
              "0.773906, 0.836607, 0.908276, 0.994575", \
              "1.13132, 1.1727, 1.30591, 1.41108" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.268762, 0.386514, 0.454163, 0.543752", \
              "0.511417, 0.654831, 0.745226, 0.83573", \
              "0.756557, 0.929633, 1.12159, 1.26304", \
              "1.04051, 1.23345, 1.56232, 1.87795" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00586714, 0.00523877, 0.00652623, 0.00885786");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0145828, 0.0141182, 0.0153815, 0.0176711");
          }
        }
        internal_power () {
          when : "!E&Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00160311, 0.000963925, 0.00224394, 0.00457528");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0188874, 0.0184136, 0.0196675, 0.021954");
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 2.5074;
        capacitance : 0.0102481;
        rise_capacitance : 0.010178;
        rise_capacitance_range (0.00837648, 0.010178);
        fall_capacitance : 0.0103182;
        fall_capacitance_range (0.00836573, 0.0103182);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.245204, -0.372514, -0.465119, -0.571133", \
              "-0.517048, -0.614455, -0.683081, -0.773892", \
              "-0.801942, -0.865502, -0.943046, -1.02967", \
              "-1.16979, -1.20703, -1.3436, -1.45423" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.284214, -0.409691, -0.488637, -0.581718", \
              "-0.529245, -0.678116, -0.783061, -0.879039", \
              "-0.778719, -0.952491, -1.15929, -1.30889", \
              "-1.06826, -1.26151, -1.59412, -1.92428" \
            );
          }
        }
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : setup_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.245572, 0.372871, 0.465427, 0.571395", \
              "0.517411, 0.614723, 0.683875, 0.774198", \
              "0.802257, 0.865903, 0.943311, 1.03042", \
              "1.17005, 1.20735, 1.34435, 1.45472" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.284582, 0.410047, 0.488945, 0.58198", \
              "0.529601, 0.67838, 0.783455, 0.879344", \
              "0.779027, 0.952885, 1.15955, 1.30926", \
              "1.06852, 1.26181, 1.59486, 1.92476" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0066753, 0.00600568, 0.00725732, 0.00955733");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0151297, 0.0146243, 0.0158515, 0.0181077");
          }
        }
        internal_power () {
          when : "!E&Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00241096, 0.00173109, 0.00297529, 0.00527493");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0194335, 0.0189197, 0.0201375, 0.0223907");
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0217927;
      rise_capacitance : 0.0214878;
      rise_capacitance_range (0.0180973, 0.0214878);
      fall_capacitance : 0.0220975;
      fall_capacitance_range (0.0184027, 0.0220975);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.201655, 1.68598, 4.12385, 8.18696");
        }
      }
      internal_power () {
        when : "!D[0]&!Q[0]&!D[1]&!Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("7.32694e-05, -0.000530421, 0.00225968, 0.00696931");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0228339, 0.0225538, 0.0252599, 0.0298658");
        }
      }
      internal_power () {
        when : "D[0]&Q[0]&D[1]&Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00179153, 0.00120433, 0.00399093, 0.00870046");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.021108, 0.0208253, 0.0235272, 0.0281328");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
