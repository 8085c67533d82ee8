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
 50 fF load), thinned to within 0.2 % of the swing (1 % in the tails) and
 scaled so that its 20 %-80 % time equals the index (char/edges.py); the
 edges of a min_pulse_width pulse are linear ramps (0 to 100 % in the slew
 / 0.6).

 Arcs: D->Q with E held high; E->Q as E rises with D already at the new
 value.  Multi-bit cells: every bit is driven alike and measured on its own
 pins.  Every measured event starts, and every delay event ends, with each
 output within 0.1 % of VDD of its rail.

 Setup and hold (D's 50 % point against the falling E's) are judged on the
 state the cell settles in, 2 ns after E has fallen below 10 % and D has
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
              "0.341996, 0.559956, 0.926458, 1.94999", \
              "0.529039, 0.747147, 1.1144, 2.13769", \
              "0.913782, 1.13254, 1.50083, 2.52489", \
              "1.28801, 1.50804, 1.87661, 2.90129" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0540127, 0.318473, 0.844566, 2.31117", \
              "0.0523058, 0.31848, 0.844596, 2.31117", \
              "0.0509687, 0.318725, 0.844783, 2.31132", \
              "0.0515098, 0.319026, 0.844901, 2.31152" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.390392, 0.646704, 1.07812, 2.28222", \
              "0.556949, 0.813653, 1.2457, 2.44957", \
              "0.890585, 1.14856, 1.58219, 2.78699", \
              "1.18237, 1.442, 1.87617, 3.08203" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0569009, 0.355827, 0.94089, 2.57305", \
              "0.0558867, 0.355766, 0.940908, 2.57306", \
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
              "0.295132, 0.513678, 0.882095, 1.90691", \
              "0.479971, 0.698754, 1.06737, 2.09226", \
              "0.778213, 0.998144, 1.36738, 2.39305", \
              "1.00179, 1.22376, 1.59295, 2.61918" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0518261, 0.318205, 0.844559, 2.31115", \
              "0.0518706, 0.318508, 0.844623, 2.31114", \
              "0.0535158, 0.319385, 0.845321, 2.31186", \
              "0.0560103, 0.31962, 0.845659, 2.31268" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.313651, 0.571298, 1.00541, 2.21144", \
              "0.500523, 0.758367, 1.19236, 2.3985", \
              "0.798918, 1.06057, 1.49339, 2.69877", \
              "1.02236, 1.289, 1.72169, 2.92611" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.055182, 0.35569, 0.940894, 2.57304", \
              "0.0574798, 0.355402, 0.940836, 2.57304", \
              "0.0672693, 0.35496, 0.93934, 2.57219", \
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
              "0.0325923, 0.0320936, 0.0319948, 0.0319847", \
              "0.0368462, 0.0367089, 0.0365896, 0.0364956", \
              "0.0521592, 0.0521112, 0.0520579, 0.0519659", \
              "0.070448, 0.070412, 0.0703828, 0.0703213" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0482383, 0.047705, 0.04762, 0.047581", \
              "0.0512215, 0.0510669, 0.0509383, 0.0508171", \
              "0.062399, 0.0623434, 0.0622748, 0.06216", \
              "0.0752624, 0.0752206, 0.0751864, 0.0751174" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0287437, 0.0286533, 0.0286462, 0.0286574", \
              "0.0346944, 0.0346648, 0.0346663, 0.0346984", \
              "0.0469629, 0.0469316, 0.0469329, 0.046946", \
              "0.0577213, 0.0576828, 0.0576848, 0.0577036" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0277985, 0.0277745, 0.0277882, 0.027796", \
              "0.0347014, 0.0346744, 0.0346754, 0.0346956", \
              "0.0473961, 0.0473485, 0.0473483, 0.0473651", \
              "0.0584876, 0.058426, 0.0584232, 0.0584529" \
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
              "0.356311, 0.576156, 0.942672, 1.96616", \
              "0.545335, 0.765182, 1.13245, 2.15572", \
              "0.939686, 1.16001, 1.52828, 2.55231", \
              "1.32498, 1.54663, 1.91515, 2.93983" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0564328, 0.318707, 0.844655, 2.31123", \
              "0.0547532, 0.318726, 0.84468, 2.31124", \
              "0.053335, 0.319021, 0.84487, 2.31141", \
              "0.053858, 0.319313, 0.844933, 2.31159" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.405562, 0.663483, 1.09489, 2.29894", \
              "0.573394, 0.831489, 1.26355, 2.4674", \
              "0.913331, 1.17265, 1.60625, 2.81104", \
              "1.21229, 1.47338, 1.90755, 3.11339" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0585241, 0.356183, 0.940972, 2.57314", \
              "0.0574744, 0.35603, 0.94101, 2.57314", \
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
              "0.30499, 0.5254, 0.893762, 1.91859", \
              "0.489975, 0.710457, 1.07903, 2.10392", \
              "0.79407, 1.01552, 1.3847, 2.41035", \
              "1.02121, 1.24459, 1.61376, 2.63996" \
            );
          }
          rise_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0543953, 0.31864, 0.844562, 2.31123", \
              "0.054397, 0.318948, 0.844672, 2.31125", \
              "0.0560208, 0.31961, 0.845326, 2.3119", \
              "0.0585735, 0.319935, 0.8457, 2.31272" \
            );
          }
          cell_fall (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.324346, 0.583583, 1.01766, 2.22371", \
              "0.510903, 0.770457, 1.20445, 2.4106", \
              "0.811617, 1.07577, 1.50861, 2.71401", \
              "1.03713, 1.30675, 1.73944, 2.94387" \
            );
          }
          fall_transition (TIMING_DELAY_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0571158, 0.356017, 0.940955, 2.57315", \
              "0.0595179, 0.355723, 0.940925, 2.57315", \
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
              "0.0325923, 0.0320936, 0.0319948, 0.0319847", \
              "0.0368462, 0.0367089, 0.0365896, 0.0364956", \
              "0.0521592, 0.0521112, 0.0520579, 0.0519659", \
              "0.070448, 0.070412, 0.0703828, 0.0703213" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0482383, 0.047705, 0.04762, 0.047581", \
              "0.0512215, 0.0510669, 0.0509383, 0.0508171", \
              "0.062399, 0.0623434, 0.0622748, 0.06216", \
              "0.0752624, 0.0752206, 0.0751864, 0.0751174" \
            );
          }
        }
        internal_power () {
          related_pin : "E";
          rise_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0287437, 0.0286533, 0.0286462, 0.0286574", \
              "0.0346944, 0.0346648, 0.0346663, 0.0346984", \
              "0.0469629, 0.0469316, 0.0469329, 0.046946", \
              "0.0577213, 0.0576828, 0.0576848, 0.0577036" \
            );
          }
          fall_power (POWER_4x4) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            index_2 ("0.001, 0.039, 0.108, 0.3");
            values ( \
              "0.0277985, 0.0277745, 0.0277882, 0.027796", \
              "0.0347014, 0.0346744, 0.0346754, 0.0346956", \
              "0.0473961, 0.0473485, 0.0473483, 0.0473651", \
              "0.0584876, 0.058426, 0.0584232, 0.0584529" \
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
        capacitance : 0.00947986;
        rise_capacitance : 0.0101897;
        rise_capacitance_range (0.00871843, 0.0101897);
        fall_capacitance : 0.00877007;
        fall_capacitance_range (0.00877007, 0.0103341);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.228293, -0.353632, -0.442548, -0.548162", \
              "-0.496538, -0.591179, -0.655684, -0.745697", \
              "-0.773737, -0.836607, -0.908276, -0.993082", \
              "-1.13147, -1.17301, -1.30478, -1.4106" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.268748, -0.386652, -0.454251, -0.543795", \
              "-0.511556, -0.654831, -0.745226, -0.83573", \
              "-0.756695, -0.929633, -1.12185, -1.26341", \
              "-1.04065, -1.23345, -1.56232, -1.87843" \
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
              "0.228661, 0.353988, 0.442855, 0.548424", \
              "0.4969, 0.591447, 0.656081, 0.746003", \
              "0.774052, 0.837008, 0.908807, 0.993828", \
              "1.13174, 1.17332, 1.30515, 1.41157" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.269116, 0.387008, 0.454559, 0.544057", \
              "0.511913, 0.655096, 0.74562, 0.836035", \
              "0.757003, 0.930027, 1.12211, 1.26378", \
              "1.04092, 1.23375, 1.56306, 1.8789" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00581498, 0.00523796, 0.00652542, 0.00885705");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0146173, 0.0141182, 0.0153815, 0.0176711");
          }
        }
        internal_power () {
          when : "!E&Q[0]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00154598, 0.000963924, 0.00224394, 0.00457528");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0189261, 0.0184126, 0.0196665, 0.021953");
          }
        }
      }
      pin (D[1]) {
        direction : "input";
        max_transition : 2.5074;
        capacitance : 0.0094882;
        rise_capacitance : 0.0101774;
        rise_capacitance_range (0.00875003, 0.0101774);
        fall_capacitance : 0.00879905;
        fall_capacitance_range (0.00879905, 0.0103182);
        timing () {
          related_pin : "E";
          sdf_edges : both_edges;
          timing_type : hold_falling;
          rise_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.244486, -0.371467, -0.464407, -0.570421", \
              "-0.516831, -0.614188, -0.682684, -0.773279", \
              "-0.80114, -0.864699, -0.94225, -1.02892", \
              "-1.16886, -1.2061, -1.34284, -1.45375" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "-0.28382, -0.409468, -0.488106, -0.581235", \
              "-0.529025, -0.677851, -0.782667, -0.878429", \
              "-0.778239, -0.952097, -1.15877, -1.30778", \
              "-1.06788, -1.2609, -1.59338, -1.92333" \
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
              "0.244854, 0.371824, 0.464715, 0.570683", \
              "0.517194, 0.614455, 0.683081, 0.773585", \
              "0.801454, 0.865101, 0.94278, 1.02967", \
              "1.16913, 1.20641, 1.3436, 1.45472" \
            );
          }
          fall_constraint (CONSTRAINT_4x4) {
            index_1 ("0.0186, 0.51636, 1.263, 2.5074");
            index_2 ("0.0186, 0.51636, 1.263, 2.5074");
            values ( \
              "0.284188, 0.409824, 0.488413, 0.581497", \
              "0.529381, 0.678116, 0.783061, 0.878734", \
              "0.778547, 0.952491, 1.15903, 1.30815", \
              "1.06815, 1.2612, 1.59375, 1.92381" \
            );
          }
        }
        internal_power () {
          when : "!E&!Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0066224, 0.00600488, 0.00725651, 0.00955649");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.015166, 0.0146243, 0.0158515, 0.0181077");
          }
        }
        internal_power () {
          when : "!E&Q[1]";
          rise_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.00235302, 0.00173109, 0.00297529, 0.00527493");
          }
          fall_power (passive_POWER_4x1) {
            index_1 ("0.0186, 0.3294, 1.263, 2.5074");
            values ("0.0194742, 0.0189188, 0.0201366, 0.0223898");
          }
        }
      }
    }
    pin (E) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0204255;
      rise_capacitance : 0.0214883;
      rise_capacitance_range (0.0189079, 0.0214883);
      fall_capacitance : 0.0193626;
      fall_capacitance_range (0.0193626, 0.0220982);
      timing () {
        related_pin : "E";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ("0.198578, 0.8606, 2.105, 4.179");
        }
      }
      internal_power () {
        when : "!D[0]&!Q[0]&!D[1]&!Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("-3.78358e-05, -0.000530422, 0.00225968, 0.00696931");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0229042, 0.0225539, 0.02526, 0.0298659");
        }
      }
      internal_power () {
        when : "D[0]&Q[0]&D[1]&Q[1]";
        rise_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.00168313, 0.00120433, 0.00399093, 0.00870046");
        }
        fall_power (passive_POWER_4x1) {
          index_1 ("0.0186, 0.3294, 1.263, 2.5074");
          values ("0.0211759, 0.0208248, 0.0235268, 0.0281323");
        }
      }
    }
    latch_bank ("IQ","IQN",2) {
      data_in : "D";
      enable : "E";
    }
  }
}
