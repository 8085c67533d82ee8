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
 50 fF load), thinned to within 0.2 % of the swing (1 % in the tails) and
 scaled so that its 20 %-80 % time equals the index (char/edges.py); the
 edges of a min_pulse_width pulse are linear ramps (0 to 100 % in the slew
 / 0.6).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.  Every measured event starts, and every delay event ends, with each
 output within 0.1 % of VDD of its rail.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 1 ns after E has fallen below 10 % and D has
 passed 90 % of its swing: every output within 10 % of a rail (else neither
 passes).  Setup: the earliest-closing E at which the cell settles in the
 new value.  Hold: the latest D edge after which the cell settles in the
 old value with Q never crossing 50 % toward the new one.  Each probe
 follows the same close and re-open of E.  min_pulse_width of E high (50 %
 to 50 %): the narrowest pulse of linear ramps that reaches full swing at
 the pin (the rising ramp at VDD when the falling one starts) and after
 which the cell settles in the new value, judged the same way, for both
 data values (the greater is written).

 Each is the end of a bisection bracket on its safe side: ends simulated
 first, then a fixed count of halvings until it is under 0.5 ps.  Largest
 time step: 20 ps in these searches, 20 ps in the delay and power runs (a
 tenth of the output's 20 %-80 % time near each output edge), 20 ps in the
 pin runs; the PWL vertices of each input edge are breakpoints; trapezoidal
 integration.  Every figure is proved finished: the probes just outside
 2 ps on each side give the outcomes of the search with the judging time
 doubled and with every largest step halved, simulated by a proving run
 (eslice::views) and kept in its proof record (views/proofs); a run that
 reads the record instead stops unless it holds exactly the probes of the
 figures that run found.

 Internal power (pJ per transition): the energy the supply delivers from
 the start of the input edge until the cell has settled, less what it
 delivers into the loads (C V^2 of an output that rises) and less the
 static power over that window; split equally among the outputs that
 switch.  Input pins: the same for edges that switch no output, per state
 (when).

 Pin capacitance: the charge the pin's source delivers from the start of
 its edge to its 50 % point, over half the swing, at every input slew and
 state; rise_capacitance the greatest of the rising edges, fall_capacitance
 the least of the falling edges, each range least to greatest, capacitance
 the mean of rise and fall.  Leakage per state: the DC power delivered by
 every source (the supply and each input at its level); cell_leakage_power
 the mean.  Not characterized: wire loads.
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
    cell_leakage_power : 762.997;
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
      value : 817.951;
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
              "0.206474, 0.345585, 0.579762, 1.23397", \
              "0.368959, 0.508284, 0.743251, 1.39745", \
              "0.673895, 0.814062, 1.04951, 1.70428", \
              "0.980885, 1.12191, 1.3574, 2.01245" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0340484, 0.205951, 0.546473, 1.49591", \
              "0.0325302, 0.205871, 0.546478, 1.49595", \
              "0.0323635, 0.206177, 0.546564, 1.49601", \
              "0.0328177, 0.20643, 0.546679, 1.49599" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.24095, 0.394749, 0.65003, 1.36254", \
              "0.384213, 0.538455, 0.794441, 1.5069", \
              "0.62645, 0.782252, 1.03919, 1.75257", \
              "0.823612, 0.980921, 1.23789, 1.95181" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0343124, 0.212729, 0.560932, 1.5338", \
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
              "0.180228, 0.319749, 0.555194, 1.21022", \
              "0.337146, 0.476879, 0.712493, 1.36777", \
              "0.547309, 0.688456, 0.924345, 1.58022", \
              "0.703895, 0.846206, 1.08201, 1.73784" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0326844, 0.205696, 0.546506, 1.49586", \
              "0.0328595, 0.206226, 0.546531, 1.49599", \
              "0.0347421, 0.206652, 0.547048, 1.49659", \
              "0.0361852, 0.206593, 0.547032, 1.4969" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.192203, 0.34689, 0.603732, 1.31738", \
              "0.349773, 0.504777, 0.761448, 1.4751", \
              "0.562284, 0.720533, 0.976574, 1.68937", \
              "0.720432, 0.881053, 1.13726, 1.84993" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0334325, 0.212591, 0.560956, 1.53388", \
              "0.0357367, 0.212235, 0.560669, 1.53382", \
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
              "0.0405152, 0.0399041, 0.0397792, 0.0397354", \
              "0.0512883, 0.0511445, 0.0510185, 0.0508746", \
              "0.0834035, 0.0833367, 0.0832833, 0.0831756", \
              "0.123571, 0.123505, 0.123485, 0.123417" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0605869, 0.0600173, 0.0599049, 0.0598452", \
              "0.0677433, 0.0675978, 0.0674565, 0.0673209", \
              "0.0884197, 0.0883777, 0.0883166, 0.0882163", \
              "0.110607, 0.110567, 0.110539, 0.110471" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0363406, 0.0362263, 0.0362183, 0.0362423", \
              "0.0492797, 0.0491887, 0.0491843, 0.0491966", \
              "0.0726728, 0.0725832, 0.0725795, 0.0725877", \
              "0.0955632, 0.0954761, 0.0954671, 0.0954696" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0349824, 0.034998, 0.0350049, 0.0350077", \
              "0.0491202, 0.0490824, 0.0490855, 0.0490898", \
              "0.0733775, 0.0732799, 0.0732766, 0.073279", \
              "0.0968209, 0.0967036, 0.096698, 0.0967004" \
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
              "0.21403, 0.354094, 0.588341, 1.2425", \
              "0.378678, 0.518776, 0.75373, 1.40789", \
              "0.691791, 0.832754, 1.06818, 1.72295", \
              "1.007, 1.14864, 1.38417, 2.03922" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0354171, 0.2062, 0.546495, 1.49592", \
              "0.0339408, 0.206207, 0.546592, 1.496", \
              "0.0337338, 0.206105, 0.546586, 1.49607", \
              "0.0342119, 0.206647, 0.546643, 1.49603" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.248874, 0.403492, 0.658792, 1.3713", \
              "0.393346, 0.548496, 0.804476, 1.5169", \
              "0.640235, 0.796865, 1.05377, 1.76714", \
              "0.841407, 0.999652, 1.25663, 1.97055" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0351133, 0.212762, 0.561011, 1.53388", \
              "0.0341821, 0.212844, 0.561108, 1.53394", \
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
              "0.185387, 0.325943, 0.561327, 1.21633", \
              "0.343457, 0.48416, 0.71972, 1.375", \
              "0.557866, 0.699904, 0.935742, 1.5916", \
              "0.716564, 0.859638, 1.09542, 1.75128" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0340935, 0.206062, 0.546505, 1.49592", \
              "0.03425, 0.206195, 0.546573, 1.49605", \
              "0.0362024, 0.206579, 0.547184, 1.49661", \
              "0.0377141, 0.206927, 0.547129, 1.49694" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.197788, 0.353285, 0.610165, 1.32382", \
              "0.355814, 0.511864, 0.76853, 1.48218", \
              "0.570962, 0.730553, 0.986664, 1.69946", \
              "0.731026, 0.893344, 1.14948, 1.86216" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0343904, 0.212827, 0.560932, 1.53397", \
              "0.0368147, 0.212554, 0.560664, 1.53389", \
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
              "0.0405152, 0.0399041, 0.0397792, 0.0397354", \
              "0.0512883, 0.0511445, 0.0510185, 0.0508746", \
              "0.0834035, 0.0833367, 0.0832833, 0.0831756", \
              "0.123571, 0.123505, 0.123485, 0.123417" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0605869, 0.0600173, 0.0599049, 0.0598452", \
              "0.0677433, 0.0675978, 0.0674565, 0.0673209", \
              "0.0884197, 0.0883777, 0.0883166, 0.0882163", \
              "0.110607, 0.110567, 0.110539, 0.110471" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0363406, 0.0362263, 0.0362183, 0.0362423", \
              "0.0492797, 0.0491887, 0.0491843, 0.0491966", \
              "0.0726728, 0.0725832, 0.0725795, 0.0725877", \
              "0.0955632, 0.0954761, 0.0954671, 0.0954696" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0349824, 0.034998, 0.0350049, 0.0350077", \
              "0.0491202, 0.0490824, 0.0490855, 0.0490898", \
              "0.0733775, 0.0732799, 0.0732766, 0.073279", \
              "0.0968209, 0.0967036, 0.096698, 0.0967004" \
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
        capacitance : 0.00981023;
        rise_capacitance : 0.0105376;
        rise_capacitance_range (0.00898587, 0.0105376);
        fall_capacitance : 0.00908284;
        fall_capacitance_range (0.00908284, 0.0106709);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.141905, -0.262802, -0.346392, -0.455177", \
              "-0.366814, -0.463917, -0.531748, -0.627629", \
              "-0.586126, -0.684779, -0.776912, -0.880264", \
              "-0.883491, -0.990192, -1.16538, -1.29846" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.170214, -0.285259, -0.358211, -0.459354", \
              "-0.371108, -0.528951, -0.636995, -0.758419", \
              "-0.545241, -0.749796, -0.979977, -1.17691", \
              "-0.737201, -0.962481, -1.33341, -1.75242" \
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
              "0.142398, 0.263396, 0.346671, 0.455673", \
              "0.367117, 0.464394, 0.532485, 0.627922", \
              "0.586412, 0.685152, 0.777415, 0.880985", \
              "0.883746, 0.990491, 1.16575, 1.29894" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.170706, 0.285556, 0.35849, 0.459851", \
              "0.371405, 0.529422, 0.637361, 0.758711", \
              "0.54552, 0.750162, 0.980225, 1.17726", \
              "0.737449, 0.962773, 1.33377, 1.75288" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00682794, 0.00676668, 0.0110253, 0.0178268");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0179593, 0.0180657, 0.0224418, 0.0293349");
          }
        }
        internal_power () {
          when : "!E&Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00156407, 0.00148558, 0.00573654, 0.0125369");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0232793, 0.0233636, 0.0277316, 0.0346235");
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 2.5074;
        capacitance : 0.00980894;
        rise_capacitance : 0.0105235;
        rise_capacitance_range (0.00900066, 0.0105235);
        fall_capacitance : 0.00909436;
        fall_capacitance_range (0.00909436, 0.0106547);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.150767, -0.273792, -0.359505, -0.469574", \
              "-0.379525, -0.479645, -0.550556, -0.647855", \
              "-0.605002, -0.703428, -0.800323, -0.906577", \
              "-0.910035, -1.0114, -1.19013, -1.3273" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.178078, -0.299507, -0.378013, -0.482683", \
              "-0.381201, -0.544017, -0.658948, -0.783795", \
              "-0.55807, -0.762967, -1.00157, -1.20225", \
              "-0.753085, -0.97794, -1.3509, -1.77524" \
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
              "0.151259, 0.274089, 0.359784, 0.470071", \
              "0.379828, 0.480122, 0.550925, 0.648148", \
              "0.605288, 0.703801, 0.800574, 0.907298", \
              "0.91029, 1.0117, 1.19086, 1.32777" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.178569, 0.299804, 0.378292, 0.483179", \
              "0.381497, 0.544488, 0.659314, 0.784086", \
              "0.558349, 0.763333, 1.00182, 1.2026", \
              "0.753333, 0.978232, 1.35125, 1.7757" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00771444, 0.00758536, 0.0117822, 0.0185314");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0185291, 0.0185708, 0.0228861, 0.0297266");
          }
        }
        internal_power () {
          when : "!E&Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00245024, 0.00230484, 0.00649361, 0.0132417");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0238476, 0.0238691, 0.028176, 0.0350151");
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0211527;
      rise_capacitance : 0.0222125;
      rise_capacitance_range (0.0194833, 0.0222125);
      fall_capacitance : 0.020093;
      fall_capacitance_range (0.020093, 0.0228196);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.123285, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "!D[0]&!Q[0]&!D[1]&!Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("-0.000624753, 7.95296e-05, 0.00880257, 0.0223552");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0281791, 0.0292232, 0.0381099, 0.0517966");
        }
      }
      internal_power () {
        when : "D[0]&Q[0]&D[1]&Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00150633, 0.00222004, 0.0109406, 0.0244931");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0260357, 0.0270731, 0.0359564, 0.0496435");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
