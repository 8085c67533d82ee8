/*
 reg1x2, typ corner: mos_tt, 1.20 V, 25 C (eslice specification, section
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
 state the cell settles in, 1 ns after E has fallen below 10 % and D has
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
library (reg1x2_typ_1p20V_25C) {
  comment : "eslice reg1x2, typ corner (eslice specification, section 9)";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (reg1x2_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : reg1x2_typ_1p20V_25C;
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
    cell_leakage_power : 762.996;
    leakage_power () {
      value : 618.863;
      when : "!D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 709.225;
      when : "!D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 709.224;
      when : "!D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 799.586;
      when : "!D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 781.424;
      when : "D[0]&!D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 624.108;
      when : "D[0]&!D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 871.785;
      when : "D[0]&!D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 714.47;
      when : "D[0]&!D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 781.424;
      when : "!D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 871.786;
      when : "!D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 624.108;
      when : "!D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 714.47;
      when : "!D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 943.985;
      when : "D[0]&D[1]&!E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 786.669;
      when : "D[0]&D[1]&!E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 786.669;
      when : "D[0]&D[1]&!E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 629.353;
      when : "D[0]&D[1]&!E&Q[0]&Q[1]";
    }
    leakage_power () {
      value : 817.95;
      when : "!D[0]&!D[1]&E&!Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 823.196;
      when : "D[0]&!D[1]&E&Q[0]&!Q[1]";
    }
    leakage_power () {
      value : 823.195;
      when : "!D[0]&D[1]&E&!Q[0]&Q[1]";
    }
    leakage_power () {
      value : 828.441;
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
              "0.207209, 0.346281, 0.580516, 1.2347", \
              "0.368959, 0.508284, 0.743251, 1.39745", \
              "0.673895, 0.814062, 1.04951, 1.70428", \
              "0.980885, 1.12191, 1.3574, 2.01245" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0340416, 0.206028, 0.546406, 1.4959", \
              "0.0325302, 0.205871, 0.546478, 1.49595", \
              "0.0323635, 0.206177, 0.546564, 1.49601", \
              "0.0328177, 0.20643, 0.546679, 1.49599" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.240957, 0.394767, 0.648408, 1.34674", \
              "0.384213, 0.538455, 0.794421, 1.50371", \
              "0.62645, 0.782252, 1.03919, 1.75254", \
              "0.823612, 0.980921, 1.23789, 1.95181" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0343109, 0.212523, 0.560962, 1.53385", \
              "0.0333951, 0.212869, 0.561068, 1.53392", \
              "0.0336066, 0.213157, 0.561588, 1.53448", \
              "0.0347116, 0.213687, 0.561637, 1.53489" \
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
              "0.181021, 0.32056, 0.555539, 1.20715", \
              "0.337146, 0.476879, 0.712431, 1.36653", \
              "0.547309, 0.688456, 0.924344, 1.58005", \
              "0.703895, 0.846206, 1.08201, 1.73782" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0327181, 0.20591, 0.546442, 1.49594", \
              "0.0328595, 0.206226, 0.546531, 1.49599", \
              "0.0347421, 0.206652, 0.547048, 1.49659", \
              "0.0361852, 0.206593, 0.547032, 1.4969" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.192952, 0.347585, 0.603686, 1.3101", \
              "0.349773, 0.504776, 0.761287, 1.47258", \
              "0.562284, 0.720533, 0.976569, 1.68899", \
              "0.720432, 0.881053, 1.13726, 1.84985" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0334402, 0.212565, 0.560875, 1.53385", \
              "0.0357367, 0.212235, 0.560669, 1.53383", \
              "0.0420757, 0.212298, 0.559736, 1.53263", \
              "0.0453842, 0.212907, 0.55994, 1.53209" \
            );
          }
        }
        internal_power () {
          related_pin : "D[0]";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0406017, 0.0399867, 0.0398515, 0.0397467", \
              "0.0512883, 0.0511445, 0.0510138, 0.0508876", \
              "0.0834035, 0.0833367, 0.0832833, 0.0831975", \
              "0.123571, 0.123505, 0.123485, 0.123416" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0605748, 0.060017, 0.0599913, 0.0600682", \
              "0.0677433, 0.0675978, 0.0674841, 0.0677545", \
              "0.0884197, 0.0883777, 0.0883166, 0.0882566", \
              "0.110607, 0.110567, 0.110539, 0.110472" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0364647, 0.0363487, 0.03634, 0.0363629", \
              "0.0492783, 0.0491932, 0.0492003, 0.0492132", \
              "0.0726715, 0.0725824, 0.07258, 0.0725805", \
              "0.0955618, 0.0954753, 0.0954675, 0.0954698" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0351037, 0.0351254, 0.0351373, 0.0351646", \
              "0.0491182, 0.0490816, 0.0490882, 0.049098", \
              "0.0733755, 0.0732791, 0.0732786, 0.0733039", \
              "0.0968189, 0.0967028, 0.0966999, 0.0967023" \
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
              "0.214755, 0.354811, 0.589021, 1.24322", \
              "0.378678, 0.518776, 0.75373, 1.40789", \
              "0.691791, 0.832754, 1.06818, 1.72295", \
              "1.007, 1.14864, 1.38417, 2.03922" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0353984, 0.20599, 0.54656, 1.49597", \
              "0.0339408, 0.206207, 0.546592, 1.496", \
              "0.0337338, 0.206105, 0.546586, 1.49607", \
              "0.0342119, 0.206647, 0.546643, 1.49603" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.248878, 0.40353, 0.657179, 1.35541", \
              "0.393346, 0.548496, 0.804456, 1.5137", \
              "0.640235, 0.796865, 1.05377, 1.76712", \
              "0.841407, 0.999652, 1.25663, 1.97055" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0351064, 0.212965, 0.561006, 1.53393", \
              "0.0341821, 0.212844, 0.561109, 1.53395", \
              "0.034397, 0.213542, 0.561663, 1.53453", \
              "0.0355778, 0.213986, 0.56172, 1.53493" \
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
              "0.186164, 0.326639, 0.561668, 1.21322", \
              "0.343457, 0.48416, 0.719658, 1.37376", \
              "0.557866, 0.699904, 0.935742, 1.59143", \
              "0.716564, 0.859638, 1.09542, 1.75126" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0341147, 0.20613, 0.546488, 1.49598", \
              "0.03425, 0.206195, 0.546574, 1.49605", \
              "0.0362024, 0.206579, 0.547184, 1.49661", \
              "0.0377141, 0.206927, 0.547129, 1.49694" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.198546, 0.354013, 0.610109, 1.31652", \
              "0.355814, 0.511863, 0.768371, 1.47965", \
              "0.570962, 0.730553, 0.98666, 1.69908", \
              "0.731026, 0.893344, 1.14948, 1.86208" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0343906, 0.212647, 0.561019, 1.53393", \
              "0.0368147, 0.212554, 0.560667, 1.53387", \
              "0.0434843, 0.212861, 0.559824, 1.53269", \
              "0.0468756, 0.213457, 0.55998, 1.53221" \
            );
          }
        }
        internal_power () {
          related_pin : "D[1]";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0406017, 0.0399867, 0.0398515, 0.0397467", \
              "0.0512883, 0.0511445, 0.0510138, 0.0508876", \
              "0.0834035, 0.0833367, 0.0832833, 0.0831975", \
              "0.123571, 0.123505, 0.123485, 0.123416" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0605748, 0.060017, 0.0599913, 0.0600682", \
              "0.0677433, 0.0675978, 0.0674841, 0.0677545", \
              "0.0884197, 0.0883777, 0.0883166, 0.0882566", \
              "0.110607, 0.110567, 0.110539, 0.110472" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0364647, 0.0363487, 0.03634, 0.0363629", \
              "0.0492783, 0.0491932, 0.0492003, 0.0492132", \
              "0.0726715, 0.0725824, 0.07258, 0.0725805", \
              "0.0955618, 0.0954753, 0.0954675, 0.0954698" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0351037, 0.0351254, 0.0351373, 0.0351646", \
              "0.0491182, 0.0490816, 0.0490882, 0.049098", \
              "0.0733755, 0.0732791, 0.0732786, 0.0733039", \
              "0.0968189, 0.0967028, 0.0966999, 0.0967023" \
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
        capacitance : 0.0106049;
        rise_capacitance : 0.0105388;
        rise_capacitance_range (0.00861625, 0.0105388);
        fall_capacitance : 0.0106709;
        fall_capacitance_range (0.00864621, 0.0106709);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.142723, -0.263578, -0.34689, -0.455943", \
              "-0.366574, -0.46344, -0.531748, -0.627043", \
              "-0.585876, -0.684406, -0.77666, -0.880264", \
              "-0.883229, -0.989594, -1.16502, -1.29799" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.169808, -0.28505, -0.358032, -0.458734", \
              "-0.370884, -0.528951, -0.636629, -0.758128", \
              "-0.545, -0.74943, -0.979729, -1.17655", \
              "-0.736941, -0.96219, -1.33305, -1.75195" \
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
              "0.143217, 0.263876, 0.347169, 0.45644", \
              "0.366877, 0.463917, 0.532117, 0.627336", \
              "0.586162, 0.684779, 0.776912, 0.880624", \
              "0.883484, 0.991088, 1.16538, 1.29846" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.170301, 0.285347, 0.358311, 0.45923", \
              "0.371181, 0.529422, 0.636995, 0.758419", \
              "0.545279, 0.749796, 0.979977, 1.17691", \
              "0.737189, 0.962481, 1.33341, 1.75242" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00691677, 0.00676876, 0.0110274, 0.017829");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0179346, 0.0180657, 0.0224418, 0.0293349");
          }
        }
        internal_power () {
          when : "!E&Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00165519, 0.00148558, 0.00573654, 0.0125369");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0232491, 0.0233655, 0.0277334, 0.0346253");
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 2.5074;
        capacitance : 0.0105896;
        rise_capacitance : 0.0105246;
        rise_capacitance_range (0.00862952, 0.0105246);
        fall_capacitance : 0.0106547;
        fall_capacitance_range (0.00865687, 0.0106547);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.151616, -0.274878, -0.360289, -0.469849", \
              "-0.379896, -0.480122, -0.550925, -0.648441", \
              "-0.605614, -0.703801, -0.800826, -0.907298", \
              "-0.911051, -1.012, -1.19086, -1.32824" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.178179, -0.299601, -0.378116, -0.482562", \
              "-0.381277, -0.544017, -0.65968, -0.78467", \
              "-0.55839, -0.763333, -1.00231, -1.20296", \
              "-0.753322, -0.978232, -1.35161, -1.77617" \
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
              "0.15211, 0.275176, 0.360568, 0.470345", \
              "0.380198, 0.480598, 0.551293, 0.648734", \
              "0.6059, 0.704174, 0.801078, 0.907659", \
              "0.911307, 1.0123, 1.19122, 1.32872" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.178672, 0.299898, 0.378395, 0.483058", \
              "0.381574, 0.544488, 0.660046, 0.784961", \
              "0.558669, 0.763699, 1.00256, 1.20332", \
              "0.753571, 0.978523, 1.35197, 1.77663" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00779997, 0.00758743, 0.0117843, 0.0185336");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0185028, 0.0185708, 0.0228861, 0.0297266");
          }
        }
        internal_power () {
          when : "!E&Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00253725, 0.00230484, 0.00649361, 0.0132417");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0238164, 0.0238711, 0.0281779, 0.0350171");
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0225171;
      rise_capacitance : 0.0222136;
      rise_capacitance_range (0.0186733, 0.0222136);
      fall_capacitance : 0.0228206;
      fall_capacitance_range (0.0191228, 0.0228206);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.126814, 1.74201, 4.2609, 8.45906");
        }
      }
      internal_power () {
        when : "!D[0]&!Q[0]&!D[1]&!Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("-0.000485899, 7.95277e-05, 0.00880257, 0.0223552");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0281165, 0.0292208, 0.0381075, 0.0517942");
        }
      }
      internal_power () {
        when : "D[0]&Q[0]&D[1]&Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00164089, 0.00222004, 0.0109406, 0.0244931");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0259778, 0.0270727, 0.035956, 0.0496431");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
